#!/usr/bin/env python3
"""Worst gate-source and gate-drain voltage of every sg13_hv device in the regulator at fast and hot."""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 3.3
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Kit subcircuits that may appear in a cell without being defined in the project
KIT_PREFIXES = ("sg13_", "sg13g2_", "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "cparasitic",
                "npn13g2", "dantenna", "dpantenna", "ptap1", "ntap1")

# The disabled pass device holds VIN on its gate while VOUT is at 0 V; the datasheet states it
EXCEPTION = ("thrim_pass", "xmpass", "gd")


class StressError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list


@dataclass
class Device:
    name: str
    cell: str
    local: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text, origin):
    """Join continuation lines and drop comments, keeping the line number of each statement."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{origin}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def read_netlist(paths):
    """Subcircuit definitions from SPICE files, by lower-case name."""
    subckts = {}
    texts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StressError(f"{path}: no such netlist")
        current = None
        body = []
        for number, line in logical_lines(path.read_text(), path):
            words = line.lower().split()
            if current is not None:
                body.append(words)
            if words[0] == ".subckt":
                if current is not None:
                    raise StressError(f"{path}:{number}: .subckt inside .subckt {current.name}")
                if len(words) < 2:
                    raise StressError(f"{path}:{number}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = Subckt(words[1], ports, [])
                body = [words]
            elif words[0] == ".ends":
                if current is None:
                    raise StressError(f"{path}:{number}: .ends without .subckt")
                # Two cell files may carry the same copy of a kit cell, which ngspice reads once
                if current.name in subckts and texts[current.name] != body:
                    raise StressError(f"{path}:{number}: {current.name} defined twice, differently")
                if current.name not in subckts:
                    subckts[current.name] = current
                    texts[current.name] = body
                current = None
            elif words[0].startswith("x") and current is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise StressError(f"{path}:{number}: instance {words[0]} names no subcircuit")
                current.instances.append((words[0], nodes[:-1], nodes[-1], number, path))
        if current is not None:
            raise StressError(f"{path}: .subckt {current.name} is never closed")
    return subckts


def flatten(subckts, top, connections, prefix):
    """Every sg13_hv device under subcircuit top, with ngspice's flat node names."""
    top = top.lower()
    if top not in subckts:
        raise StressError(f"no subcircuit {top}")
    cell = subckts[top]
    if len(connections) != len(cell.ports):
        raise StressError(f"{prefix}: {top} has {len(cell.ports)} ports, got {len(connections)} nodes")
    devices = []
    names = dict(zip(cell.ports, connections))

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return names.get(name, f"{prefix}.{name}")

    for instance, nodes, model, number, path in cell.instances:
        flat = [node(name) for name in nodes]
        path_name = f"{prefix}.{instance}"
        if model in HV_MODELS:
            if len(flat) != 4:
                raise StressError(f"{path}:{number}: {instance} needs 4 nodes, has {len(flat)}")
            devices.append(Device(path_name, top, instance, model, *flat))
        elif model in subckts:
            devices += flatten(subckts, model, flat, path_name)
        elif not model.startswith(KIT_PREFIXES):
            raise StressError(f"{path}:{number}: {instance} uses unknown subcircuit {model}")
    return devices


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ASCII, real data), by name without v()."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no waveform")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise StressError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith(("Binary:", "Values:")):
            binary = line.startswith("Binary:")
            break
        if ":" not in line:
            raise StressError(f"{path}: unreadable header line {line!r}")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()
    try:
        points = int(header["no. points"])
        variables = int(header["no. variables"])
    except (KeyError, ValueError) as error:
        raise StressError(f"{path}: header lacks the variable or point count") from error
    if "complex" in header.get("flags", "real"):
        raise StressError(f"{path}: complex data, expected a transient")
    if len(names) != variables or variables < 2 or points < 1:
        raise StressError(f"{path}: {len(names)} names for {variables} variables, {points} points")
    if binary:
        values = np.frombuffer(data, dtype="<f8", offset=position)
        if values.size < points * variables:
            raise StressError(f"{path}: {values.size} values for {points} points of {variables}")
        table = values[:points * variables].reshape(points, variables)
    else:
        words = data[position:].decode("ascii", "replace").split()
        table = np.zeros((points, variables))
        index = 0
        try:
            for point in range(points):
                if int(words[index]) != point:
                    raise StressError(f"{path}: point {point} is numbered {words[index]}")
                index += 1
                for variable in range(variables):
                    table[point, variable] = float(words[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise StressError(f"{path}: values end or garble at point {point}") from error
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: waveform holds non-finite values")
    vectors = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, column]
    return vectors


def worst_voltages(devices, vectors):
    """Largest |Vgs| and |Vgd| of each device, with the time of each."""
    if "time" not in vectors:
        raise StressError("waveform has no time vector")
    time = vectors["time"]

    def voltage(name):
        if name == "0":
            return np.zeros_like(time)
        if name not in vectors:
            raise StressError(f"node {name} is missing from the waveform")
        return vectors[name]

    results = []
    for device in devices:
        gate = voltage(device.gate)
        worst = {}
        for key, other in (("gs", device.source), ("gd", device.drain)):
            difference = np.abs(gate - voltage(other))
            index = int(np.argmax(difference))
            worst[key] = (float(difference[index]), float(time[index]))
        results.append((device, worst))
    return results


def read_pending(path):
    """The stress rows of the pending list: flat device name to its reason."""
    rows = {}
    path = Path(path)
    if not path.exists():
        return rows
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith("stress:"):
            continue
        name = words[0][len("stress:"):].lower()
        if not name or len(words) < 2 or not words[1].strip():
            raise StressError(f"{path}:{number}: a stress row needs a device and a reason")
        rows[name] = words[1].strip()
    return rows


def judge(results, pending, prefix="xdut."):
    """Sort every overstress into the stated exception, known misses and failures."""
    report = {"exception": [], "known": [], "failures": [], "stale": []}
    over = set()
    for device, worst in results:
        name = device.name[len(prefix):] if device.name.startswith(prefix) else device.name
        for key, (value, time) in worst.items():
            if value <= LIMIT:
                continue
            if (device.cell, device.local, key) == EXCEPTION:
                report["exception"].append((name, key, value, time))
            elif name in pending:
                report["known"].append((name, key, value, time, pending[name]))
                over.add(name)
            else:
                report["failures"].append((name, key, value, time))
    report["stale"] = sorted(set(pending) - over)
    return report


def leaf_files(config):
    """The top level and every leaf cell's schematic named in the sign-off configuration."""
    try:
        cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StressError(f"{config}: {error}") from error
    tops = [ROOT / "spice" / "thrim.spice", ROOT / "benches" / "thrim_held.spice"]
    files = []
    for cell in cells:
        schematic = cell.get("schematic", [])
        files += [ROOT / name for name in ([schematic] if isinstance(schematic, str) else schematic)]
    if not files:
        raise StressError(f"{config}: no [[cell]] schematics")
    return tops + files


def simulate(deck, files, nodes, folder, timeout):
    """Run the bench with the cells and the node list beside it; the raw file it writes."""
    if shutil.which("ngspice") is None:
        raise StressError("ngspice is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("stress.raw", "ngspice.log"):
        (folder / old).unlink(missing_ok=True)
    (folder / "cells.inc").write_text("".join(f".include {path}\n" for path in files))
    (folder / "save.inc").write_text("".join(f".save v({name})\n" for name in sorted(nodes)))
    shutil.copy(deck, folder / "stress.sp")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(kit / "libs.tech/ngspice"))
    try:
        run = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise StressError(f"ngspice ran past {timeout} s") from error
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines()
              if "simulation(s) aborted" in line or "Error" in line or "error:" in line.lower()]
    if run.returncode != 0 or failed:
        raise StressError(f"ngspice failed (exit {run.returncode}): {'; '.join(failed[:3])}; "
                          f"see {folder / 'ngspice.log'}")
    return folder / "stress.raw"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=ROOT / "signoff" / "thrim.toml")
    parser.add_argument("--deck", default=ROOT / "benches" / "stress.sp")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--folder", default=ROOT / "build" / "stress")
    parser.add_argument("--raw", help="judge an existing raw file instead of simulating")
    parser.add_argument("--timeout", type=float, default=600)
    options = parser.parse_args(argv)
    try:
        files = leaf_files(options.config)
        subckts = read_netlist(files)
        bench = ["vin", "0", "vout", "vref", "en", "trim4", "trim3", "trim2", "trim1", "trim0", "clk", "rst_n"]
        devices = flatten(subckts, "thrim_held", bench, "xdut")
        if not devices:
            raise StressError("the regulator holds no sg13_hv device")
        nodes = {name for device in devices for name in (device.drain, device.gate, device.source)} - {"0"}
        raw = Path(options.raw) if options.raw else simulate(
            options.deck, files, nodes, Path(options.folder), options.timeout)
        results = worst_voltages(devices, read_raw(raw))
        report = judge(results, read_pending(options.pending))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2

    print(f"{'device':40s} {'|Vgs| max':>10s} {'|Vgd| max':>10s}")
    for device, worst in sorted(results, key=lambda item: item[0].name):
        name = device.name[len("xdut."):]
        print(f"{name:40s} {worst['gs'][0]:10.3f} {worst['gd'][0]:10.3f}")
    print()
    for name, key, value, time in report["exception"]:
        print(f"exception: {name} V{key} {value:.3f} V at {time * 1e6:.1f} us, the disabled pass device (datasheet)")
    for name, key, value, time, reason in report["known"]:
        print(f"known miss: {name} V{key} {value:.3f} V at {time * 1e6:.1f} us: {reason}")
    for name, key, value, time in report["failures"]:
        print(f"above {LIMIT} V: {name} V{key} {value:.3f} V at {time * 1e6:.1f} us")
    for name in report["stale"]:
        print(f"stale pending row: stress:{name} is not above {LIMIT} V")
    worst_gs = max(worst["gs"][0] for _, worst in results)
    worst_gd = max(worst["gd"][0] for device, worst in results
                   if (device.cell, device.local, "gd") != EXCEPTION)
    print(f"stress_devices = {len(results)}")
    print(f"stress_worst_vgs_v = {worst_gs:.4f}")
    print(f"stress_worst_vgd_v = {worst_gd:.4f}")
    print(f"stress_failures = {len(report['failures']) + len(report['stale'])}")
    return 1 if report["failures"] or report["stale"] else 0


if __name__ == "__main__":
    sys.exit(main())
