#!/usr/bin/env python3
"""Write spice/thrim_ctl_reset.spice, the part of the routed trim logic that acts while RST_N is low."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parents[1]
SOURCE = ROOT / "spice" / "thrim_ctl.spice"
OUTPUT = ROOT / "spice" / "thrim_ctl_reset.spice"
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELLS = f"{KIT}/spice/sg13g2_stdcell.spice"
LIBERTY = f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

SOURCE_NAME = "thrim_ctl"
NAME = "thrim_ctl_reset"
PORTS = ["VOUT", "VSS", "CLK", "RST_N", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
         "G4", "G3", "G2", "G1", "G0"]
OUTPUTS = ["G4", "G3", "G2", "G1", "G0"]
RESET = "RST_N"
SUPPLIES = {"VDD": "VOUT", "VSS": "VSS"}
TIES = {0: ("sg13g2_tielo", "L_LO"), 1: ("sg13g2_tiehi", "L_HI")}
WIRE = "cparasitic"
DRAWN = "drawn_"


class ViewError(RuntimeError):
    """A netlist or cell library from which no reset view can be made."""


class Cell:
    """What the reset view needs of a kit cell: its pin order, outputs and state."""

    def __init__(self, name):
        self.name = name
        self.pins = []
        self.functions = {}
        self.directions = {}
        self.state = None
        self.clear = None
        self.preset = None

    @property
    def outputs(self):
        return [pin for pin, direction in self.directions.items() if direction == "output"]

    def reset_levels(self):
        """Level of each output while the cell's asynchronous clear is asserted, and the clear pin."""
        if self.preset is not None or self.clear is None:
            raise ViewError(f"{self.name}: no known reset (clear {self.clear!r}, preset {self.preset!r})")
        match = re.fullmatch(r"!\s*(\w+)", self.clear.strip())
        if not match:
            raise ViewError(f"{self.name}: clear {self.clear!r} is not an active-low pin")
        levels = {}
        for pin in self.outputs:
            function = self.functions.get(pin, "").replace(" ", "")
            if function in ("IQ", "!IQN"):
                levels[pin] = 0
            elif function in ("IQN", "!IQ"):
                levels[pin] = 1
            else:
                raise ViewError(f"{self.name}: output {pin} has function {function!r}")
        return match.group(1), levels


def liberty_cells(text):
    """Cells of a Liberty file with their pin directions, functions and ff or latch group."""
    cells = {}
    cell = None
    pin = None
    depth = 0
    cell_depth = pin_depth = state_depth = None
    attribute = re.compile(r'^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;')
    group = re.compile(r"^\s*(\w+)\s*\(([^)]*)\)\s*\{")
    for line in text.splitlines():
        opened = group.match(line)
        if opened:
            kind, argument = opened.group(1), opened.group(2).strip().strip('"')
            if kind == "cell":
                cell = cells.setdefault(argument, Cell(argument))
                cell_depth = depth
            elif cell is not None and depth == cell_depth + 1 and kind == "pin":
                pin = argument
                pin_depth = depth
            elif cell is not None and depth == cell_depth + 1 and kind in ("ff", "latch"):
                if cell.state is not None:
                    raise ViewError(f"{cell.name}: more than one state group")
                cell.state = kind
                state_depth = depth
        else:
            match = attribute.match(line)
            if match and cell is not None:
                key, value = match.groups()
                if pin is not None and depth == pin_depth + 1:
                    if key == "direction":
                        cell.directions[pin] = value.strip()
                    elif key == "function":
                        cell.functions[pin] = value.strip()
                elif state_depth is not None and depth == state_depth + 1 and key in ("clear", "preset"):
                    setattr(cell, key, value.strip())
        depth += line.count("{") - line.count("}")
        if pin is not None and depth <= pin_depth:
            pin = None
        if state_depth is not None and depth <= state_depth:
            state_depth = None
        if cell is not None and depth <= cell_depth:
            cell = None
    if not cells:
        raise ViewError("the Liberty file holds no cells")
    return cells


def kit_cells(spice_text, liberty_text):
    cells = liberty_cells(liberty_text)
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in cells:
            cells[words[1]].pins = words[2:]
    return cells


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_netlist(text):
    """Instances of subcircuit thrim_ctl as (line, name, nodes, cell), its wire loads, and the
    other subcircuits that the file defines (the kit's cells with their drawn inner-node
    capacitance) as name: (pins, lines)."""
    lines = logical_lines(text)
    body = None
    local = {}
    current = None
    instances = []
    wires = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if current is not None:
            local[current][1].append(line)
            if keyword == ".ends":
                current = None
            continue
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == SOURCE_NAME:
                if words[2:] != PORTS:
                    raise ViewError(f"{SOURCE_NAME} has ports {' '.join(words[2:])}, not {' '.join(PORTS)}")
                body = True
            elif len(words) > 1 and not body:
                current = words[1]
                local[current] = (words[2:], [line])
            continue
        if keyword == ".ends":
            if body:
                break
            continue
        if not body:
            continue
        if not keyword.startswith("x"):
            raise ViewError(f"unexpected line in {SOURCE_NAME}: {line}")
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise ViewError(f"unreadable instance: {line}")
        cell = nodes.pop()
        if cell == WIRE:
            wires.append((line, nodes))
        else:
            instances.append((line, words[0], nodes, cell))
    if body is None:
        raise ViewError(f"no subcircuit {SOURCE_NAME}")
    if current is not None:
        raise ViewError(f"subcircuit {current} has no .ends")
    return instances, wires, local


