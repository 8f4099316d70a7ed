#!/usr/bin/env python3
"""Write spice/thrim_ctl.spice from the routed thrim_ctl netlist of the flow."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_capacitance  # noqa: E402

ROOT = Path(os.path.abspath(__file__)).parents[1]
RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "thrim_ctl" / "base"
NETLIST = RESULTS / "6_final.v"
PARASITICS = RESULTS / "6_final.spef"
OUTPUT = ROOT / "spice" / "thrim_ctl.spice"
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PORTS = ["VOUT", "VSS", "CLK", "RST_N", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "G4", "G3", "G2", "G1", "G0"]
SUPPLIES = {"VDD": "VOUT", "VSS": "VSS"}

# Cells with no devices; the final netlist should hold none, but they carry nothing if it does
EMPTY = re.compile(r"^sg13g2_fill_\d+$")

# Output pins of the kit's cells, which the netlist may leave open
OUTPUTS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(([^()]*)\)")
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b")


class NetlistError(RuntimeError):
    """A netlist, parasitics file or cell library that cannot be turned into SPICE."""


def cell_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path} defines no subcircuits")
    return pins


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(r"\bmodule\s+thrim_ctl\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise NetlistError("no module thrim_ctl in the netlist")
    body = match.group(1)
    header, _, body = body.partition(";")
    return [part.strip() for part in body.split(";") if part.strip()]


def plain(name):
    """A Verilog name as a plain SPICE word: select[3] becomes select_3, _023_ becomes n023."""
    word = re.sub(r"\W+", "_", name.strip().lstrip("\\").replace("]", "")).strip("_")
    if not word or word[0].isdigit():
        word = "n" + word
    return word


def node(name):
    """SPICE node of a Verilog net; port bits lose their brackets."""
    name = name.strip().lstrip("\\").replace(" ", "")
    bit = re.fullmatch(r"(TRIM|G)\[(\d)\]", name)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    if "'" in name:
        raise NetlistError(f"constant {name} in the netlist; constants must come from tie cells")
    return plain(name)


def convert(text, pins):
    instances = []
    nets = {}
    for statement in statements(text):
        if DECLARATION.match(statement):
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"assignment in the netlist: {statement}")
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"unreadable statement: {statement[:80]}")
        cell, name, connections = match.groups()
        if EMPTY.match(cell):
            continue
        if cell not in pins:
            raise NetlistError(f"{name}: cell {cell} is not in the kit's SPICE")

        connected = {}
        for pin, net in PIN.findall(connections):
            net = net.strip()
            if pin in connected:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            connected[pin] = net
        if len(connected) != connections.count("."):
            raise NetlistError(f"{name}: unreadable pin list {connections.strip()[:80]}")

        label = plain(name)
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connected.get(pin):
                net = connected.pop(pin).replace(" ", "")
                spice = node(net)
                if nets.setdefault(spice, net) != net:
                    raise NetlistError(f"nets {nets[spice]} and {net} both map to {spice}")
                nodes.append(spice)
            elif pin in OUTPUTS:
                connected.pop(pin, None)
                nodes.append(f"open_{label}_{pin}")
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        if connected:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(connected)}")
        instances.append((f"x{label}", nodes, cell))

    if not instances:
        raise NetlistError("the netlist holds no cells")
    names = [instance[0] for instance in instances]
    if len(set(names)) != len(names):
        raise NetlistError("two instances map to one SPICE name")
    used = {spice for _, nodes, _ in instances for spice in nodes}
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise NetlistError(f"ports {', '.join(missing)} connect to no cell")
    return instances


def spef_name(name):
    """A SPEF name as the netlist writes it: select\\[3\\] becomes select[3]."""
    return re.sub(r"\\(.)", r"\1", name)


def net_capacitance(text):
    """Total capacitance of each routed net in farads, from the D_NET lines of a SPEF file."""
    if not text.lstrip().startswith("*SPEF"):
        raise NetlistError("the parasitics file does not begin with *SPEF")
    units = re.search(r"^\*C_UNIT\s+(\d+(?:\.\d*)?)\s+(FF|PF|NF|UF)\s*$", text, re.MULTILINE)
    if not units:
        raise NetlistError("the parasitics file has no readable *C_UNIT line")
    scale = float(units.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}[units.group(2)]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*[A-Z])", text, re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            if line.strip():
                words = line.split()
                if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                    raise NetlistError(f"unreadable name map line: {line.strip()[:80]}")
                names[words[0]] = spef_name(words[1])

    capacitance = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.MULTILINE):
        words = line.split()
        if len(words) != 3:
            raise NetlistError(f"unreadable net line: {line[:80]}")
        name = names.get(words[1]) if words[1].startswith("*") else spef_name(words[1])
        if name is None:
            raise NetlistError(f"net {words[1]} is not in the name map")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise NetlistError(f"unreadable capacitance on net {name}: {words[2]}") from None
        if not value >= 0:
            raise NetlistError(f"capacitance {words[2]} on net {name}")
        if name in capacitance:
            raise NetlistError(f"net {name} appears twice in the parasitics file")
        capacitance[name] = value
    if not capacitance:
        raise NetlistError("the parasitics file holds no nets")
    return capacitance


def wire_loads(instances, capacitance):
    """One lumped capacitor to VSS for each routed net, matched to the SPICE node of its net."""
    nodes = {node for _, pins, _ in instances for node in pins} - set(SUPPLIES.values())
    routed = {node for node in nodes if not node.startswith("open_")}
    loads = {}
    for net, value in capacitance.items():
        spice = node(net)
        if spice not in routed:
            raise NetlistError(f"routed net {net} of the parasitics file is not a net of the netlist")
        if spice in loads:
            raise NetlistError(f"routed nets of the parasitics file both map to {spice}")
        loads[spice] = value
    missing = sorted(routed - set(loads))
    if missing:
        raise NetlistError(f"nets {', '.join(missing[:5])} have no capacitance in the parasitics file")
    return loads


def kit_cell(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NetlistError(f"cell {cell} is not in the kit's SPICE")
    return match.group(0).splitlines()


def drawn_name(cell):
    """A kit cell's copy with drawn capacitance. The name must not start with the kit's prefix,
    since sign-off takes such a name for a kit cell and looks for it in the kit."""
    return f"drawn_{cell}"


def drawn_cells(kit_text, inner):
    """The kit's cells with the drawn capacitance of their inner nodes, under the name drawn_CELL."""
    lines = []
    for cell, capacitance in sorted(inner.items()):
        header, *devices, _ = kit_cell(kit_text, cell)
        lines += ["", " ".join([".subckt", drawn_name(cell), *header.split()[2:]]), *devices]
        lines += [f"xc{node} {node} VSS cparasitic c={farads * 1e15:.4g}f" for node, farads in sorted(capacitance.items())]
        lines += [f".ends {drawn_name(cell)}"]
    return lines


