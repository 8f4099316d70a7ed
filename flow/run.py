#!/usr/bin/env python3
"""OpenROAD flow of thrim_ctl, then its routed timing at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(os.path.abspath(__file__)).parents[1]
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "thrim_ctl"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 1200
STEP_TIMEOUT_S = 300

# One placer thread: on this block more threads only spin
THREADS = "1"

RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
REPORTS = WORK / "reports" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"


class FlowError(RuntimeError):
    """A step that failed, or a figure that could not be read."""


def note(text):
    print(f"flow: {text}", file=sys.stderr)


def tail(path, lines=30):
    if path.is_file():
        sys.stderr.write("".join(path.read_text(errors="replace").splitlines(True)[-lines:]))


def execute(command, log, timeout, env=None):
    try:
        with log.open("w") as out:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True,
                                    timeout=timeout, env=env, cwd=WORK)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} ran past {timeout} s (log {log})") from error
    except OSError as error:
        raise FlowError(f"{command[0]} could not start: {error}") from error
    if result.returncode != 0:
        tail(log)
        raise FlowError(f"{' '.join(command[:3])} ... failed (exit {result.returncode}, log {log})")
    return log.read_text(errors="replace")


# Variables by which a calling make hands its job slots down
PARENT_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def orfs(flow_home, target, log, timeout):
    # The flow's own make runs its steps one after another. Under a parallel make (make check)
    # it would inherit the job slots, and its top level then started the floorplan before the
    # synthesis had written what the floorplan reads.
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"THRIM_ROOT={ROOT}", f"NUM_CORES={THREADS}", target]
    env = {name: value for name, value in os.environ.items() if name not in PARENT_MAKE}
    return execute(command, log, timeout, env)


def liberty(flow_home, corner):
    """The corner's Liberty as the flow itself reads it."""
    name = f"{corner.upper()}_LIB_FILES"
    text = orfs(flow_home, f"print-{name}", WORK / f"print_{corner}.log", STEP_TIMEOUT_S)
    found = [line.split(":", 1)[1].split() for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(found) != 1 or len(found[0]) != 1 or not Path(found[0][0]).is_file():
        raise FlowError(f"the flow names no single Liberty file for {corner}: {found}")
    return found[0][0]


def route_violations(reports=REPORTS, logs=LOGS):
    """Violations in detailed routing's report, which must agree with the router's last count."""
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"no detailed-routing report or log in {reports}")
    text = report.read_text(errors="replace")
    entries = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and entries == 0:
        raise FlowError(f"{report} holds no violation entries that can be read")

    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log} has no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report} lists {entries} violations, the router's last count is {counts[-1]}")
    return entries


def slacks(corner, library):
    env = dict(os.environ, LIBERTY=library, RESULTS=str(RESULTS))
    text = execute(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)],
                   WORK / f"timing_{corner}.log", STEP_TIMEOUT_S, env)
    return read_slacks(text, corner)


def read_slacks(text, corner):
    figures = {}
    for name in ("setup_slack", "hold_slack"):
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing at {corner} printed {len(found)} lines of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"timing at {corner}: {name} {found[0]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"timing at {corner}: {name} {found[0]} means no constrained path")
        figures[name] = value
    return figures


def main():
    start = time.monotonic()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    try:
        if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
            raise FlowError(f"FLOW_HOME ({flow_home}) holds no ORFS with the {PLATFORM} platform")
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")

        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        orfs(flow_home, "finish", WORK / "flow.log", FLOW_TIMEOUT_S)
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"):
            if not (RESULTS / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        note(f"flow finished in {time.monotonic() - start:.0f} s")

        violations = route_violations()
        timing = {corner: slacks(corner, liberty(flow_home, corner)) for corner in CORNERS}
    except FlowError as error:
        note(str(error))
        return 1

    for corner, figures in timing.items():
        note(f"{corner}: setup slack {figures['setup_slack']:.3f} ns, hold slack {figures['hold_slack']:.3f} ns")
    note(f"done in {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {min(figures['setup_slack'] for figures in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slack'] for figures in timing.values()):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
