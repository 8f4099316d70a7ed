#!/usr/bin/env python3
"""Table of the time that each run of a signoff run took, from the file times in its folders."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TimeError(Exception):
    pass


def runs(folder):
    """(group, bench, case, seconds) for every run folder below a signoff run's folder. A run
    starts when signoff writes its command line (*.cmd) and ends with its last written file."""
    found = []
    for command in sorted(folder.rglob("*.cmd")):
        run = command.parent
        files = [path for path in run.iterdir() if path.is_file()]
        start = min(path.stat().st_mtime for path in run.glob("*.cmd"))
        end = max(path.stat().st_mtime for path in files)
        parts = run.relative_to(folder).parts
        if len(parts) < 3:
            continue
        group, bench, case = parts[0], parts[1], "/".join(parts[2:])
        found.append((group, bench, case, end - start))
    # One entry a folder, however many command lines it holds
    unique = {}
    for group, bench, case, seconds in found:
        unique[(group, bench, case)] = max(seconds, unique.get((group, bench, case), 0.0))
    if not unique:
        raise TimeError(f"{folder}: no run folders with a command line")
    return [(*key, seconds) for key, seconds in unique.items()]


def table(entries):
    by_bench = {}
    for group, bench, case, seconds in entries:
        by_bench.setdefault((group, bench), []).append((case, seconds))
    lines = ["| Group | Bench | Runs | Total CPU s | Slowest run | s |", "|---|---|---|---|---|---|"]
    for (group, bench), cases in sorted(by_bench.items(), key=lambda item: -max(s for _, s in item[1])):
        slowest = max(cases, key=lambda item: item[1])
        total = sum(seconds for _, seconds in cases)
        lines.append(f"| {group} | {bench} | {len(cases)} | {total:.0f} | {slowest[0]} | {slowest[1]:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "thrim")
    options = parser.parse_args(argv)
    try:
        if not options.folder.is_dir():
            raise TimeError(f"{options.folder} is not a folder")
        entries = runs(options.folder)
    except TimeError as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    print(table(entries))
    total = sum(entry[3] for entry in entries)
    print(f"\n{len(entries)} runs, {total / 60:.1f} CPU minutes in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
