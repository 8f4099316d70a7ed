#!/usr/bin/env python3
"""Writes the datasheet's table of rows from the values that signoff run left in build/signoff."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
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

    lines = ["| Row | Limit | Figure | Where | Status |", "|---|---|---|---|---|"]
    for row in rows(config):
        found = worst(row, by_row.get(row["name"], []))
        value, where = found if found else (None, "")
        shown = f"{value:.4g}" + (f" {row['unit']}" if row.get("unit") else "") if found else ""
        about = row.get("about", row["name"])
        lines.append(f"| {row['name']}: {about} | {limit_text(row)} | {shown} | {where} | {judge(row, value)} |")
    lines.append("")
    lines.append(source)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default=ROOT / "build" / "signoff" / "thrim" / "spec" / "values.csv")
    parser.add_argument("--source", required=True, help="one sentence naming the run that made the values")
    options = parser.parse_args(argv)
    try:
        text = DATASHEET.read_text()
        if BEGIN not in text or END not in text:
            raise DatasheetError(f"{DATASHEET}: the row markers are missing")
        body = table("signoff/thrim.toml", options.values, options.source)
    except (OSError, DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    DATASHEET.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")
    print(f"datasheet: wrote the rows of {DATASHEET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
