import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

spec = importlib.util.spec_from_file_location("reset_view", ROOT / "flow" / "reset_view.py")
reset_view = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_view)


@pytest.fixture(scope="module")
def cells():
    spice = KIT / "spice" / "sg13g2_stdcell.spice"
    liberty = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert spice.is_file() and liberty.is_file(), "the kit's stdcell SPICE or Liberty is missing"
    return reset_view.kit_cells(spice.read_text(), liberty.read_text())


def small_case():
    return (CASES / "ctl_reset_small.spice").read_text()


def test_kit_reset_levels(cells):
    assert cells["sg13g2_dfrbpq_1"].reset_levels() == ("RESET_B", {"Q": 0})
    assert cells["sg13g2_dfrbp_1"].reset_levels() == ("RESET_B", {"Q": 0, "Q_N": 1})
    for name in ("sg13g2_dlhq_1", "sg13g2_sdfbbp_1"):
        with pytest.raises(reset_view.ViewError):
            cells[name].reset_levels()


def test_small_case(cells):
    definitions, lines, kept, ties = reset_view.reset_view(small_case(), cells)
    assert definitions == []
    assert sorted(kept) == sorted(["xin0", "xin1", "xgray", "xtrackinv", "xtrackq", "xmux0", "xmux1",
                                   "xout0", "xout1", "xout2", "xout3", "xout4", "xzero"])
    assert ties == {"trackn": (0, "xtrack"), "sel0": (0, "xsel0"), "sel0n": (1, "xsel0")}
    assert "xtrack_tie trackn VOUT VSS sg13g2_tielo" in lines
    assert "xsel0_tie sel0n VOUT VSS sg13g2_tiehi" in lines
    assert "xwm0 m0 VSS cparasitic c=1.5f" in lines
    assert "xwsel sel0n VSS cparasitic c=0.9f" in lines
    assert not any(line.startswith("xwd ") for line in lines)


def test_without_wire_loads(cells):
    text = "\n".join(line for line in small_case().splitlines() if "cparasitic" not in line)
    _, lines, kept, ties = reset_view.reset_view(text, cells)
    assert len(lines) == len(kept) + len(ties)


def test_unknown_flop_fails(cells):
    text = small_case().replace("xsel0 sel0 sel0n CLK d sync VOUT VSS sg13g2_dfrbp_1",
                                "xsel0 sel0 d CLK VOUT VSS sg13g2_dlhq_1")
    with pytest.raises(reset_view.ViewError, match="no known reset"):
        reset_view.reset_view(text, cells)


def test_flop_outside_reset_fails(cells):
    text = small_case().replace("xsel0 sel0 sel0n CLK d sync", "xsel0 sel0 sel0n CLK d one")
    with pytest.raises(reset_view.ViewError, match="not held by RST_N"):
        reset_view.reset_view(text, cells)


def test_undriven_select_fails(cells):
    text = small_case().replace("xout3 G3 zero VOUT VSS sg13g2_buf_1\n", "")
    with pytest.raises(reset_view.ViewError, match="G3 .*no driver"):
        reset_view.reset_view(text, cells)


DRAWN_XOR = """.subckt drawn_sg13g2_xor2_1 X A B VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
xcnet1 net1 VSS cparasitic c=0.5f
.ends drawn_sg13g2_xor2_1
"""


def test_drawn_cells_are_carried(cells):
    text = DRAWN_XOR + small_case().replace("VOUT VSS sg13g2_xor2_1", "VOUT VSS drawn_sg13g2_xor2_1")
    definitions, lines, kept, _ = reset_view.reset_view(text, cells)
    assert "xgray" in kept
    assert "xgray g0n t1 t0 VOUT VSS drawn_sg13g2_xor2_1" in lines
    assert definitions[0] == ".subckt drawn_sg13g2_xor2_1 X A B VDD VSS"
    assert "xcnet1 net1 VSS cparasitic c=0.5f" in definitions
    assert ".ends drawn_sg13g2_xor2_1" in definitions


def test_drawn_cell_with_other_pins_fails(cells):
    text = DRAWN_XOR.replace("X A B VDD VSS", "X B A VDD VSS") + small_case().replace(
        "VOUT VSS sg13g2_xor2_1", "VOUT VSS drawn_sg13g2_xor2_1")
    with pytest.raises(reset_view.ViewError, match="has pins"):
        reset_view.reset_view(text, cells)


def test_committed_view_is_current(cells, tmp_path):
    definitions, lines, _, _ = reset_view.reset_view((ROOT / "spice" / "thrim_ctl.spice").read_text(), cells)
    output = tmp_path / "thrim_ctl_reset.spice"
    reset_view.write(definitions, lines, ROOT / "spice" / "thrim_ctl.spice", output)
    assert output.read_text() == (ROOT / "spice" / "thrim_ctl_reset.spice").read_text()
