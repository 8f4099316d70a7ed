import importlib.util
import math
import os
from pathlib import Path

import pytest

from thrim import model
from thrim.model import ModelError, Parameters, Part, Spectrum

ROOT = Path(__file__).resolve().parents[1]


def ideal_ratios():
    return {temp: {code: 0.5 / (1 + 0.0039 * code) for code in model.CODES} for temp in model.TEMPS}


def flat(value):
    return {key: value for key in model.GRID}


def spectrum(value, low=1.0, high=1e6):
    return Spectrum((low, math.sqrt(low * high), high), (value, value, value))


def params(**changes):
    fields = dict(corner="tt", vref=0.6, ratio=ideal_ratios(), input_error=flat(1e-3), error_slope=0.0,
                  psrr={1e-3: spectrum(1e-3)}, noise=spectrum(1e-14), ladder_noise=spectrum(0.0))
    fields.update(changes)
    return Parameters(**fields)


# Known answers

def test_vout_at_middle_code_is_vref_plus_offset_over_ratio():
    # (0.6 + 0.001) / 0.5; a doubled ratio gives 0.601 V, a flipped offset 1.198 V
    assert model.vout(params(), 0) == pytest.approx(1.202, abs=1e-9)


def test_vout_follows_the_code_with_its_design_step():
    # 2 (VREF + e)(1 + 0.0039 t) at t = +10
    assert model.vout(params(), 10) == pytest.approx(1.248878, abs=1e-6)


def test_finite_gain_moves_vout_away_from_the_loop_runs_own_point():
    # e = 1 mV - 1e-3 (VOUT - 1.202 V): VOUT = (0.601 + 0.001202) / (0.481232 + 0.001)
    slow = params(error_slope=-1e-3)
    assert slow.loop_gain == pytest.approx(1000)
    assert model.vout(slow, 10) == pytest.approx(1.248781, abs=1e-6)
    assert model.vout(slow, 0) == pytest.approx(1.202, abs=1e-9)


def test_part_shifts_vref_offset_and_ratio():
    scale = [1.0] * len(model.CODES)
    scale[model.CODES.index(0)] = 1.002
    part = Part(vref=0.6, offset=-2e-3, ratio_scale=tuple(scale))
    # (0.6 + 0.001 - 0.002) / (0.5 * 1.002)
    assert model.vout(params(), 0, part=part) == pytest.approx(1.195609, abs=1e-6)
    assert model.vout(params(), 1, part=part) == pytest.approx(0.599 / 0.5 * 1.0039, abs=1e-9)


def test_known_offset_maps_to_the_code_of_the_trim_procedure():
    # 9.36 mV at the input is +1.56% at VOUT, which the procedure trims with t = -4
    result = model.production_trim(params(input_error=flat(9.36e-3)))
    assert result.untrimmed_v == pytest.approx(1.21872, abs=1e-9)
    assert result.code == -4
    assert result.trimmed_v == pytest.approx(1.199708, abs=1e-6)


def test_low_reference_is_trimmed_up():
    result = model.production_trim(params(input_error=flat(0.0)), Part(vref=0.582))
    assert result.code == 8
    assert result.trimmed_v > 1.164


def test_ratio_and_error_interpolate_between_runs():
    ratios = ideal_ratios()
    ratios[105.0][0] = 0.501
    errors = flat(0.0)
    errors[(27.0, 3.3, 1e-2)] = 2e-3
    shaped = params(ratio=ratios, input_error=errors)
    # halfway from 27 to 105 C, and halfway in log(load) from 1 to 10 mA
    assert model.ladder_ratio(shaped, 0, 66.0) == pytest.approx(0.5005)
    assert model.input_error(shaped, 3.3, math.sqrt(1e-5), 27.0) == pytest.approx(1e-3)
    assert model.input_error(shaped, 2.55, 1e-2, 27.0) == pytest.approx(1e-3)


def test_worst_error_names_its_condition():
    errors = flat(0.0)
    errors[(105.0, 1.8, 1e-2)] = 6e-3
    error, where = model.worst_error(params(input_error=errors), 0)
    assert error == pytest.approx(100 * 0.012 / 1.2)
    assert where == "1.8 V, 10 mA, 105 C"
    errors[(-40.0, 3.6, 1e-4)] = -7e-3
    assert model.worst_error(params(input_error=errors), 0)[1] == "3.6 V, 0.1 mA, -40 C"


def test_psrr_interpolates_in_log_load():
    both = params(psrr={1e-4: spectrum(1e-3), 1e-2: spectrum(1e-2)})
    assert model.psrr_db(both, 1e3, 1e-4) == pytest.approx(60)
    assert model.psrr_db(both, 1e3, 1e-3) == pytest.approx(50)


