#!/usr/bin/env python3
"""Datasheet plots from the results of a signoff run."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

READ_FOLDER = "spec/access/ss_temp_-40"
MODEL_FOLDERS = {"tt": "spec/model/tt_temp_85", "ff": "spec/model/ff_temp_85"}
# the plotted read comes after the writes that set up the access bench's words
READ_AFTER = 100e-9


class PlotError(Exception):
    pass


def find_folder(run, name):
    """The run's folder of a bench, whose temperature signoff may print with a decimal."""
    for candidate in (run / name, run / f"{name}.0"):
        if candidate.is_dir():
            return candidate
    raise PlotError(f"{run / name} is missing")


def read_plot(run, label, output):
    table = measure.load(find_folder(run, READ_FOLDER) / "access.txt")
    times = table["time"]
    vdd = float(np.median(measure.column(table, "vdd")))
    # the first read whose Q0 rises
    edges = [edge for edge in measure.crossings(table, "clk", vdd / 2, True, READ_AFTER, times[-1])
             if measure.crossings(table, "q0", vdd / 2, True, edge, edge + 10e-9)]
    if not edges:
        raise PlotError("no read raises Q0")
    start = edges[0] - 2e-9
    window = (times >= start) & (times <= start + 12e-9)

    # the read word line that falls in this cycle
    falling = None
    for half in "tb":
        for row in range(8):
            name = f"xdut.{half}_rwl{row}"
            if measure.crossings(table, name, vdd / 2, False, edges[0], edges[0] + 10e-9):
                falling = name
    if falling is None:
        raise PlotError("no read word line falls in the plotted cycle")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    shown = (("clk", "CLK"), (falling, falling.split(".")[1].upper()), ("xdut.t_rbl0", "T_RBL0"),
             ("xdut.b_rbl0", "B_RBL0"), ("xdut.sae", "SAE"), ("q0", "Q0"))
    for name, title in shown:
        axes.plot((times[window] - edges[0]) * 1e9, measure.column(table, name)[window], label=title)
    axes.set_xlabel("time from CLK rising (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read at ss, 1.62 V, -40 C, extracted array ({label})", fontsize=9)
    axes.legend(fontsize=7, ncol=3, loc="center right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def retention_plot(run, label, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for (corner, folder), color in zip(MODEL_FOLDERS.items(), ("tab:blue", "tab:red")):
        path = find_folder(run, folder) / "model.json"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        found = json.loads(path.read_text())
        temps = sorted(float(temp) for temp in found["curve"])
        for key, style, name in (("quiet_s", "-", "quiet"), ("traffic_s", "--", "write traffic"),
                                 ("interval_s", ":", "1e-6 error probability, traffic")):
            values = [found["curve"][f"{temp:g}"][key] * 1e3 for temp in temps]
            axes.semilogy(temps, values, style, color=color, marker="o", label=f"{corner}, {name} (model)")
        axes.semilogy([85], [found["transistor_s"] * 1e3], "*", color=color, markeredgecolor="k", markersize=12)
    axes.plot([], [], "*", color="white", markeredgecolor="k", markersize=12, label="transistors, quiet (slice)")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("retention (ms)")
    axes.set_title(f"Retention against temperature ({label})", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff's output folder, such as build/signoff/fendram")
    parser.add_argument("label", help="the run that made the results, as the plots name it")
    arguments = parser.parse_args()
    try:
        read_plot(arguments.run, arguments.label, ROOT / "doc" / "read_ss_cold.png")
        retention_plot(arguments.run, arguments.label, ROOT / "doc" / "retention_temperature.png")
    except (PlotError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
