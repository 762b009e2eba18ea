#!/usr/bin/env python3
"""The README's table of results, from the values.csv that a signoff run leaves."""

import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]

# what each bench simulates: the whole macro on the drawn array's extraction, or schematic slices
NETLISTS = {
    "march": "extracted array and kit cells", "access": "extracted array and kit cells", "split": "extracted array and kit cells",
    "wake": "extracted array and kit cells", "power": "extracted array and kit cells", "clear": "extracted array and kit cells",
    "rbl": "extracted array", "fallback": "extracted array and kit cells", "retention": "schematic slice", "cold_read": "schematic slice",
    "offset": "schematic sense pair", "model": "model, schematic cell and slice, extracted macro",
    "trim_bench": "Icarus, behavioural macro", "trim_flow": "OpenROAD flow",
}


def rows(*limits):
    found = []
    for path in limits:
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


def worst(row, values):
    if row.get("statistic") == "sigma":
        # signoff writes one sigma for each corner; separate samples are reduced here
        return statistics.pstdev(values) if len(values) > 1 else values[0]
    return min(values) if "min" in row and "max" not in row else max(values)


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) if row.get("min") != row.get("max") else f"exactly {row['min']:g}"
    return text + (f" {row['unit']}" if "unit" in row else "") + (" (stretch)" if row.get("stretch") else "")


def netlist(row):
    bench = row["figure"].split(".")[0]
    return NETLISTS.get(bench, "not built")


def table(limits, values, run):
    """Limits and values are a path each, or lists of paths."""
    limits = [limits] if isinstance(limits, (str, Path)) else limits
    values = [values] if isinstance(values, (str, Path)) else values
    found = {}
    for path in values:
        for entry in csv.DictReader(Path(path).open()):
            corner = re.match(r"\w+", entry["where"])[0]
            found.setdefault((entry["row"], corner), []).append(float(entry["value"]))
    lines = ["| Row | Limit | Netlist | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for row in rows(*limits):
        cells = []
        for corner in CORNERS:
            values = found.get((row["name"], corner))
            cells.append(f"{worst(row, values):.4g}" if values else "")
        lines.append(f"| {row['name']} | {limit(row)} | {netlist(row)} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"Figures from {run}. An empty cell is a corner where the row was not run or gave no value.")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: results_table.py LIMITS[,LIMITS...] VALUES_CSV[,VALUES_CSV...] RUN")
    print(table(sys.argv[1].split(","), sys.argv[2].split(","), sys.argv[3]))