def kit_name(cell_name, local):
    """The kit cell behind an instance's cell: the cell itself, or the kit cell that a local
    copy named drawn_CELL carries with its inner-node capacitance."""
    if cell_name in local:
        return cell_name[len(DRAWN):] if cell_name.startswith(DRAWN) else None
    return cell_name


def reset_view(text, cells):
    """Kept lines and tie lines of the reset view; raises ViewError where it cannot decide."""
    instances, wires, local = read_netlist(text)

    drivers = {}
    pins_of = {}
    for line, name, nodes, cell_name in instances:
        cell = cells.get(kit_name(cell_name, local))
        if cell is None or not cell.pins:
            raise ViewError(f"{name}: cell {cell_name} is not in the kit")
        if cell_name in local and local[cell_name][0] != cell.pins:
            raise ViewError(f"{cell_name} has pins {' '.join(local[cell_name][0])}, the kit's {cell.name} "
                            f"{' '.join(cell.pins)}")
        if len(nodes) != len(cell.pins):
            raise ViewError(f"{name}: {len(nodes)} nodes for the {len(cell.pins)} pins of {cell_name}")
        pins = dict(zip(cell.pins, nodes))
        pins_of[name] = pins
        for pin in cell.outputs:
            net = pins[pin]
            if net in drivers:
                raise ViewError(f"net {net} has two drivers, {drivers[net][0]} and {name}")
            drivers[net] = (name, pin, cell)

    # A flop's reset counts as asserted only when its reset pin is RST_N, through buffers,
    # or the output of a flop that sits at 0 while its own reset is asserted.
    def asserted(net, seen=()):
        if net == RESET:
            return True
        if net not in drivers or net in seen:
            return False
        name, pin, cell = drivers[net]
        pins = pins_of[name]
        if cell.state is None:
            inputs = [p for p in cell.pins if p not in cell.outputs and p not in SUPPLIES]
            return (len(inputs) == 1 and cell.functions.get(pin, "").replace(" ", "") == inputs[0]
                    and asserted(pins[inputs[0]], seen + (net,)))
        clear, levels = cell.reset_levels()
        return levels[pin] == 0 and asserted(pins[clear], seen + (net,))

    kept = []
    ties = {}
    visited = set()
    pending = list(OUTPUTS)
    while pending:
        net = pending.pop()
        if net in visited:
            continue
        visited.add(net)
        if net in PORTS and net not in OUTPUTS:
            if net in (RESET, "CLK"):
                raise ViewError(f"{net} reaches the select outputs through logic")
            continue
        if net not in drivers:
            raise ViewError(f"net {net} in the fan-in of the select outputs has no driver")
        name, pin, cell = drivers[net]
        if cell.state is not None:
            clear, levels = cell.reset_levels()
            if not asserted(pins_of[name][clear]):
                raise ViewError(f"{name}: its reset pin {pins_of[name][clear]} is not held by RST_N")
            ties[net] = (levels[pin], name)
            continue
        if name not in kept:
            kept.append(name)
        pending += [node for p, node in pins_of[name].items() if p not in cell.outputs and p not in SUPPLIES]

    used = [cell for _, name, _, cell in instances if name in kept]
    definitions = [line for cell in local if cell in used for line in local[cell][1] + [""]]
    lines = [line for line, name, _, _ in instances if name in kept]
    for net, (level, flop) in sorted(ties.items()):
        tie, pin = TIES[level]
        nodes = {pin: net, **SUPPLIES}
        lines.append(f"x{flop[1:]}_tie {' '.join(nodes[p] for p in cells[tie].pins)} {tie}")
    nets = visited | set(ties)
    lines += [line for line, nodes in wires if all(node in nets or node == "VSS" for node in nodes)]
    return definitions, lines, kept, ties


def write(definitions, lines, source, output):
    try:
        source = source.resolve().relative_to(ROOT)
    except ValueError:
        source = source.name
    text = [
        f"* Generated by flow/reset_view.py from {source} (make reset-view)",
        f"* {NAME}: the cells of {SOURCE_NAME} that drive G4..G0 while RST_N is low, flops as ties",
        *([""] + definitions if definitions else []),
        f".subckt {NAME} {' '.join(PORTS)}",
        *lines,
        f".ends {NAME}",
    ]
    output.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=SOURCE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        for path in (args.netlist, kit / CELLS, kit / LIBERTY):
            if not path.is_file():
                raise ViewError(f"{path} is missing")
        cells = kit_cells((kit / CELLS).read_text(), (kit / LIBERTY).read_text())
        definitions, lines, kept, ties = reset_view(args.netlist.read_text(), cells)
    except ViewError as error:
        print(f"reset_view: {error}", file=sys.stderr)
        return 1
    write(definitions, lines, args.netlist, args.output)
    print(f"reset_view: {len(kept)} cells and {len(ties)} ties written to {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
