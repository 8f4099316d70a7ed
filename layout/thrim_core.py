# thrim_core layout: bias and error amplifier from the kit's PCells, routed by hand in rows and channels
import os
import re
import sys

PDK_PY = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PDK_PY, PDK_PY + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/layout/thrim_core.gds")
SCHEMATIC = ["spice/thrim_bias.spice", "spice/thrim_ea.spice", "spice/thrim_core.spice"]

# Floorplan, bottom row first. Sizes and nets come from the schematic, so a resize there needs no edit here.
# Group kinds: one device, two interdigitated, the input pair in common centroid, a resistor with its segments.
ROWS = [
    ("nmos", [("inter", "xea.xmna", "xea.xmnb"), ("inter", "xea.xmcna", "xea.xmcnb")]),
    ("pmos", [("centroid", "xea.xm1", "xea.xm2", "xea.xm2s"),
              ("inter", "xea.xmpla", "xea.xmplb"), ("inter", "xea.xmpca", "xea.xmpcb"),
              ("one", "xea.xmtail"), ("one", "xea.xmpd"), ("one", "xea.xmpvcn"), ("one", "xea.xmvcp")]),
    ("pmos", [("one", "xbias.xmp1"), ("one", "xbias.xmp2"), ("one", "xbias.xmstat"), ("one", "xbias.xmcas"), ("one", "xbias.xmrt"),
              ("one", "xbias.xmpbu"), ("one", "xbias.xmprd"), ("one", "xbias.xmss"), ("one", "xbias.xmh1"),
              ("one", "xbias.xmh2"), ("one", "xbias.xmh5"), ("one", "xbias.xmcl1"), ("one", "xbias.xmcl2"),
              ("one", "xbias.xmcl3"), ("one", "xbias.xmdl"), ("one", "xbias.xmrp"),
              ("res", "xbias.xrb", 10), ("res", "xea.xrf", 20)]),
    ("nmos", [("one", "xea.xmnd"), ("one", "xea.xmnpd"), ("one", "xea.xmnvcp"), ("one", "xea.xmvcn"),
              ("one", "xbias.xmn1"), ("one", "xbias.xmcasp"), ("one", "xbias.xmn2"), ("one", "xbias.xmn3"), ("one", "xbias.xmsu2"),
              ("one", "xbias.xmsu3"), ("one", "xbias.xmoff"), ("one", "xbias.xmnr"), ("one", "xbias.xmrsw"),
              ("one", "xbias.xmrs1"), ("one", "xbias.xmrs2"), ("one", "xbias.xmrs3"), ("one", "xbias.xmdi"),
              ("one", "xbias.xmh3"), ("one", "xbias.xmh4"), ("one", "xbias.xmh6"), ("one", "xbias.xmssd"),
              ("one", "xbias.xmpbc"), ("one", "xbias.xmpbd")]),
    ("nmos", [("one", "xbias.xmsu1"), ("one", "xbias.xmoffp")]),
]

# Capacitors lie over the rows on Metal5 and TopMetal1: the channel that their tabs reach, and their left edge.
# Cc (xcc1, xcc2) drops into the channel over the input pair, so fbo stays short.
CAPS = [
    ("xbias.xcss", 0, 0.0), ("xbias.xcrdb", 0, 50.0), ("xbias.xcpbn", 0, 62.0), ("xea.xcf", 0, 74.0),
    ("xea.xcc1", 2, 0.0), ("xea.xcc2", 2, 60.0),
]

PORTS = "VIN VSS VREF FB VOUT GATE SENSE RAIL ENA ENB PUB".split()

# Layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, THICKOX = (31, 0), (44, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# Routing pitches and gaps, um
PITCH = 0.8
TRACK = 0.7
WIRE = 0.3
PAD = 0.39
GAP = 1.6
WELL_GAP = 4.0
RING_GAP = 0.8
RING = 0.8


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([-0-9.e+]+)([fpnum]?)", text)
    return float(match.group(1)) * scale[match.group(2)]


def read_schematic():
    subckts = {}
    for path in SCHEMATIC:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name, body = words[1], []
                subckts[name] = (words[2:], body)
            elif words[0].lower().startswith("x"):
                body.append(words)

    devices = {}
    top_ports, top_body = subckts["thrim_core"]
    for inst in top_body:
        child_ports, child_body = subckts[inst[-1]]
        outer = dict(zip(child_ports, inst[1:-1]))
        for words in child_body:
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            model = nets.pop()
            nets = [outer.get(n, inst[0] + "." + n) for n in nets]
            sizes = {k: round(value(params[k]) * 1e6, 4) for k in ("w", "l") if k in params}
            sizes["ng"] = int(params.get("ng", "1"))
            devices[inst[0] + "." + words[0]] = (model, nets, sizes)
    return devices


