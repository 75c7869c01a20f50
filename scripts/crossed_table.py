#!/usr/bin/env python3
"""Worst figure of each row at each crossed corner, from a signoff sim run, as a Markdown table."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path


def spec_rows(config):
    """Every [[spec]] of a configuration and the files it includes, by name."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    if "include" in data:
        rows.update(spec_rows(data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst_by_corner(values, rows):
    """The worst value of each row at each corner: the largest against a max, else the smallest."""
    worst = defaultdict(dict)
    with open(values, newline="") as table:
        for record in csv.DictReader(table):
            row = rows.get(record["row"])
            if row is None:
                raise SystemExit(f"{values}: row {record['row']} is in no configuration")
            corner = record["where"].split()[0]
            value = float(record["value"])
            high_is_bad = "max" in row
            held = worst[record["row"]].get(corner)
            if held is None or (value > held if high_is_bad else value < held):
                worst[record["row"]][corner] = value
    return worst


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def missed(row, value):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: crossed_table.py CONFIG VALUES_CSV CORNERS")
    config, values, corners = sys.argv[1], sys.argv[2], sys.argv[3].split(",")
    rows = spec_rows(config)
    worst = worst_by_corner(values, rows)
    names = [name for name in rows if name in worst]
    if not names:
        raise SystemExit(f"{values}: no figures")

    print("| Corner | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    print("| limit | " + " | ".join(limit_text(rows[name]) + (" (stretch)" if rows[name].get("stretch") else "")
                                    for name in names) + " |")
    for corner in corners:
        cells = []
        for name in names:
            value = worst[name].get(corner)
            if value is None:
                cells.append("not run")
            else:
                cells.append(f"{value:.4g}" + (" (missed)" if missed(rows[name], value) else ""))
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
