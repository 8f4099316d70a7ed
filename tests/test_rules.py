import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, NSD, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK = (1, 0), (7, 0), (7, 21), (14, 0), (27, 0), (31, 0), (46, 21)
RULE_NAMES = ["LU.b"] + [rule[0] for rule in rules.WIDE_RULES]


def write_gds(path, boxes, cells=("thrim_core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measured(tmp_path, boxes):
    return {result.rule: result for result in rules.measure(write_gds(tmp_path / "core.gds", boxes))}


def only(found, rule):
    """Counts of every rule other than the one under test."""
    return {name: result.count for name, result in found.items() if name != rule}


# Substrate pieces
def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def pmos_well(x, y):
    return [(NWELL, (x, y, x + 10, y + 10)),
            (ACTIV, (x + 2, y + 2, x + 8, y + 6)), (PSD, (x + 1.8, y + 1.8, x + 8.2, y + 6.2)),
            (ACTIV, (x + 2, y + 7, x + 8, y + 8))]


SUBSTRATE = tie(-2, 0, 0, 40) + pmos_well(-40, 0)


# Wide-metal pieces
def wide_pair(rule, space, run, x=0.0, width=None):
    """A line wider than the rule's width and a neighbor of exactly that width beside it."""
    _, _, layer, _, threshold, limit = rule
    width = threshold + 0.01 if width is None else width
    neighbor = x + width + space
    return [(layer, (x, 0, x + width, limit + 2)),
            (layer, (neighbor, 1, neighbor + threshold, 1 + run))]


def clean_boxes():
    boxes = SUBSTRATE + nplus(14, 0, 15, 1)
    for index, rule in enumerate(rules.WIDE_RULES):
        boxes += wide_pair(rule, rule[3], rule[5] + 1, x=100.0 * (index + 1))
    return boxes


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


# Clean layout
def test_clean_layout_passes(tmp_path):
    found = measured(tmp_path, clean_boxes())
    assert list(found) == RULE_NAMES
    assert {name: result.count for name, result in found.items()} == dict.fromkeys(RULE_NAMES, 0)


def test_clean_layout_exits_zero(tmp_path):
    done = run_script(write_gds(tmp_path / "core.gds", clean_boxes()), "--cell", "thrim_core")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[0] for line in lines[:-1]] == RULE_NAMES
    assert all(line.split()[1] == "0" for line in lines[:-1])
    assert lines[-1] == "rules: 0 violations in 12 rules"


def test_violation_exits_one(tmp_path):
    done = run_script(write_gds(tmp_path / "core.gds", SUBSTRATE + nplus(24, 0, 25, 1)))
    assert done.returncode == 1
    assert done.stdout.splitlines()[0].split()[:2] == ["LU.b", "1"]


# LU.b
def test_nplus_at_15_um_passes(tmp_path):
    assert measured(tmp_path, SUBSTRATE + nplus(14, 0, 15, 1))["LU.b"].count == 0


def test_nplus_at_25_um_fails(tmp_path):
    found = measured(tmp_path, SUBSTRATE + nplus(24, 0, 25, 1))
    result = found["LU.b"]
    assert result.count == 1
    assert result.worst == pytest.approx(25.0, abs=0.002)
    assert result.place[0] == pytest.approx(25.0, abs=0.01) and 0 <= result.place[1] <= 1
    assert only(found, "LU.b") == dict.fromkeys(RULE_NAMES[1:], 0)


def test_distance_is_euclidean(tmp_path):
    # 15 um across and 15 um up from the tie's corner is 21.2 um away
    result = measured(tmp_path, SUBSTRATE + nplus(14, 54, 15, 55))["LU.b"]
    assert result.count == 1
    assert result.worst == pytest.approx(15 * 2 ** 0.5, abs=0.01)


def test_every_part_of_an_area_counts(tmp_path):
    result = measured(tmp_path, SUBSTRATE + nplus(5, 0, 30, 1))["LU.b"]
    assert result.count == 1
    assert result.worst == pytest.approx(30.0, abs=0.002)


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_worst_in_either_order(tmp_path, order):
    rows = [5, 30] if order == 0 else [30, 5]
    boxes = SUBSTRATE + nplus(22, rows[0], 23, rows[0] + 1) + nplus(26, rows[1], 27, rows[1] + 1)
    result = measured(tmp_path, boxes)["LU.b"]
    assert result.count == 2
    assert result.worst == pytest.approx(27.0, abs=0.002)
    assert result.place[0] == pytest.approx(27.0, abs=0.01)
    assert rows[1] <= result.place[1] <= rows[1] + 1


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = tie(-2, 0, 0, 40) + [(NWELL, (-3, -1, 1, 41))] + nplus(14, 0, 15, 1)
    result = measured(tmp_path, boxes)["LU.b"]
    assert result.count == 1 and result.worst is None
    assert "no substrate tie" in result.line()


def test_tie_on_nsd_is_no_tie(tmp_path):
    boxes = [(ACTIV, (-2, 0, 0, 40)), (NSD, (-2.2, -0.2, 0.2, 40.2))] + pmos_well(-40, 0) + nplus(14, 0, 15, 1)
    assert measured(tmp_path, boxes)["LU.b"].count == 2


@pytest.mark.parametrize("layer", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_far_active_that_is_not_nplus_area_passes(tmp_path, layer):
    boxes = SUBSTRATE + nplus(44, 0, 45, 1) + [(layer, (43, -1, 46, 2))]
    assert measured(tmp_path, boxes)["LU.b"].count == 0


def test_nplus_without_psd_layer_fails(tmp_path):
    boxes = [(ACTIV, (-2, 0, 0, 40)), (NWELL, (-40, 0, -30, 10))] + nplus(14, 0, 15, 1)
    with pytest.raises(rules.RulesError, match="pSD"):
        rules.measure(write_gds(tmp_path / "core.gds", boxes))


def test_nplus_without_nwell_layer_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="NWell"):
        rules.measure(write_gds(tmp_path / "core.gds", tie(-2, 0, 0, 40) + nplus(14, 0, 15, 1)))


# Space beside a wide line
WIDE = [pytest.param(rule, id=rule[0]) for rule in rules.WIDE_RULES]


@pytest.mark.parametrize("rule", WIDE)
def test_space_just_under_the_limit_fails(tmp_path, rule):
    name, space, run = rule[0], rule[3], rule[5]
    found = measured(tmp_path, wide_pair(rule, space - 0.01, run + 0.01))
    assert found[name].count == 1
    assert found[name].worst == pytest.approx(space - 0.01, abs=1e-6)
    width = rule[4] + 0.01
    assert width <= found[name].place[0] <= width + space
    assert only(found, name) == {other: 0 for other in RULE_NAMES if other != name}


@pytest.mark.parametrize("offset", [0.0, 0.01])
@pytest.mark.parametrize("rule", WIDE)
def test_space_at_or_over_the_limit_passes(tmp_path, rule, offset):
    found = measured(tmp_path, wide_pair(rule, rule[3] + offset, rule[5] + 0.01))
    assert found[rule[0]].count == 0


@pytest.mark.parametrize("rule", WIDE)
def test_narrow_line_at_the_same_space_passes(tmp_path, rule):
    found = measured(tmp_path, wide_pair(rule, rule[3] - 0.01, rule[5] + 0.01, width=rule[4]))
    assert found[rule[0]].count == 0


@pytest.mark.parametrize("shortfall", [0.0, 0.01])
@pytest.mark.parametrize("rule", WIDE)
def test_run_not_above_the_limit_passes(tmp_path, rule, shortfall):
    found = measured(tmp_path, wide_pair(rule, rule[3] - 0.01, rule[5] - shortfall))
    assert found[rule[0]].count == 0


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("rule", WIDE)
def test_wide_worst_in_either_order(tmp_path, rule, order):
    name, space, run = rule[0], rule[3], rule[5]
    places = [0.0, 200.0] if order == 0 else [200.0, 0.0]
    boxes = wide_pair(rule, space - 0.01, run + 1, x=places[0]) + wide_pair(rule, space - 0.02, run + 1, x=places[1])
    result = measured(tmp_path, boxes)[name]
    assert result.count == 2
    assert result.worst == pytest.approx(space - 0.02, abs=1e-6)
    assert places[1] < result.place[0] < places[1] + rule[4] + space


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    rule = rules.WIDE_RULES[-1]
    boxes = wide_pair(rule, 4.99, 50.01) + [(IND, (-1, -1, 6, 53))]
    assert measured(tmp_path, boxes)["TM2.bR"].count == 0


# Inputs that cannot be measured
def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "nothing.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr and "Traceback" not in done.stderr


def test_text_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("this is not a layout\n")
    done = run_script(path)
    assert done.returncode == 2
    assert "not a GDS file" in done.stderr and "Traceback" not in done.stderr


@pytest.mark.parametrize("cut", [0.5, 0.9])
def test_truncated_gds_fails(tmp_path, cut):
    whole = write_gds(tmp_path / "whole.gds", clean_boxes()).read_bytes()
    path = tmp_path / "core.gds"
    path.write_bytes(whole[:int(len(whole) * cut)])
    done = run_script(path)
    assert done.returncode == 2
    assert "cannot read the GDS" in done.stderr and "Traceback" not in done.stderr


def test_garbled_records_fail(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", clean_boxes()).read_bytes()
    path = tmp_path / "core.gds"
    path.write_bytes(whole[:40] + bytes(range(7, 247)) * 4 + whole[40:])
    done = run_script(path)
    assert done.returncode == 2 and "Traceback" not in done.stderr


def test_missing_cell_fails(tmp_path):
    done = run_script(write_gds(tmp_path / "core.gds", clean_boxes()), "--cell", "nocell")
    assert done.returncode == 2
    assert "no cell nocell" in done.stderr


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "core.gds", clean_boxes(), cells=("thrim_core", "spare"))
    assert run_script(path).returncode == 2
    assert run_script(path, "--cell", "thrim_core").returncode == 0


def test_shapes_in_placed_cells_count(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("thrim_core")
    device = layout.create_cell("device")
    for layer, box in SUBSTRATE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    device.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(24, 0))))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    result = {found.rule: found for found in rules.measure(path)}["LU.b"]
    assert result.count == 1
    assert result.worst == pytest.approx(25.0, abs=0.002)
