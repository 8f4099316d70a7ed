#!/usr/bin/env python3
"""Write spice/thrim_ctl.spice from the routed thrim_ctl netlist of the flow."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parents[1]
NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "thrim_ctl" / "base" / "6_final.v"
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
    """A netlist or cell library that cannot be turned into SPICE."""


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


def write(instances, source, output):
    lines = [
        f"* Generated by flow/spice_netlist.py from {source.name} of the thrim_ctl flow (make ctl-netlist)",
        "* thrim_ctl: trim word synchroniser and stepper in sg13g2 cells, supplied from VOUT",
        f".subckt thrim_ctl {' '.join(PORTS)}",
    ]
    lines += [f"{name} {' '.join(nodes)} {cell}" for name, nodes, cell in instances]
    lines += [".ends thrim_ctl"]
    output.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()

    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS
    try:
        for path in (args.netlist, cells):
            if not path.is_file():
                raise NetlistError(f"{path} is missing" + (" (run make flow)" if path == args.netlist else ""))
        instances = convert(args.netlist.read_text(), cell_pins(cells))
    except NetlistError as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    write(instances, args.netlist, args.output)
    print(f"spice_netlist: {len(instances)} cells written to {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
