"""Drawn capacitance of the inner nodes of the kit's standard cells, extracted by Magic from the kit's GDS."""

import hashlib
import os
import re
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CapacitanceError(RuntimeError):
    """A cell whose layout cannot be extracted or matched to its SPICE."""


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise CapacitanceError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def subcircuits(text):
    """Pins, transistors (drain, gate, source, bulk, model, width, length) and capacitors of each subcircuit."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells[words[1]] = {"pins": words[2:], "devices": [], "capacitors": [], "other": []}
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x") and len(words) >= 6 and words[5].startswith("sg13_"):
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in parameters or "l" not in parameters:
                raise CapacitanceError(f"transistor without w or l: {line.strip()[:80]}")
            width = value(parameters["w"]) * value(parameters.get("m", "1"))
            current["devices"].append((*words[1:6], width, value(parameters["l"])))
        elif keyword.startswith("c") and len(words) == 4:
            current["capacitors"].append((words[1], words[2], value(words[3])))
        else:
            current["other"].append(line.strip())
    return cells


def merged(cell):
    """Transistors in parallel as one, so a cell drawn with fingers matches its SPICE."""
    total = Counter()
    for drain, gate, source, bulk, model, width, length in cell["devices"]:
        total[(model, gate, tuple(sorted((drain, source))), bulk, round(length * 1e9))] += width
    return [(model, gate, ends, bulk, length, round(width * 1e9))
            for (model, gate, ends, bulk, length), width in sorted(total.items())]


def labels(cell, rounds=8):
    """A name for every node that does not depend on how the node is called: pins keep their names, and
    inner nodes are named from the transistors on them and, round by round, from their neighbours."""
    devices = merged(cell)
    pins = set(cell["pins"])
    nodes = {node for device in devices for node in (device[1], *device[2], device[3])}
    label = {node: node if node in pins else "inner" for node in nodes}
    for _ in range(rounds):
        terms = {node: [] for node in nodes}
        for model, gate, (one, two), bulk, length, width in devices:
            size = (model, length, width)
            terms[gate].append(("g", size, tuple(sorted((label[one], label[two])))))
            for node, other in ((one, two), (two, one)):
                terms[node].append(("sd", size, label[gate], label[other]))
        label = {node: label[node] if node in pins else hashlib.sha1(repr(sorted(terms[node])).encode()).hexdigest()
                 for node in nodes}
    return label


def inner_capacitance(kit, drawn):
    """The drawn capacitance of each inner node of the kit's subcircuit, all its neighbours lumped to ground."""
    for cell in (kit, drawn):
        if cell["other"]:
            raise CapacitanceError(f"unreadable line {cell['other'][0][:80]}")
    pins = set(kit["pins"])
    if pins != set(drawn["pins"]):
        raise CapacitanceError(f"pins {sorted(pins)} against drawn {sorted(drawn['pins'])}")
    kit_labels, drawn_labels = labels(kit), labels(drawn)
    found = {}
    for node in sorted(set(kit_labels) - pins):
        matches = [other for other, label in drawn_labels.items()
                   if other not in pins and label == kit_labels[node]]
        if len(matches) != 1:
            raise CapacitanceError(f"inner node {node} matches {len(matches)} drawn nodes")
        found[node] = matches[0]
    if len(set(found.values())) != len(found):
        raise CapacitanceError("two inner nodes match one drawn node")
    return {node: sum(farads for one, two, farads in drawn["capacitors"] if other in (one, two) and one != two)
            for node, other in found.items()}


def extract(names, pdk_root, folder):
    """Run Magic on the kit's GDS and return the SPICE text of each named cell's layout."""
    gds, magicrc = Path(pdk_root) / GDS, Path(pdk_root) / MAGICRC
    for path in (gds, magicrc):
        if not path.is_file():
            raise CapacitanceError(f"{path} is missing")
    script = ["crashbackups stop", "drc off", f'gds read "{gds}"']
    for name in names:
        script += [f"load {name}", "select top cell", "expand", "extract do local", "ext2spice lvs",
                   "ext2spice cthresh 0", "extract no resistance", "extract all", f"ext2spice -o {name}.spice"]
    script += ["puts DONE", "quit -noprompt"]
    (folder / "extract.tcl").write_text("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "DONE" not in run.stdout:
        raise CapacitanceError(f"Magic failed on the kit's cells (log in {folder / 'extract.log'})")
    texts = {}
    for name in names:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise CapacitanceError(f"Magic wrote no netlist of {name}")
        texts[name] = path.read_text()
    return texts


def drawn_capacitance(kit_text, names, pdk_root=None):
    """Inner-node capacitance of the named kit cells: {cell: {node: farads}}."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = subcircuits(kit_text)
    with tempfile.TemporaryDirectory() as folder:
        texts = extract(sorted(names), pdk_root, Path(folder))
    result = {}
    for name in sorted(names):
        drawn = subcircuits(texts[name]).get(name)
        if drawn is None:
            raise CapacitanceError(f"the layout netlist holds no subcircuit {name}")
        try:
            result[name] = inner_capacitance(kit[name], drawn)
        except CapacitanceError as error:
            raise CapacitanceError(f"{name}: {error}") from None
    return result
