#!/usr/bin/env python3
"""Table of the time that each run of a signoff run took, from the file times in its folders."""

import argparse
import sys
import tomllib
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


def corners(limits):
    names = [corner["name"] for corner in tomllib.loads(limits.read_text()).get("corner", [])]
    if not names:
        raise TimeError(f"{limits} names no corners")
    return names


def corner_of(case, names):
    """The corner a run folder belongs to: the longest corner name that starts its name."""
    head = case.split("/")[-1]
    found = [name for name in names if head == name or head.startswith(name + "_")]
    return max(found, key=len) if found else "other"


def table(entries, names):
    by_bench = {}
    for group, bench, case, seconds in entries:
        by_bench.setdefault((group, bench), []).append((case, seconds))
    columns = names + ["other"]
    lines = ["| Group | Bench | Runs | " + " | ".join(f"{name} s" for name in columns) + " | Slowest run | s |",
             "|---" * (len(columns) + 5) + "|"]
    for (group, bench), cases in sorted(by_bench.items(), key=lambda item: -max(s for _, s in item[1])):
        slowest = max(cases, key=lambda item: item[1])
        sums = {name: 0.0 for name in columns}
        for case, seconds in cases:
            sums[corner_of(case, names)] += seconds
        cells = " | ".join(f"{sums[name]:.0f}" if sums[name] else "" for name in columns)
        lines.append(f"| {group} | {bench} | {len(cases)} | {cells} | {slowest[0]} | {slowest[1]:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "thrim")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "thrim.limits.toml")
    options = parser.parse_args(argv)
    try:
        if not options.folder.is_dir():
            raise TimeError(f"{options.folder} is not a folder")
        entries = runs(options.folder)
        text = table(entries, corners(options.limits))
    except (TimeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    print(text)
    total = sum(entry[3] for entry in entries)
    print(f"\n{len(entries)} runs, {total / 60:.1f} CPU minutes in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
