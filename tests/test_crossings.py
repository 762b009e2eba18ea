"""Tests of the crossing decks and tables."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from deckcopy import write_spiceinit

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import decks  # noqa: E402
import table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CORNERS = ["ss_hot", "ff_cap_high"]


def run_delay(folder, deck):
    print(f"running {deck.name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^delay = (\S+)$", result.stdout, re.M)
    assert match, result.stdout
    return float(match[1])


def test_numbers():
    assert decks.value_of("6f") == pytest.approx(6e-15)
    assert decks.value_of("45e-15") == pytest.approx(45e-15)
    assert decks.value_of("1.5p") == pytest.approx(1.5e-12)
    assert decks.value_of("2MEG") == pytest.approx(2e6)
    assert decks.value_of("10k") == pytest.approx(1e4)
    with pytest.raises(decks.DeckError):
        decks.value_of("{load}")


def test_flat_names(tmp_path):
    loads = decks.crossing_deck(CASES / "bench.sp", tmp_path / "deep" / "bench.sp")
    assert dict(loads) == pytest.approx({"c.xline.xload.cwire": 6e-15, "c.xline.cpin": 4e-15, "croute": 10e-15})
    text = (tmp_path / "deep" / "bench.sp").read_text()
    assert "alter c.xline.xload.cwire = 6e-15 * wire_scale" in text
    included = re.search(r"^\.include (\S+)$", text, re.M)[1]
    assert (tmp_path / "deep" / included).resolve() == (CASES / "block.spice").resolve()


def test_wire_delay_scales(tmp_path):
    # 10 kohm into 20 fF: 139 ps as drawn, and 1.2 times that with the wire factor of the case
    write_spiceinit(tmp_path)
    for name in ("bench.sp", "block.spice"):
        (tmp_path / name).write_text((CASES / name).read_text())
    decks.crossing_deck(tmp_path / "bench.sp", tmp_path / "scaled.sp")
    nominal = run_delay(tmp_path, tmp_path / "bench.sp")
    scaled = run_delay(tmp_path, tmp_path / "scaled.sp")
    assert nominal == pytest.approx(0.693 * 10e3 * 20e-15, rel=0.05)
    assert scaled / nominal == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("case", ["expression.sp", "no_tran.sp", "missing_include.sp", "absent.sp"])
def test_bad_decks_fail(tmp_path, case):
    with pytest.raises(decks.DeckError):
        decks.crossing_deck(CASES / case, tmp_path / case)


def write_run(folder, rows, logs=()):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},,schematic' for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for bench, run, text in logs:
        (folder / "spec" / bench / run).mkdir(parents=True)
        (folder / "spec" / bench / run / "run.log").write_text(text)


def test_table_takes_the_worst_sample(tmp_path):
    write_run(tmp_path, [
        ("crossing_retention_bits", "ss_hot, sample 1", 32), ("crossing_retention_bits", "ss_hot, sample 2", 30),
        ("crossing_retention_bits", "ff_cap_high, sample 1", 32), ("crossing_retention_bits", "ff_cap_high, sample 2", 32),
    ], [("crossing_retention", "ff_cap_high_sample_1", "worst_split_mv = 41.5\nbits_read = 32\n"),
        ("crossing_retention", "ff_cap_high_sample_2", "worst_split_mv = 38\nbits_read = 32\n")])
    text, missing = table.tables("crossings/fendram_crossings.toml", CORNERS, [tmp_path])
    assert sorted({name.split(" at ")[0] for name in missing}) == ["crossing_retention_10us", "crossing_retention_40us"]
    assert "| crossing_retention | crossing_retention_bits | at least 32 | 30 (missed) | 32 |" in text
    assert "| crossing_retention | worst_split_mv |  | 38 to 41.5 |" in text
    assert "| crossing_retention | bits_read |" not in text


def test_table_lists_a_missing_corner(tmp_path):
    write_run(tmp_path, [("crossing_clear", "ss_hot", 120.5)])
    text, missing = table.tables("crossings/fendram_crossings.toml", CORNERS, [tmp_path])
    assert "| crossing_clear | crossing_clear | at most 100 mV | 120.5 (missed) | no value |" in text
    assert missing == ["crossing_clear at ff_cap_high"]


def test_table_lists_a_row_without_values(tmp_path):
    write_run(tmp_path, [("crossing_clear", "ss_hot", 20.5), ("crossing_clear", "ff_cap_high", 30)],
              [("crossing_wake", "ss_hot", "t_wake_ns = 24.4\n")])
    text, missing = table.tables("crossings/fendram_crossings.toml", CORNERS, [tmp_path])
    assert "| crossing_wake | crossing_t_wake | at most 40 ns | no value | no value |" in text
    assert missing == ["crossing_t_wake at ss_hot", "crossing_t_wake at ff_cap_high"]


def test_table_needs_its_values(tmp_path):
    with pytest.raises(table.TableError):
        table.tables("crossings/fendram_crossings.toml", CORNERS, [tmp_path])
    write_run(tmp_path, [("crossing_clear", "tt", 20)])
    with pytest.raises(table.TableError):
        table.tables("crossings/fendram_crossings.toml", CORNERS, [tmp_path])


def test_a_load_that_follows_the_factor_is_left_alone(tmp_path):
    loads = decks.crossing_deck(CASES / "follows_factor.sp", tmp_path / "follows_factor.sp")
    assert dict(loads) == pytest.approx({"croute": 10e-15})
    assert "alter cwire" not in (tmp_path / "follows_factor.sp").read_text()