DEVICES = read_schematic()

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("thrim_core")
library = pya.Library.library_by_name("SG13_dev")
layer_index = {}


def layer(spec):
    if spec not in layer_index:
        layer_index[spec] = layout.layer(*spec)
    return layer_index[spec]


target = [top]


def box(spec, x1, y1, x2, y2):
    target[0].shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(spec, x, y, size):
    box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(length):
    return ("%.4f" % length).rstrip("0").rstrip(".") + "u"


def pcell(name, **params):
    declaration = library.layout().pcell_declaration(name)
    values = {p.name: p.default for p in declaration.get_parameters()}
    values.update(params)
    return layout.create_cell(name, "SG13_dev", values)


def shapes_of(cell, spec):
    region = pya.Region(cell.begin_shapes_rec(layer(spec))).merged()
    return sorted((b.to_dtype(layout.dbu) for b in (p.bbox() for p in region.each())), key=lambda b: b.left)


def place(cell, x, y):
    target[0].insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# Vias, each with its landing pads
def via1(x, y):
    square(VIA1, x, y, 0.19)
    square(METAL1, x, y, 0.31)
    square(METAL2, x, y, PAD)


def via2(x, y):
    square(VIA2, x, y, 0.19)
    square(METAL2, x, y, PAD)
    square(METAL3, x, y, PAD)


def via3(x, y):
    square(VIA3, x, y, 0.19)
    square(METAL3, x, y, PAD)
    square(METAL4, x, y, PAD)


def via4(x, y):
    square(VIA4, x, y, 0.19)
    square(METAL4, x, y, PAD)
    square(METAL5, x, y, PAD)