def test_noise_adds_the_ladder_through_the_ratio():
    alone = params(noise=spectrum(1e-14))
    assert model.noise_uvrms(alone) == pytest.approx(1e6 * math.sqrt(1e-14 * (1e5 - 10)), rel=1e-6)
    # 1e-16 V^2/Hz at the tap is 4e-16 at VOUT through r = 0.5
    both = params(noise=spectrum(1e-14), ladder_noise=spectrum(1e-16))
    assert model.noise_uvrms(both) == pytest.approx(1e6 * math.sqrt(1.04e-14 * (1e5 - 10)), rel=1e-6)


def test_wrdata_is_read_as_a_spectrum():
    text = "1.0e+00 4.0e-14\n1.0e+01 2.0e-14\n1.0e+02 1.0e-14\n"
    read = model.spectrum_from_wrdata(text)
    assert read.frequency == (1.0, 10.0, 100.0)
    assert read.at(10.0) == pytest.approx(2e-14)


# Missing or garbled block results

def test_missing_code_fails():
    ratios = ideal_ratios()
    del ratios[27.0][5]
    with pytest.raises(ModelError, match="lack codes"):
        params(ratio=ratios)


def test_missing_temperature_fails():
    ratios = ideal_ratios()
    del ratios[-40.0]
    with pytest.raises(ModelError, match="ladder ratios at"):
        params(ratio=ratios)


@pytest.mark.parametrize("value", [float("nan"), "0.5", None, 0.25])
def test_garbled_ratio_fails(value):
    ratios = ideal_ratios()
    ratios[27.0][0] = value
    with pytest.raises(ModelError):
        params(ratio=ratios)


def test_missing_grid_point_fails():
    errors = flat(0.0)
    del errors[(105.0, 3.6, 1e-4)]
    with pytest.raises(ModelError, match="misses"):
        params(input_error=errors)


@pytest.mark.parametrize("value", [float("inf"), "1e-3", 0.5])
def test_garbled_input_error_fails(value):
    errors = flat(0.0)
    errors[(27.0, 3.3, 1e-3)] = value
    with pytest.raises(ModelError):
        params(input_error=errors)


@pytest.mark.parametrize("slope", [float("nan"), 0.5, "x"])
def test_garbled_slope_fails(slope):
    with pytest.raises(ModelError):
        params(error_slope=slope)


def test_missing_spectra_fail():
    with pytest.raises(ModelError, match="PSRR"):
        params(psrr={})
    with pytest.raises(ModelError, match="noise"):
        params(noise=None)


@pytest.mark.parametrize("text, match", [
    ("", "two or more"),
    ("1.0 2.0\n10.0 abc\n", "not a number"),
    ("1.0 2.0\n10.0 3.0 4.0\n", "columns"),
    ("10.0 2.0\n1.0 3.0\n", "do not rise"),
    ("1.0 2.0\n10.0 nan\n", "not finite"),
])
def test_garbled_wrdata_fails(text, match):
    with pytest.raises(ModelError, match=match):
        model.spectrum_from_wrdata(text)


def test_reference_outside_range_fails():
    with pytest.raises(ModelError, match="VREF"):
        params(vref=0.3)
    with pytest.raises(ModelError, match="VREF"):
        Part(vref=float("nan"))


# The loop run's subcircuit and the yield's mismatch header

def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_loop_subcircuit_moves_only_the_amplifiers_feedback():
    bench = load("model_bench", ROOT / "benches" / "model.py")
    lines = bench.loop_subcircuit()
    assert lines[0].split()[:2] == [".subckt", "thrim_loop"] and lines[0].split()[-1] == "FBLOOP"
    core = [line.split() for line in lines if line.split() and line.split()[0] == "xcore"]
    assert len(core) == 1 and "FBLOOP" in core[0] and "fb" not in core[0]
    ladder = [line.split() for line in lines if line.split() and line.split()[0] == "xladder"]
    assert "fb" in ladder[0]


def test_slope_of_known_line():
    bench = load("model_bench", ROOT / "benches" / "model.py")
    pairs = [(1.1, 2e-3 - 1e-4), (1.2, 2e-3), (1.3, 2e-3 + 1e-4)]
    assert bench.slope_of(pairs) == pytest.approx(1e-3)
    with pytest.raises(RuntimeError):
        bench.slope_of([(1.2, 0.0), (1.2, 1e-3)])


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def test_mismatch_header_switches_every_corner_library():
    yield_tool = load("trim_yield", ROOT / "tools" / "trim_yield.py")
    header = (ROOT / "tests" / "cases" / "model_header.spice").read_text().replace("$KIT", str(KIT))
    text = yield_tool.mismatch_header(header, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "dio_tt\n" in text
    assert "seed=7 " in text and "seed=1 " not in text
    with pytest.raises(RuntimeError, match="corner libraries"):
        yield_tool.mismatch_header("\n".join(line for line in header.splitlines() if "cornerRES" not in line), 7)
    with pytest.raises(RuntimeError, match="seed"):
        yield_tool.mismatch_header(header.replace("seed=1 ", ""), 7)