def write(instances, loads, cells, sources, output):
    lines = [
        f"* Generated by flow/spice_netlist.py from {' and '.join(source.name for source in sources)}"
        " of the thrim_ctl flow and the kit's sg13g2_stdcell layout (make ctl-netlist)",
        "* thrim_ctl: trim word synchroniser and stepper in sg13g2 cells, supplied from VOUT",
        "",
        "* The kit's cells, each inner node with its capacitance extracted by Magic from the kit's GDS and lumped",
        "* to VSS. The kit's SPICE has none, and without it ngspice stopped where the logic resolves during power-up.",
        *cells,
        "",
        f".subckt thrim_ctl {' '.join(PORTS)}",
    ]
    lines += [f"{name} {' '.join(nodes)} {drawn_name(cell)}" for name, nodes, cell in instances]
    wires = [f"xw{net}" for net in sorted(loads)]
    if set(wires) & {name for name, _, _ in instances}:
        raise NetlistError("a wire load and a cell map to one SPICE name")
    lines += ["", "* Routed wire loads: each net's total capacitance in the SPEF, coupling included, lumped to VSS"]
    lines += [f"{wire} {net} VSS cparasitic c={loads[net] * 1e15:.4g}f" for wire, net in zip(wires, sorted(loads))]
    lines += [".ends thrim_ctl"]
    output.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--parasitics", type=Path, default=PARASITICS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()

    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS
    try:
        for path in (args.netlist, args.parasitics, cells):
            if not path.is_file():
                raise NetlistError(f"{path} is missing" + (" (run make flow)" if path != cells else ""))
        instances = convert(args.netlist.read_text(), cell_pins(cells))
        try:
            parasitics = args.parasitics.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"{args.parasitics} cannot be read: {error}") from None
        loads = wire_loads(instances, net_capacitance(parasitics))
        kit_text = cells.read_text()
        inner = cell_capacitance.drawn_capacitance(kit_text, {cell for _, _, cell in instances})
        write(instances, loads, drawn_cells(kit_text, inner), (args.netlist, args.parasitics), args.output)
    except (NetlistError, cell_capacitance.CapacitanceError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    total = sum(loads.values()) * 1e15
    print(f"spice_netlist: {len(instances)} cells and {len(loads)} wire loads ({total:.1f} fF) written to {args.output}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
