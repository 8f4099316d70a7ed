import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("stress", ROOT / "tools" / "stress.py")
stress = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stress)


def devices():
    subckts = stress.read_netlist([CASES / "stress_cells.spice"])
    return {device.name: device for device in stress.flatten(subckts, "top", ["in", "out"], "xdut")}


def worst_of(results):
    return {device.name: {key: value for key, (value, _) in worst.items()} for device, worst in results}


# Flattening
def test_flatten_maps_ports_and_internal_nodes():
    found = devices()
    assert sorted(found) == ["xdut.xl1.xmn", "xdut.xl1.xmp", "xdut.xl2.xmn", "xdut.xl2.xmp"]
    first = found["xdut.xl1.xmp"]
    assert (first.drain, first.gate, first.source, first.bulk) == ("out", "in", "xdut.xl1.inner", "0")
    second = found["xdut.xl2.xmn"]
    assert (second.drain, second.gate, second.source) == ("out", "xdut.mid", "0")
    assert second.cell == "leaf" and second.local == "xmn" and second.model == "sg13_hv_nmos"


@pytest.mark.parametrize("case", ["stress_unknown.spice", "stress_unclosed.spice", "stress_ports.spice"])
def test_garbled_netlist_fails(case):
    with pytest.raises(stress.StressError):
        subckts = stress.read_netlist([CASES / case])
        stress.flatten(subckts, "top", ["in", "out"], "xdut")


CELL_COPY = """.subckt buf_drawn X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends buf_drawn
"""


def test_same_cell_copy_in_two_files_is_read_once(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(CELL_COPY)
    second.write_text("* another cell file\n" + CELL_COPY)
    subckts = stress.read_netlist([first, second])
    assert len(subckts["buf_drawn"].instances) == 2


def test_differing_copies_of_one_cell_fail(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(CELL_COPY)
    second.write_text(CELL_COPY.replace("w=1.12u", "w=2.24u"))
    with pytest.raises(stress.StressError, match="defined twice"):
        stress.read_netlist([first, second])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_netlist([tmp_path / "nothing.spice"])


# Worst voltages
def test_worst_voltages_known_answer():
    results = stress.worst_voltages(list(devices().values()), stress.read_raw(CASES / "stress_wave.txt"))
    worst = worst_of(results)
    assert worst["xdut.xl1.xmn"] == pytest.approx({"gs": 3.5, "gd": 3.4})
    assert worst["xdut.xl1.xmp"] == pytest.approx({"gs": 0.6, "gd": 3.4})
    assert worst["xdut.xl2.xmn"] == pytest.approx({"gs": 1.0, "gd": 3.5})
    assert worst["xdut.xl2.xmp"] == pytest.approx({"gs": 0.6, "gd": 3.5})
    times = {device.name: worst["gd"][1] for device, worst in results}
    assert times["xdut.xl1.xmn"] == pytest.approx(1e-6)
    assert times["xdut.xl2.xmn"] == pytest.approx(2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    device = stress.Device("m", "cell", "m", "sg13_hv_pmos", "d", "g", "s", "s")
    gate = np.array([0.0, -3.6, 0.5, 3.4])[::order]
    vectors = {"time": np.arange(4.0), "g": gate, "s": np.zeros(4), "d": -gate / 2}
    (_, worst), = stress.worst_voltages([device], vectors)
    assert worst["gs"][0] == pytest.approx(3.6)
    assert worst["gd"][0] == pytest.approx(5.4)
    assert vectors["time"][list(gate).index(-3.6)] == worst["gs"][1]


def test_missing_node_fails():
    vectors = stress.read_raw(CASES / "stress_wave.txt")
    del vectors["xdut.mid"]
    with pytest.raises(stress.StressError, match="xdut.mid"):
        stress.worst_voltages(list(devices().values()), vectors)


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_raw(CASES / "stress_garbled.txt")
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "none.raw")
    (tmp_path / "short.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "short.raw")


def test_binary_waveform_reads_back(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 3.25, 0.5]])
    header = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
              "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tb\tvoltage\nBinary:\n")
    path = tmp_path / "wave.raw"
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())
    vectors = stress.read_raw(path)
    assert vectors["a"] == pytest.approx([1.0, 3.25])
    assert vectors["b"] == pytest.approx([-2.0, 0.5])
    path.write_bytes(header.encode() + table.astype("<f8").tobytes()[:-8])
    with pytest.raises(stress.StressError):
        stress.read_raw(path)


# Judging against the pending list
def test_judge_sorts_exception_known_failure_and_stale():
    def device(name, cell, local):
        return stress.Device(name, cell, local, "sg13_hv_pmos", "d", "g", "s", "b")
    results = [
        (device("xdut.xblocks.xpass.xmpass", "thrim_pass", "xmpass"), {"gs": (0.5, 0), "gd": (3.6, 1)}),
        (device("xdut.xblocks.xcore.xm1", "thrim_core", "xm1"), {"gs": (3.4, 2), "gd": (1.0, 0)}),
        (device("xdut.xblocks.xcore.xm2", "thrim_core", "xm2"), {"gs": (3.31, 3), "gd": (3.2, 0)}),
        (device("xdut.xblocks.xcore.xm3", "thrim_core", "xm3"), {"gs": (3.3, 3), "gd": (3.3, 0)}),
    ]
    pending = {"xblocks.xcore.xm1": "pull-up overdrive, being resized", "xblocks.xcore.xm9": "old"}
    report = stress.judge(results, pending)
    assert [row[:2] for row in report["exception"]] == [("xblocks.xpass.xmpass", "gd")]
    assert [row[:2] for row in report["known"]] == [("xblocks.xcore.xm1", "gs")]
    assert [row[:2] for row in report["failures"]] == [("xblocks.xcore.xm2", "gs")]
    assert report["stale"] == ["xblocks.xcore.xm9"]


def test_pass_device_gate_source_is_no_exception():
    device = stress.Device("xdut.xblocks.xpass.xmpass", "thrim_pass", "xmpass", "sg13_hv_pmos", "d", "g", "s", "b")
    report = stress.judge([(device, {"gs": (3.5, 0), "gd": (0.1, 0)})], {})
    assert [row[:2] for row in report["failures"]] == [("xblocks.xpass.xmpass", "gs")]


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("thrim:spec:psrr_dc  not drawn yet\nstress:xblocks.xcore.xm1  resized next\n")
    assert stress.read_pending(pending) == {"xblocks.xcore.xm1": "resized next"}
    pending.write_text("stress:xblocks.xcore.xm1\n")
    with pytest.raises(stress.StressError):
        stress.read_pending(pending)


# Running the check
def test_main_fails_without_waveform(tmp_path):
    assert stress.main(["--raw", str(tmp_path / "none.raw"), "--pending", str(tmp_path / "pending")]) == 2


def test_simulation_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\n.include cells.inc\n.include save.inc\nx1 a b nosuchcell\n"
                    ".control\ntran 1n 10n\nwrite stress.raw\n.endc\n.end\n")
    with pytest.raises(stress.StressError, match="ngspice failed"):
        stress.simulate(deck, [], {"a"}, tmp_path / "run", 60)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(stress.StressError, match="not on the path"):
        stress.simulate(tmp_path / "deck.sp", [], {"a"}, tmp_path / "run", 60)
