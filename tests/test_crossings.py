import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_deck_takes_the_corner_and_the_bench(tmp_path):
    corner = crossings.Corner("sf_cold_1v8", "sf", -40, 1.8)
    job = crossings.Job("psrr", "benches/psrr.sp", ("psrr_dc_db",), params={"iload": "1e-4"})
    options, init, files, _ = crossings.read_config()
    # The drawn core's extracted netlist exists only after make extract; its schematic stands in
    assert ROOT / "build" / "extracted" / "thrim_core.spice" in files
    files = [path for path in files if "extracted" not in path.parts]
    files += [ROOT / "spice" / name for name in ("thrim_bias.spice", "thrim_ea.spice", "thrim_core.spice")]
    crossings.write_deck(tmp_path, corner, job, options, init, files)
    lines = (tmp_path / "run.sp").read_text().splitlines()

    assert lines[0].startswith("Thrim supply rejection") and "sf -40 C 1.8 V" in lines[0]
    assert any(line.endswith("cornerMOShv.lib mos_sf") for line in lines)
    assert any(line.endswith("cornerRES.lib res_typ") for line in lines)
    assert ".temp -40" in lines
    assert f".include {ROOT / 'benches' / 'rig.spice'}" in lines
    assert lines[-2:] == [".param iload=1e-4", ".end"]
    assert lines[-5:-2] == [".param vdd=1.8", ".param vlogic=1.2", ".param vref=0.6"]
    assert "optran" in (tmp_path / "spice" / ".spiceinit").read_text()
    stdcells = (tmp_path / "stdcells.spice").read_text().lower()
    assert ".subckt sg13g2_tielo " in stdcells and ".subckt sg13g2_einvn_2 " not in stdcells


def test_missing_deck_fails(tmp_path):
    corner = crossings.CROSSINGS[0]
    job = crossings.Job("none", "benches/nothing.sp", ("x",))
    try:
        crossings.write_deck(tmp_path, corner, job, "", [], [])
    except crossings.CrossingError:
        return
    raise AssertionError("a missing deck must fail")


def test_figures_and_verdicts():
    text = "error_pct           =  1.34e+00 at=  6.3e-05\nlogic_errors = 0\nv(vout) = 1.2\n"
    assert crossings.figures_of(text) == {"error_pct": 1.34, "logic_errors": 0.0}
    assert crossings.judge(1.6, {"name": "regulate", "max": 1.5}).startswith("misses regulate")
    assert crossings.judge(55, {"name": "psrr_dc", "min": 50}) == "met"


def test_every_run_names_rows_that_exist():
    _, _, _, rows = crossings.read_config()
    for _, job in crossings.plan():
        for figure, row in job.rows.items():
            assert figure in job.figures
            assert row in rows, row


def test_figures_from_another_plot_and_error_names():
    text = "op2.deviation_pct = 1.0967960591e-02\nfinal_error_pct = 4.5e-02\n"
    assert crossings.figures_of(text) == {"deviation_pct": 0.010967960591, "final_error_pct": 0.045}
    assert not crossings.FATAL.search("final_error_pct = 4.5e-02")
    assert crossings.FATAL.search("Error: measure  final_v  find(AT) : out of interval")
