"""Datasheet plots: the read they pick, and missing results."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

NAMES = ["time", "vdd", "clk", "q0", "xdut.sae", "xdut.t_rbl0", "xdut.b_rbl0"] + [
    f"xdut.{half}_rwl{row}" for half in "tb" for row in range(8)]


def edge(times, at, rising=True):
    level = np.clip((times - at) / 0.1e-9, 0, 1)
    return level if rising else 1 - level


def write_access(folder, read_row):
    """Two clock edges at 120 and 140 ns; Q0 rises only after the second, whose read falls row read_row."""
    times = np.linspace(0, 160e-9, 3201)
    columns = {"time": times, "vdd": np.full_like(times, 1.62),
               "clk": 1.62 * (edge(times, 120e-9) - edge(times, 130e-9) + edge(times, 140e-9)),
               "q0": 1.62 * edge(times, 145e-9), "xdut.sae": 1.62 * (edge(times, 144e-9) - edge(times, 150e-9)),
               "xdut.t_rbl0": 1.62 - 0.5 * edge(times, 143e-9), "xdut.b_rbl0": np.full_like(times, 1.62)}
    for half in "tb":
        for row in range(8):
            fall = 1.62 * (1 - edge(times, 142e-9) + edge(times, 146e-9))
            columns[f"xdut.{half}_rwl{row}"] = fall if (half, row) == ("t", read_row) else np.full_like(times, 1.62)
    folder.mkdir(parents=True)
    lines = [" ".join(NAMES)] + [" ".join(f"{columns[name][index]:.6e}" for name in NAMES) for index in range(len(times))]
    (folder / "access.txt").write_text("\n".join(lines) + "\n")


def write_model(folder, transistor):
    folder.mkdir(parents=True)
    curve = {str(temp): {"quiet_s": 1e-2 * 2 ** ((85 - temp) / 10), "traffic_s": 5e-3, "interval_s": 2e-3}
             for temp in (45, 65, 85)}
    (folder / "model.json").write_text(json.dumps({"curve": curve, "transistor_s": transistor}))


def test_the_read_plot_takes_the_read_that_raises_q0(tmp_path, monkeypatch):
    write_access(tmp_path / "run" / plots.READ_FOLDER, read_row=5)
    picked = {}
    original = plots.plt.Axes.plot

    def record(axes, *args, **kwargs):
        picked.setdefault("labels", []).append(kwargs.get("label"))
        picked.setdefault("starts", []).append(args[0][0])
        return original(axes, *args, **kwargs)

    monkeypatch.setattr(plots.plt.Axes, "plot", record)
    plots.read_plot(tmp_path / "run", "case", tmp_path / "read.png")
    assert "T_RWL5" in picked["labels"]
    # the window opens 2 ns before the second edge, not the first
    assert picked["starts"][0] == pytest.approx(-2.0, abs=0.1)
    assert (tmp_path / "read.png").stat().st_size > 0


def test_the_retention_plot_needs_both_corners(tmp_path):
    write_model(tmp_path / "run" / plots.MODEL_FOLDERS["tt"], 11e-3)
    with pytest.raises(plots.PlotError):
        plots.retention_plot(tmp_path / "run", "case", tmp_path / "retention.png")
    write_model(tmp_path / "run" / (plots.MODEL_FOLDERS["ff"] + ".0"), 15e-3)
    plots.retention_plot(tmp_path / "run", "case", tmp_path / "retention.png")
    assert (tmp_path / "retention.png").stat().st_size > 0


def test_a_missing_read_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_plot(tmp_path / "run", "case", tmp_path / "read.png")
