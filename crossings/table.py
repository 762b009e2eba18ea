#!/usr/bin/env python3
"""Tables of the corner crossings"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from results_table import limit, worst  # noqa: E402
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    path = ROOT / config
    if not path.is_file():
        raise TableError(f"{config} is missing")
    data = tomllib.loads(path.read_text())
    rows = []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(included)
    return rows + data.get("spec", [])


def verdict(row, value):
    met = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
    return ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")


def corner_of(where, corners):
    found = [corner for corner in corners if re.match(rf"{re.escape(corner)}(\b|_sample)", where)]
    if not found:
        raise TableError(f"{where!r} names none of the corners {', '.join(corners)}")
    return max(found, key=len)


def row_values(folder, corners):
    """Values of each row at each corner, from a run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    for entry in csv.DictReader(path.open()):
        try:
            value = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: no number in {entry}") from None
        found.setdefault((entry["row"], corner_of(entry["where"], corners)), []).append(value)
    return found


def printed_figures(folder, corners):
    """Every "name = number" line of each run's logs, by bench and corner."""
    found = {}
    logs = [*Path(folder).glob("spec/*/*/run.log"), *Path(folder).glob("spec/*/*/post.log")]
    for log in sorted(logs):
        bench, corner = log.parent.parent.name, corner_of(log.parent.name, corners)
        for line in log.read_text(errors="replace").split("\n"):
            match = FIGURE.match(line)
            if match:
                found.setdefault((bench, corner, match[1]), []).append(float(match[2]))
    return found


def cell(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def tables(config, corners, folders):
    rows = {row["name"]: row for row in rows_of(config)}
    values, printed, benches = {}, {}, set()
    for folder in folders:
        values.update(row_values(folder, corners))
        printed.update(printed_figures(folder, corners))
        benches |= {path.name for path in Path(folder).glob("spec/*") if path.is_dir()}
    if not values:
        raise TableError("no row has a value")

    # judged rows, one line each
    header = "| " + " | ".join(corners) + " |"
    lines = ["| Bench | Row | Limit " + header, "|---|---|---|" + "---|" * len(corners)]
    missing, judged = [], set()
    # a row whose bench ran but that signoff left without a value is listed too
    ran = {name for name, _ in values} | {name for name, row in rows.items() if row["figure"].split(".")[0] in benches}
    for name in sorted(ran, key=list(rows).index):
        row = rows[name]
        bench, figure_name = row["figure"].split(".")
        if "statistic" not in row:
            judged.add((bench, figure_name))
        cells = []
        for corner in corners:
            found = values.get((name, corner))
            if not found:
                missing.append(f"{name} at {corner}")
                cells.append("no value")
                continue
            figure = worst(row, found)
            result = verdict(row, figure)
            cells.append(f"{figure:.4g}" + ("" if result.startswith("met") else f" ({result})"))
        lines.append(f"| {bench} | {name} | {limit(row)} | " + " | ".join(cells) + " |")

    # other printed figures, least to greatest over the samples
    lines += ["", "| Bench | Printed figure " + header, "|---|---|" + "---|" * len(corners)]
    for bench, figure_name in sorted({(bench, figure) for bench, _, figure in printed}):
        if (bench, figure_name) in judged:
            continue
        cells = [cell(printed[(bench, corner, figure_name)]) if (bench, corner, figure_name) in printed else ""
                 for corner in corners]
        lines.append(f"| {bench} | {figure_name} | " + " | ".join(cells) + " |")
    return "\n".join(lines), missing


def main(config, corners, *folders):
    print(f"tables of {', '.join(folders)}", flush=True)
    text, missing = tables(config, corners.split(","), folders)
    print(text)
    if missing:
        sys.exit("table.py: no value for " + ", ".join(missing))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: table.py CONFIG CORNERS OUT_FOLDER ...")
    try:
        main(*sys.argv[1:])
    except TableError as error:
        sys.exit(f"table.py: {error}")
