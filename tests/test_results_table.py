"""Tests of the README's results table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def cell(text, row, corner):
    header = text.split("\n")[0].split("|")
    line = next(line for line in text.split("\n") if line.startswith(f"| {row} |")).split("|")
    return line[header.index(f" {corner} ")].strip()


@pytest.mark.parametrize("order", [(3.0, 5.0), (5.0, 3.0)])
def test_a_max_row_shows_the_largest_value_at_a_corner(tmp_path, order):
    path = write(tmp_path, [f"delay,ss temp={t},{v},ns,schematic" for t, v in zip((-40, 85), order)])
    assert cell(results_table.table(CASES / "results_limits.toml", path, "run"), "delay", "ss") == "5"


@pytest.mark.parametrize("order", [(30.0, 90.0), (90.0, 30.0)])
def test_a_min_row_shows_the_smallest_value(tmp_path, order):
    path = write(tmp_path, [f"split,tt,{v},mV,schematic" for v in order])
    assert cell(results_table.table(CASES / "results_limits.toml", path, "run"), "split", "tt") == "30"


def test_a_sigma_row_shows_the_spread_of_its_samples(tmp_path):
    path = write(tmp_path, [f"offset,ff sample {n},{v},mV,schematic" for n, v in enumerate((-2.0, 2.0, -2.0, 2.0), 1)])
    assert cell(results_table.table(CASES / "results_limits.toml", path, "run"), "offset", "ff") == "2"


def test_a_sigma_given_once_is_shown_as_it_is(tmp_path):
    path = write(tmp_path, ['offset,"ff, sigma of 30 samples",6.5,mV,schematic'])
    assert cell(results_table.table(CASES / "results_limits.toml", path, "run"), "offset", "ff") == "6.5"


def test_a_corner_without_values_stays_empty(tmp_path):
    path = write(tmp_path, ["delay,tt,4.0,ns,schematic"])
    text = results_table.table(CASES / "results_limits.toml", path, "run")
    assert cell(text, "delay", "tt") == "4" and cell(text, "delay", "ff") == ""


def test_garbled_values_fail(tmp_path):
    path = write(tmp_path, ["delay,tt,fast,ns,schematic"])
    with pytest.raises(ValueError):
        results_table.table(CASES / "results_limits.toml", path, "run")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.table(CASES / "results_limits.toml", tmp_path / "none.csv", "run")


def test_rows_and_values_come_from_several_files(tmp_path):
    first = write(tmp_path, ["delay,tt,4.0,ns,schematic"])
    second = tmp_path / "more.csv"
    second.write_text("row,where,value,unit,netlist\nsplit,ff,55.0,mV,layout\n")
    text = results_table.table([CASES / "results_limits.toml"], [first, second], "run")
    assert cell(text, "delay", "tt") == "4" and cell(text, "split", "ff") == "55"


def test_each_row_names_the_netlist_of_its_bench():
    assert results_table.netlist({"figure": "split.split_mv"}) == "extracted array and kit cells"
    assert results_table.netlist({"figure": "retention.errors"}) == "schematic slice"
    assert results_table.netlist({"figure": "model.p_standby_uw"}) == "model, schematic cell and slice, extracted macro"
    assert results_table.netlist({"figure": "nobench.figure"}) == "not built"
