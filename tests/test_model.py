"""Retention model: known answers, worst-case picks and broken inputs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import cell_runs  # noqa: E402
import fendram_model as model  # noqa: E402
import slice_run  # noqa: E402
import spice  # noqa: E402

CAPACITANCE = 15e-15


def make_curves(leak_one=-0.3e-12, leak_zero=0.0, trip_one=0.65, trip_zero=0.65, slope=2500.0):
    """A cell whose leakage is constant and whose split is linear in SN."""
    sn = np.linspace(-0.4, 1.8, 221)
    levels = np.linspace(0.3, 0.9, 7)
    # above mid-rail a stored 1 leaks at leak_one, below it a stored 0 at leak_zero
    quiet = np.where(sn > 0.4, leak_one, leak_zero)
    return cell_runs.CellCurves(
        temp=85, vdd=1.8, sn=sn, leak_quiet=quiet, leak_traffic=quiet * 10, read=np.exp(sn * 10) * 1e-9,
        capacitance=CAPACITANCE, written_one=0.86, written_zero=-0.14, boost_one=0.19, boost_zero=0.23,
        split_levels=levels, split_one_side=slope * (levels - trip_one),
        split_zero_side=slope * (levels - trip_zero))


def test_constant_leak_droops_linearly():
    curves = make_curves()
    times, levels = model.droop(curves, 0.86, 0.0, 5e-3)
    expected = 0.86 - 0.3e-12 * times / CAPACITANCE
    assert np.allclose(levels[:, 0], expected, atol=1e-6)


def test_duty_weights_the_traffic_leakage():
    curves = make_curves()
    # a tenth of the time at ten times the leakage: 1.9 times the droop
    _, quiet = model.droop(curves, 0.86, 0.0, 1e-3)
    _, busy = model.droop(curves, 0.86, 0.1, 1e-3)
    drop_quiet = 0.86 - quiet[-1, 0]
    drop_busy = 0.86 - busy[-1, 0]
    assert drop_busy == pytest.approx(drop_quiet * 1.9, rel=1e-3)


def test_retention_of_a_linear_droop():
    curves = make_curves(trip_one=0.65)
    expected = (0.86 - 0.65) * CAPACITANCE / 0.3e-12
    assert model.retention(curves, 1, 0.0, 1.0) == pytest.approx(expected, rel=2e-3)
    assert model.trip_level(curves, 1) == pytest.approx(0.65, abs=1e-6)


def test_a_zero_that_never_rises_never_fails():
    curves = make_curves()
    assert model.retention(curves, 0, 0.0, 1.0) == math.inf


def test_the_shorter_bit_sets_the_retention_in_either_order():
    # a 0 that rises fails first
    rising = make_curves(leak_zero=+3e-12, trip_zero=0.3 + 0.05)
    time, bit = model.cell_retention(rising, 0.0, 1.0)
    assert bit == 0 and time < model.retention(rising, 1, 0.0, 1.0)
    # and a 1 that droops fast fails first
    drooping = make_curves(leak_one=-3e-12, leak_zero=+0.1e-12, trip_zero=0.35)
    time, bit = model.cell_retention(drooping, 0.0, 1.0)
    assert bit == 1 and time < model.retention(drooping, 0, 0.0, 1.0)


def test_error_probability_is_half_at_the_nominal_retention():
    curves = make_curves()
    nominal = model.retention(curves, 1, 0.0, 1.0)
    spread = model.Mismatch(read_vt=0.01, latch=0.007, leak_log=0.0)
    before, at, after = model.error_probability(curves, 1, 0.0, spread, [nominal * 0.5, nominal, nominal * 1.5])
    assert at == pytest.approx(0.5, abs=0.01)
    assert before < 1e-6 and after > 1 - 1e-6


def test_error_probability_follows_the_split_sigma():
    curves = make_curves(slope=2500.0)
    spread = model.Mismatch(read_vt=0.0, latch=0.010, leak_log=0.0)
    # one sigma of margin: 10 mV of split is 4 mV of SN at 2500 mV per volt
    interval = (0.86 - 0.654) * CAPACITANCE / 0.3e-12
    probability = model.error_probability(curves, 1, 0.0, spread, [interval])[0]
    assert probability == pytest.approx(0.1587, abs=0.005)
    assert spread.split_sigma(2500.0) == pytest.approx(10.0)
    assert model.Mismatch(read_vt=0.004, latch=0.0, leak_log=0.0).split_sigma(2500.0) == pytest.approx(10.0)


def test_standby_power():
    # 1.35 uW asleep, and 16 rows at 19.76 pJ every 800 us add 0.3952 uW
    assert model.standby_power(1.35e-6, 19.76e-12, 800e-6) == pytest.approx(1.7452e-6, rel=1e-4)
    # 5 pJ once a microsecond is 5 uW
    assert model.standby_power(0.0, 5e-12, 1e-6, rows=1) == pytest.approx(5e-6)
    for interval in (0.0, -800e-6, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            model.standby_power(1.35e-6, 19.76e-12, interval)


def test_trimmed_interval_halves_the_longest_passing_code():
    step = 64e-6
    assert bench.trimmed_interval(5.8e-3, step, 7) == pytest.approx(45 * step)
    # a part that passes the top code stores half of it, as one that passes 126 does
    assert bench.trimmed_interval(20e-3, step, 7) == pytest.approx(63 * step)
    assert bench.trimmed_interval(126.5 * step, step, 7) == pytest.approx(63 * step)
    with pytest.raises(spice.RunError):
        bench.trimmed_interval(1.9 * step, step, 7)


def test_trim_range_counts_steps_on_both_sides():
    below, above = bench.trim_range(2.0e-3, 64e-6, 7)
    assert below == pytest.approx(31.25)
    assert above == pytest.approx(95.75)
    # a part beyond the top code is outside the range
    assert bench.trim_range(10e-3, 64e-6, 7)[1] < 0
    for retention in (0.0, -1e-3, float("nan"), float("inf")):
        with pytest.raises(spice.RunError):
            bench.trim_range(retention, 64e-6, 7)


def read(wait, half, expected, splits, row=0):
    return {"wait": wait, "half": half, "expected": expected, "split_mv": splits, "row": row}


def test_transistor_retention_interpolates_the_split():
    results = [read(1.0, "B", [1, 0], [100.0, 500.0]), read(2.0, "B", [1, 0], [-100.0, 500.0])]
    assert bench.transistor_retention(results) == (pytest.approx(1.5), 1)


def test_transistor_retention_stays_within_one_column():
    # The 1s alternate between column 0 of the bottom half and column 1 of the top half. Within
    # each column the split crosses 0 at 2.0 and 2.5, and across the two columns at 2.25.
    results = [read(1.0, "B", [1, 0], [30.0, 300.0]), read(2.0, "T", [0, 1], [300.0, 10.0]),
               read(3.0, "B", [1, 0], [-30.0, 300.0]), read(4.0, "T", [0, 1], [300.0, -30.0])]
    assert bench.transistor_retention(results) == (pytest.approx(2.0), 1)
    # and the top half's column when it crosses first
    results = [read(1.0, "B", [1, 0], [30.0, 300.0]), read(2.0, "T", [0, 1], [300.0, 10.0]),
               read(3.0, "B", [1, 0], [10.0, 300.0]), read(4.0, "T", [0, 1], [300.0, -30.0]),
               read(5.0, "B", [1, 0], [-10.0, 300.0])]
    assert bench.transistor_retention(results) == (pytest.approx(2.5), 1)


def test_transistor_retention_takes_the_earlier_bit_in_either_order():
    one_first = [read(1.0, "B", [1, 0], [50.0, 300.0]), read(2.0, "B", [1, 0], [-150.0, 100.0]),
                 read(3.0, "B", [1, 0], [-300.0, -100.0])]
    assert bench.transistor_retention(one_first) == (pytest.approx(1.25), 1)
    zero_first = [read(1.0, "T", [0, 1], [50.0, 300.0]), read(2.0, "T", [0, 1], [-150.0, 100.0]),
                  read(3.0, "T", [0, 1], [-300.0, -100.0])]
    assert bench.transistor_retention(zero_first) == (pytest.approx(1.25), 0)


def test_transistor_retention_of_a_first_read_that_fails():
    results = [read(1.0, "B", [1, 0], [-5.0, 300.0]), read(2.0, "B", [1, 0], [-50.0, 300.0])]
    assert bench.transistor_retention(results) == (0.0, 1)


def test_transistor_retention_ignores_the_fresh_reads():
    results = [read(0.0, "B", [1, 0], [-10.0, 500.0], row=7), read(1.0, "B", [1, 0], [100.0, 500.0])]
    assert bench.transistor_retention(results) is None


def test_traffic_transient_holds_every_wbl_low_between_reads():
    prediction = 1e-3
    edges = slice_run.edges({"corner": "ff", "vdd": "1.98"})
    plan, reads = slice_run.schedule(prediction, edges, traffic=True)
    quiet_plan, quiet_reads = slice_run.schedule(prediction, edges)
    assert [read["wait"] for read in reads] == pytest.approx([read["wait"] for read in quiet_reads])
    timed = [read for read in reads if read["row"] != 7]
    assert timed[0]["wait"] == pytest.approx(0.4 * prediction, rel=1e-3)

    def high_at(line, time):
        level = 0
        for change, after in plan.changes[line]:
            if change <= time:
                level = after
        return level

    # WEN and CLR high through each wait, low in the refresh and read cycles before each read
    for before, read in zip(reads[1:], timed):
        middle = (before["cycle"] + read["cycle"]) / 2
        assert high_at("WEN", middle) and high_at("CLR", middle)
        assert not high_at("CLR", read["cycle"] + 1e-9)
    # the quiet transient raises WEN only in its write pulses
    assert all(end - start < 5e-9 for (start, _), (end, _) in
               zip(quiet_plan.changes["WEN"][::2], quiet_plan.changes["WEN"][1::2]))


def test_figures_must_be_there_and_numbers():
    assert spice.figures("steps = 5815\n", ["steps"]) == {"steps": 5815.0}
    with pytest.raises(spice.RunError):
        spice.figures("stepz = 1\n", ["steps"])
    with pytest.raises(spice.RunError):
        spice.figures("steps = many\n", ["steps"])


def test_a_garbled_table_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert spice.load_table(good)["v(a)"][1] == 2
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1\n 1e-9 oops\n")
    with pytest.raises(spice.RunError):
        spice.load_table(bad)
    with pytest.raises(spice.RunError):
        spice.load_table(tmp_path / "missing.txt")


def test_the_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.RunError):
        spice.environment()


def test_slice_blocks_copy_what_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fendram_sense_column RBLT RBLB Q SAE ISO ISO_N SPRE_N RDT RDB VDD VSS\n"
                       ".ends fendram_sense_column\n"
                       ".subckt fendram_bitline RBL0 VSS\n.ends fendram_bitline\n")
    text = cell_runs.slice_blocks({"netlist": str(netlist)})
    assert ".subckt fendram_sense_pair" in text
    assert ".subckt fendram_sense_column" not in text
    assert ".subckt fendram_bitline " not in text
    with pytest.raises(spice.RunError):
        cell_runs.slice_blocks({"netlist": str(tmp_path / "missing.spice")})


def test_at_supply_replaces_the_header_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.option seed=1\n")
    env = bench.at_supply({"header": str(header), "vdd": 1.8, "corner": "tt"}, 1.62, tmp_path)
    assert env["vdd"] == 1.62 and env["corner"] == "tt"
    text = Path(env["header"]).read_text()
    assert ".param vdd=1.62\n" in text and "vdd=1.8" not in text
    assert header.read_text().count("vdd=1.8") == 1
    header.write_text(".temp 27\n")
    with pytest.raises(spice.RunError):
        bench.at_supply({"header": str(header), "vdd": 1.8}, 1.62, tmp_path)


def test_a_slice_run_at_an_unknown_corner_fails():
    with pytest.raises(slice_run.SliceError):
        slice_run.edges({"corner": "nocorner", "vdd": "1.8"})


def test_slice_blocks_take_the_kit_cells_that_a_deck_calls(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fendram_cell WBL RBL WWL RWL RWLB VSS\n.ends fendram_cell\n")
    deck = "xdrive in VSS VSS VDD VDD out sky130_fd_sc_hd__buf_2\n"
    text = cell_runs.slice_blocks({"netlist": str(netlist)}, deck)
    assert text.lower().count(".subckt sky130_fd_sc_hd__buf_2 ") == 1
    netlist.write_text(netlist.read_text() + ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    assert ".subckt sky130_fd_sc_hd__buf_2 " not in cell_runs.slice_blocks({"netlist": str(netlist)}, deck).lower()
