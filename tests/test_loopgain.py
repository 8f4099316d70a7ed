"""Loop-gain reading: Tian's two injections on a loop known by hand, margins, and bad input."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from thrim import loopgain

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def hand_margin(gain, first, second):
    """Phase margin of gain/((1+s/p1)(1+s/p2)), solved for |T| = 1 by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def test_known_loop_through_ngspice(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is missing, so the loop-gain deck can't be checked")
    shutil.copy(CASES / "loop_known.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, columns = loopgain.read_columns(tmp_path / "loop_known.txt", 6)
    v_driver = columns[:, 0] + 1j * columns[:, 1]
    v_load = columns[:, 2] + 1j * columns[:, 3]
    i_probe = columns[:, 4] + 1j * columns[:, 5]
    margin, crossover, dc_gain = loopgain.margins(frequency, loopgain.tian(v_driver, v_load, i_probe))

    # By hand: T = gm1 R1 gm2 (R2 || Rb) = 100 with poles 15.9 kHz and 1.59 MHz
    expected, expected_crossover = hand_margin(100, 1 / (2 * math.pi * 1e6 * 10e-12), 1 / (2 * math.pi * 50e3 * 2e-12))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert dc_gain == pytest.approx(40.0, abs=0.05)

    # One voltage injection alone misreads this loop, whose sides load each other
    single, _, _ = loopgain.margins(frequency, -v_driver / v_load)
    assert single - margin > 20


def test_margin_of_a_two_pole_loop_catches_a_factor_of_two():
    frequency = np.logspace(0, 9, 2000)
    margin, crossover, dc_gain = loopgain.margins(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    expected, expected_crossover = hand_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert dc_gain == pytest.approx(60, abs=0.01)
    doubled, _, _ = loopgain.margins(frequency, two_pole(frequency, 2000, 1e3, 1e6))
    assert expected - doubled > 5


def crossing_table(first_phase, second_phase):
    """|T| falls through 1, rises through it and falls again; the phase is flat around each crossing."""
    frequency = np.array([1e2, 1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([100, 2, 0.5, 2, 0.5, 0.01])
    phase = np.array([0, first_phase, first_phase, second_phase, second_phase, second_phase])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_in_either_order():
    # Crossings at -100 and -170 degrees: margins 80 and 10, in both orders
    for first, second in ((-100, -170), (-170, -100)):
        margin, crossover, _ = loopgain.margins(*crossing_table(first, second))
        assert margin == pytest.approx(10)
        assert crossover == pytest.approx(10 ** 3.5, rel=1e-6)


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 8, 200)
    with pytest.raises(loopgain.LoopGainError, match="not negative feedback"):
        loopgain.margins(frequency, -two_pole(frequency, 100, 1e3, 1e6))


def test_loop_that_never_crosses_is_refused():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(loopgain.LoopGainError, match="never falls below 1"):
        loopgain.margins(frequency, two_pole(frequency, 1e6, 1e6, 1e7))


def test_missing_file_fails(tmp_path):
    with pytest.raises(loopgain.LoopGainError, match="can't read"):
        loopgain.read_columns(tmp_path / "absent.txt", 8)


@pytest.mark.parametrize("text, message", [
    ("1 2 1 x\n2 3 2 4\n", "not a number"),
    ("1 2 1 3\n2 3\n", "expected 4"),
    ("1 2 1 nan\n2 3 2 4\n", "expected 4"),
    ("1 2 1 3\n", "no sweep"),
    ("2 2 2 3\n1 3 1 4\n", "not rising"),
    ("1 2 5 3\n2 3 2 4\n", "frequencies differ"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(loopgain.LoopGainError, match=message):
        loopgain.read_columns(path, 2)
