#!/usr/bin/env python3
"""Own measurement of latch-up rule LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layers of the kit's layer map (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 128

# Rule, layer name, layer, least space, wider than, run above
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class RulesError(Exception):
    pass


def counted(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


@dataclass
class Result:
    rule: str
    text: str
    count: int
    worst: float = None
    place: tuple = None

    def line(self):
        line = f"{self.rule:<7} {counted(self.count, 'violation'):>14}"
        if self.count and self.worst is None:
            line += f"  worst: no substrate tie at all, N+ area at ({self.place[0]:.3f}, {self.place[1]:.3f})"
        elif self.count:
            line += f"  worst {self.worst:.3f} um at ({self.place[0]:.3f}, {self.place[1]:.3f})"
        return f"{line:<60}  {self.text}"


def load(path, cell_name=None):
    """Layout of a GDS file and the cell to measure."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RulesError(f"{path}: cannot read ({error.strerror})")
    if header != GDS_HEADER:
        raise RulesError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RulesError(f"{path}: give the cell with --cell (top cells: {names})")
    return layout, tops[0]


def shapes(cell, layer):
    """Merged shapes of one layer under the cell, flattened; None when the layer is absent."""
    index = cell.layout().find_layer(*layer)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    return region.merged() if not region.is_empty() else None


def grown(region, distance):
    """Region grown by a distance in dbu, Euclidean.

    The circle's corners lie on the radius, so the growth falls short by at most 0.03%
    and errs toward flagging an area rather than passing it."""
    circle = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle).merged()


def farthest(area, ties, low):
    """Distance in dbu from the ties to the farthest part of an area, and where that part is."""
    box = area.bbox() + ties.bbox()
    high = math.hypot(box.width(), box.height()) + 1
    rest = area - grown(ties, low)
    while high - low > 1:
        middle = (low + high) / 2
        near = ties.interacting(db.Region(area.bbox().enlarged(math.ceil(middle), math.ceil(middle))))
        left = area - grown(near, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox().center()


def latchup(cell):
    """LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie."""
    dbu = cell.layout().dbu
    text = f"N+ area outside NWell within {LATCHUP_DISTANCE:g} um of a substrate tie"
    empty = db.Region()
    activ, psd, nwell = (shapes(cell, layer) for layer in (ACTIV, PSD, NWELL))
    nsd_block, pwell_block, digisub = (shapes(cell, layer) or empty for layer in (NSD_BLOCK, PWELL_BLOCK, DIGISUB))
    if activ is None:
        return Result(LATCHUP_RULE, text + " (no Activ, so no N+ area)", 0)

    # Substrate, N+ areas and ties, as in the kit's deck
    # The deck cuts a 1 dbu line along the DigiSub border out of the substrate, and so do we.
    digisub_border = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - pwell_block - (nwell or empty) - digisub_border
    nplus = ((activ - ((psd or empty) + nsd_block)) & pwell).merged()
    if nplus.is_empty():
        return Result(LATCHUP_RULE, text + " (no N+ area)", 0)
    for region, name, layer in ((psd, "pSD", PSD), (nwell, "NWell", NWELL)):
        if region is None:
            raise RulesError(f"{cell.name} has N+ area but no {name} ({layer[0]}/{layer[1]}) to measure {LATCHUP_RULE}")
    ties = (activ & psd & pwell).merged()

    # Areas with a part beyond the limit
    limit = LATCHUP_DISTANCE / dbu
    failing = nplus.interacting(nplus - grown(ties, limit)) if not ties.is_empty() else nplus
    result = Result(LATCHUP_RULE, f"{text} ({counted(nplus.count(), 'N+ area')}, {counted(ties.count(), 'tie')})", failing.count())
    for polygon in failing.each():
        area = db.Region(polygon)
        if ties.is_empty():
            result.place = area.bbox().center()
            break
        distance, place = farthest(area, ties, limit)
        if result.worst is None or distance * dbu > result.worst:
            result.worst, result.place = distance * dbu, place
    if result.place is not None:
        result.place = (result.place.x * dbu, result.place.y * dbu)
    return result


def wide_spacing(cell, rule, layer_name, layer, space, width, run):
    """Space beside a wide line, measured as the kit's deck measures it."""
    dbu = cell.layout().dbu
    text = f"space {space:g} um beside {layer_name} wider than {width:g} um over a run above {run:g} um"
    metal = shapes(cell, layer)
    if metal is None:
        return Result(rule, text, 0)

    # Wide part: what survives shrinking and regrowing by half the width
    wide = metal
    inductor = shapes(cell, IND)
    if rule.startswith("TM2") and inductor is not None:
        wide = metal - inductor
    half = round(width / 2 / dbu)
    wide = wide.sized(-half).sized(half)

    # A run counts from 1 nm above the rule's run, as in the kit's deck
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=round((run + 0.001) / dbu))
    markers = pairs.polygons(1).merged()
    result = Result(rule, f"{text} ({counted(wide.count(), 'wide part')})", markers.count())
    for pair in pairs.each():
        if result.worst is None or pair.distance() * dbu < result.worst:
            center = pair.bbox().center()
            result.worst, result.place = pair.distance() * dbu, (center.x * dbu, center.y * dbu)
    return result


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    return [latchup(cell)] + [wide_spacing(cell, *rule) for rule in WIDE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to measure")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        results = measure(args.gds, args.cell)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line())
    total = sum(result.count for result in results)
    print(f"rules: {counted(total, 'violation')} in {len(results)} rules")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
