#!/usr/bin/env python3
"""Writes the table of specification rows into the datasheet and the README from the values that
signoff run left in build/signoff."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
BEGIN = "<!-- rows: written by tools/datasheet.py -->"
END = "<!-- end of rows -->"


class DatasheetError(Exception):
    pass


def rows(config):
    """Every spec row of a configuration, its own and its included limits', in file order."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    if "include" in data:
        found += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return found + data.get("spec", [])


def worst(row, values):
    """The value that decides the row, and where it was found."""
    if not values:
        return None
    pick = min if "min" in row else max
    return pick(values, key=lambda item: item[0])


# What each bench's figure is taken from; every ngspice bench simulates the drawn core extracted
BASIS = {
    "model": "model against transistors",
    "logic": "RTL in Icarus",
    "flow": "routed logic (OpenROAD)",
    "ladder": "schematic",
    "views": "schematic against RTL",
}
EXTRACTED = "extracted core, schematic elsewhere"

# How a sign-off coordinate reads: name, scale, unit
AT = {
    "iload": ("load", 1e3, "mA"),
    "vref": ("VREF", 1.0, "V"),
    "vdd": ("VIN", 1.0, "V"),
    "temp": ("", 1.0, "C"),
}


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def basis(row):
    return BASIS.get(bench_of(row), EXTRACTED)


def where_text(row, where):
    """A sign-off coordinate such as 'slow_cold iload=0.0001 sample 7' as a reader reads it:
    'trim bench, slow_cold, load 0.1 mA, mismatch sample 7'."""
    words = where.split()
    if not words:
        return ""
    parts = [f"{bench_of(row)} bench", words[0]]
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            parts.append(f"mismatch sample {rest.pop(0)}")
            continue
        name, equals, value = word.partition("=")
        if not equals or name not in AT:
            raise DatasheetError(f"unreadable coordinate {word!r} in {where!r}")
        label, scale, unit = AT[name]
        try:
            number = float(value) * scale
        except ValueError as error:
            raise DatasheetError(f"unreadable coordinate {word!r} in {where!r}") from error
        parts.append(" ".join(part for part in (label, f"{number:g} {unit}") if part))
    return ", ".join(parts)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def judge(row, value):
    if value is None:
        return "not measured"
    ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    word = "met" if ok else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def table(config, values_path, source):
    by_row = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{values_path}: not a signoff values file")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{values_path}: {record}") from error
            by_row.setdefault(record["row"], []).append((value, record["where"]))

    lines = ["| Row | Limit | Figure | Where | From | Status |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        found = worst(row, by_row.get(row["name"], []))
        value, where = found if found else (None, "")
        shown = f"{value:.4g}" + (f" {row['unit']}" if row.get("unit") else "") if found else ""
        about = row.get("about", row["name"])
        lines.append(f"| {row['name']}: {about} | {limit_text(row)} | {shown} | {where_text(row, where)} "
                     f"| {basis(row)} | {judge(row, value)} |")
    lines.append("")
    lines.append(source)
    return "\n".join(lines)


def replace_rows(path, body):
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise DatasheetError(f"{path}: the row markers are missing")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return f"{head}{BEGIN}\n{body}\n{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default=ROOT / "build" / "signoff" / "thrim" / "spec" / "values.csv")
    parser.add_argument("--source", required=True, help="one sentence naming the run that made the values")
    options = parser.parse_args(argv)
    try:
        body = table("signoff/thrim.toml", options.values, options.source)
        written = {path: replace_rows(path, body) for path in (DATASHEET, README)}
    except (OSError, DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        path.write_text(text)
        print(f"datasheet: wrote the rows of {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
