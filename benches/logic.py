#!/usr/bin/env python3
"""Logic bench: the thrim_ctl testbench and its reset test in Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parents[1]
RTL = ROOT / "rtl" / "thrim_ctl.sv"
BENCHES = ROOT / "benches"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TIMEOUT_S = 300

# Figure, testbench sources and top module of each run
RUNS = (
    ("failures", [BENCHES / "thrim_ctl_model.sv", BENCHES / "thrim_ctl_tb.sv"], "thrim_ctl_tb"),
    ("unknown_outputs", [BENCHES / "thrim_ctl_reset_tb.sv"], "thrim_ctl_reset_tb"),
)


class LogicError(RuntimeError):
    """A run that could not give its figure."""


def note(text):
    print(f"logic: {text}", file=sys.stderr)


def figure(name, text):
    """The count on the one line 'name = N'; any other line that starts with the name is an error."""
    found = []
    for line in text.splitlines():
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{name} = (\d+)\s*", line)
        if not match:
            raise LogicError(f"unreadable line {line!r}")
        found.append(int(match.group(1)))
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of '{name} = N', not one")
    return found[0]


def execute(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    except OSError as error:
        raise LogicError(f"{command[0]} could not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    return result


def run(work, name, sources, top):
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source} is missing")
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)

    built = execute(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
                    + [str(source) for source in sources], work / f"{top}.compile.log", work)
    if built.returncode != 0 or not image.is_file():
        sys.stderr.write(built.stdout + built.stderr)
        raise LogicError(f"{top} did not compile (exit {built.returncode})")

    ran = execute(["vvp", "-n", str(image)], work / f"{top}.log", work)
    for line in ran.stdout.splitlines():
        if not line.startswith(name):
            note(line)
    if ran.returncode != 0:
        sys.stderr.write(ran.stderr)
        raise LogicError(f"{top} stopped (exit {ran.returncode})")
    return figure(name, ran.stdout)


def design_sources(netlist):
    """The RTL, or a gate-level netlist, with the kit's cell models (the RTL instantiates the
    output multiplexers)."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    design = RTL if netlist is None else netlist.resolve()
    return [design] + [models / name for name in CELL_MODELS]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path,
                        help="gate-level netlist of thrim_ctl to run in place of the RTL")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic"
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on the path")
        design = design_sources(args.netlist)
        results = [(name, run(work, name, design + sources, top)) for name, sources, top in RUNS]
    except LogicError as error:
        note(str(error))
        return 1

    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