def hwire(spec, x1, x2, y, width=WIRE):
    box(spec, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(spec, x, y1, y2):
    box(spec, x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2)


class Port:
    """A point on a net that a drop joins to its channel track: up on Metal2, down on Metal4."""

    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


# Finger patterns
def fingers_of(group):
    kind, names = group[0], group[1:]
    counts = [int(DEVICES[n][2].get("ng", 1)) for n in names]
    if kind == "one":
        return [names[0]] * counts[0]
    if kind == "inter":
        # pairs of fingers sharing a drain, in ABBA order
        a, b = names
        assert counts[0] == counts[1] and counts[0] % 2 == 0, group
        units = []
        for i in range(counts[0] // 2):
            units += [a, b] if i % 2 == 0 else [b, a]
        merged = []
        for i in range(0, len(units), 2):
            merged += [units[i]] * 2 + [units[i + 1]] * 2
        return merged
    if kind == "centroid":
        # BCAACB units: every device has its centroid at each unit's centre, and the pairs of fingers
        # that share a drain are (xm2, xm2s) or (xm1, xm1); a dummy finger at each end
        a, b, c = names
        assert counts[0] == counts[1] == counts[2] and counts[0] % 2 == 0, group
        return ["dummy"] + [b, c, a, a, c, b] * (counts[0] // 2) + ["dummy"]
    raise ValueError(group)


def terminals(name):
    if name == "dummy":
        return None
    model, nets, params = DEVICES[name]
    return dict(zip("dgsb", nets))


def segments_of(fingers, common):
    """Split a finger list into diffusion strips whose shared source or drain agree."""
    segments = []
    for name in fingers:
        nets = terminals(name) or {"d": common, "g": common, "s": common}
        if segments and segments[-1][1][-1] in (nets["s"], nets["d"]):
            shared = segments[-1][1][-1]
            segments[-1][0].append(name)
            segments[-1][1].append(nets["d"] if shared == nets["s"] else nets["s"])
            segments[-1][2].append(nets["g"])
        else:
            segments.append(([name], [nets["s"], nets["d"]], [nets["g"]]))
    return segments


def draw_mos(group, x0, pmos):
    names = group[1:]
    model, nets, params = DEVICES[names[0]]
    finger_w = params["w"] / params.get("ng", 1)
    length = params["l"]
    for name in names:
        other = DEVICES[name][2]
        assert abs(other["w"] / other.get("ng", 1) - finger_w) < 1e-9 and other["l"] == length, name
    fingers = fingers_of(group)
    common = terminals(names[0])["s"]
    strips, gates, x = [], [], x0
    for seg_fingers, strip_nets, gate_nets in segments_of(fingers, common):
        cell = pcell("pmosHV" if pmos else "nmosHV", w=um(finger_w * len(seg_fingers)), l=um(length),
                     ng=str(len(seg_fingers)))
        place(cell, x, 0)
        metal = shapes_of(cell, METAL1)
        poly = shapes_of(cell, GATPOLY)
        assert len(metal) == len(strip_nets) and len(poly) == len(gate_nets), (names, len(metal), len(poly))
        strips += [(x + b.center().x, b.top, net) for b, net in zip(metal, strip_nets)]
        gates += [(x + b.left, x + b.right, b.bottom, net) for b, net in zip(poly, gate_nets)]
        x += shapes_of(cell, ACTIV)[-1].right + 1.0
    ports = []

    # drains and sources: Metal1 up to one Metal3 line a net
    top_y = max(s[1] for s in strips)
    order = list(dict.fromkeys(s[2] for s in strips))
    for k, net in enumerate(order):
        y = top_y + 0.75 + PITCH * k
        xs = [s[0] for s in strips if s[2] == net]
        for sx, sy, snet in strips:
            if snet == net:
                box(METAL1, sx - 0.08, sy - 0.1, sx + 0.08, y)
                via1(sx, y)
                via2(sx, y)
        hwire(METAL3, min(xs), max(xs), y)
        ports.append(Port(net, max(xs), y, True))

    # gates: poly down to a contact, Metal1 down to one Metal2 line a net
    order = list(dict.fromkeys(g[3] for g in gates))
    for k, net in enumerate(order):
        y = -1.5 - PITCH * k
        xs = []
        for gx0, gx1, gy, gnet in gates:
            if gnet != net:
                continue
            gx = (gx0 + gx1) / 2
            xs.append(gx)
            box(GATPOLY, gx0, -1.0, gx1, gy + 0.05)
            box(GATPOLY, gx - 0.18, -1.0, gx + 0.18, -0.6)
            square(CONT, gx, -0.8, 0.16)
            box(METAL1, gx - 0.13, -0.67, gx + 0.13, y)
            via1(gx, y)
        hwire(METAL2, min(xs), max(xs), y)
        via2(max(xs), y)
        via3(max(xs), y)
        ports.append(Port(net, max(xs), y, False))
    bottom = -1.5 - PITCH * (len(order) - 1) - 0.6
    return x - 1.0, top_y + 0.75 + PITCH * (len(set(s[2] for s in strips)) - 1) + 0.4, bottom, ports


def draw_res(group, x0):
    name, segments = group[1], group[2]
    model, nets, params = DEVICES[name]
    cell = pcell("rppd", w=um(params["w"]), l=um(params["l"] / segments), NumberOfSegments=segments,
                 SegmentConnection="Serial", SegmentSpacing="1.4u")
    place(cell, x0, 0)
    pads = [b for b in shapes_of(cell, METAL1) if b.top < 0]
    ends = [pads[0], pads[-1]]
    ports = []
    for b, net in zip(ends, nets[:2]):
        x = x0 + b.center().x
        y = b.center().y
        via1(x, y)
        via2(x, y)
        via3(x, y)
        ports.append(Port(net, x, y, False))
    return x0 + pads[-1].right, params["l"] / segments + 0.8, -1.0, ports


def draw_cap(name, x0, y0, bottom_x, top_x, port_y):
    """A MIM capacitor at (x0, y0), its tabs reaching down to Metal4 at port_y."""
    model, nets, params = DEVICES[name]
    place(pcell("cmim", w=um(params["w"]), l=um(params["l"])), x0, y0)

    # bottom plate: a Metal5 tab
    box(METAL5, bottom_x - 0.6, port_y - 0.3, bottom_x + 0.6, y0)
    via4(bottom_x, port_y)

    # top plate: a TopMetal1 tab down to a Metal5 island
    box(TOPMETAL1, top_x - 1.0, port_y - 1.2, top_x + 1.0, y0 + 1.0)
    box(METAL5, top_x - 1.0, port_y - 1.2, top_x + 1.0, port_y + 1.0)
    square(TOPVIA1, top_x, port_y + 0.45, 0.42)
    via4(top_x, port_y - 0.5)


def tap_strip(kind, net, x1, x2, y):
    cell = pcell(kind, w=um(x2 - x1), l="1u")
    place(cell, x1, y)
    x = x1 + 0.8
    via1(x, y + 0.5)
    via2(x, y + 0.5)
    via3(x, y + 0.5)
    return Port(net, x, y + 0.5, False)


def draw_row(index, kind, groups):
    cell = layout.create_cell("row%d" % index)
    target[0] = cell
    x, top_y, bottom, ports, placed = 0.0, 0.0, 0.0, [], []
    previous_bulk = None
    for group in groups:
        bulk = DEVICES[group[1]][1][3] if group[0] != "res" else None
        if kind == "pmos" and bulk != previous_bulk:
            x += WELL_GAP if previous_bulk is not None or bulk is None else 2.0
        if placed and placed[-1][3]:
            x += 2 * (RING_GAP + RING)
        start = x
        if group[0] == "res":
            right, high, low, more = draw_res(group, x)
        else:
            right, high, low, more = draw_mos(group, x, kind == "pmos")
        placed.append((start, right, bulk, group[0] == "centroid"))
        ports += more
        top_y, bottom = max(top_y, high), min(bottom, low)
        x = right + GAP
        previous_bulk = bulk

    # substrate and well ties along the row's foot, thick oxide over the transistors
    tap_y = bottom - 1.0
    low, high, left = tap_y - 0.7, top_y, -2.4
    mos_right = max(right for start, right, bulk, ringed in placed if bulk is not None)
    if kind == "nmos":
        ports.append(tap_strip("ptap1", "VSS", -2.0, placed[-1][1] + 0.5, tap_y))
    else:
        clusters = []
        for start, right, bulk, ringed in placed:
            if bulk is None:
                continue
            if clusters and clusters[-1][2] == bulk:
                clusters[-1][1] = right
            else:
                clusters.append([start, right, bulk, ringed])
        for start, right, bulk, ringed in clusters:
            ports.append(tap_strip("ntap1", bulk, start - 2.0, right + 0.5, tap_y))
            well = (start - 2.7, tap_y - 0.7, right + 1.2, top_y - 0.2)
            box(NWELL, *well)
            if ringed:
                ports.append(guard_ring(well))
                edge = RING_GAP + RING + 0.6
                low, high, left = min(low, well[1] - edge), max(high, well[3] + edge), min(left, well[0] - edge)
    box(THICKOX, left, low + 0.3, mos_right + 1.0, high)
    target[0] = top
    return cell, x - GAP, high, low, ports


def guard_ring(well):
    """A substrate ring around a well, of four ptap1 strips."""
    x1, y1, x2, y2 = well[0] - RING_GAP - RING, well[1] - RING_GAP - RING, well[2] + RING_GAP, well[3] + RING_GAP
    for y in (y1, y2):
        place(pcell("ptap1", w=um(x2 - x1 - RING), l=um(RING)), x1 + RING, y)
    for x in (x1, x2):
        place(pcell("ptap1", w=um(RING), l=um(y2 + RING - y1)), x, y1)
    x, y = x1 + RING / 2, y1 + RING / 2
    via1(x, y)
    via2(x, y)
    via3(x, y)
    return Port("VSS", x, y, False)


def pack(spans):
    """Left-edge track assignment: nets whose spans are apart share a track."""
    tracks = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        for track in tracks:
            if track[-1][1][1] + 1.2 < left:
                track.append((net, (left, right)))
                break
        else:
            tracks.append([(net, (left, right))])
    return {net: k for k, track in enumerate(tracks) for net, _ in track}, len(tracks)


def free_x(wanted, taken, clearance=0.8):
    for step in range(4000):
        for x in (wanted + 0.05 * step, wanted - 0.05 * step):
            if all(abs(x - other) >= clearance for other in taken):
                return round(x, 3)
    raise RuntimeError("no free column near %.1f" % wanted)


def build():
    # every device of the schematic is placed exactly once
    placed = [n for kind, groups in ROWS for group in groups for n in group[1:] if isinstance(n, str)]
    placed += [name for name, channel, x in CAPS]
    assert sorted(placed) == sorted(DEVICES), set(placed) ^ set(DEVICES)

    rows = [draw_row(i, kind, groups) for i, (kind, groups) in enumerate(ROWS)]

    # channel c lies under row c and takes row c's down ports, row c-1's up ports and its capacitors' tabs
    channel_ports = [[] for _ in range(len(rows) + 1)]
    column_use = [[] for _ in range(len(rows) + 1)]
    for i, (cell, width, high, low, ports) in enumerate(rows):
        for port in ports:
            channel_ports[i + 1 if port.up else i].append((i, port))
            if not port.up:
                column_use[i].append(port.x)
    cap_tabs = []
    for name, c, x0 in CAPS:
        nets = DEVICES[name][1]
        bottom_x = free_x(x0 + 1.0, column_use[c])
        column_use[c].append(bottom_x)
        top_x = free_x(max(x0 + 4.0, bottom_x + 2.4), column_use[c], 1.5)
        column_use[c].append(top_x)
        cap_tabs.append((name, c, x0, bottom_x, top_x))
        channel_ports[c] += [(None, Port(nets[1], bottom_x, None, False)), (None, Port(nets[0], top_x, None, False))]

    # spines on Metal4 join a net's tracks in several channels, in a column that no drop crosses
    channels_of = {}
    for c, entries in enumerate(channel_ports):
        for i, port in entries:
            channels_of.setdefault(port.net, set()).add(c)
    spine_x = {}
    for net in sorted(n for n, cs in channels_of.items() if len(cs) > 1):
        low, high = min(channels_of[net]), max(channels_of[net])
        xs = sorted(p.x for c in range(low, high + 1) for i, p in channel_ports[c] if p.net == net)
        taken = [x for c in range(low, high + 1) for x in column_use[c]] + list(spine_x.values())
        spine_x[net] = free_x(xs[len(xs) // 2], taken)

    layout_tracks, y, row_y, channel_top = [], 0.0, [], []
    for c, entries in enumerate(channel_ports):
        spans = {}
        for i, port in entries:
            left, right = spans.get(port.net, (port.x, port.x))
            spans[port.net] = (min(left, port.x), max(right, port.x))
        for net in spans:
            if net in spine_x:
                spans[net] = (min(spine_x[net], spans[net][0]), max(spine_x[net], spans[net][1]))
        track_of, count = pack(spans)
        base = y + 0.6
        layout_tracks.append({net: (base + TRACK * k, spans[net]) for net, k in track_of.items()})
        y = base + TRACK * max(count - 1, 0) + 0.6
        if any(i is None for i, port in entries):
            y += 1.6
        channel_top.append(y)
        if c < len(rows):
            row_y.append(y - rows[c][3])
            y = row_y[-1] + rows[c][2] + 0.4

    for (cell, width, high, low, ports), ry in zip(rows, row_y):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, ry)))

    # capacitors over the rows, their tabs in the top of their channel
    for name, c, x0, bottom_x, top_x in cap_tabs:
        port_y = channel_top[c] - 1.0
        draw_cap(name, x0, channel_top[c] + 3.0, bottom_x, top_x, port_y)
        for i, port in channel_ports[c]:
            if i is None and port.x == bottom_x:
                port.y = port_y
            elif i is None and port.x == top_x:
                port.y = port_y - 0.5

    # drops: Metal2 up from a row, Metal4 down from a row or a capacitor
    for c, entries in enumerate(channel_ports):
        for i, port in entries:
            ty = layout_tracks[c][port.net][0]
            py = port.y + (row_y[i] if i is not None else 0.0)
            if port.up:
                vwire(METAL2, port.x, py, ty)
                via2(port.x, ty)
            else:
                vwire(METAL4, port.x, py, ty)
                via3(port.x, ty)

    # tracks as wide as the via pads, so that two vias close together leave no notch
    for c, tracks in enumerate(layout_tracks):
        for net, (ty, (left, right)) in tracks.items():
            hwire(METAL3, left, right, ty, PAD)
            if net in spine_x:
                via3(spine_x[net], ty)
    for net, x in spine_x.items():
        ys = [tracks[net][0] for tracks in layout_tracks if net in tracks]
        vwire(METAL4, x, min(ys), max(ys))

    # port labels on the lowest track of each port net
    for net in PORTS:
        c = min(channels_of[net])
        ty, (left, right) = layout_tracks[c][net]
        middle = (left + right) / 2
        box(METAL3_PIN, middle - WIRE / 2, ty - WIRE / 2, middle + WIRE / 2, ty + WIRE / 2)
        for spec in (METAL3_PIN, METAL3_TEXT):
            top.shapes(layer(spec)).insert(pya.DText(net, pya.DTrans(middle, ty)))


build()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print("wrote", OUT, "bbox", top.dbbox())
