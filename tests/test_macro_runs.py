"""Tests of the standby model's whole-macro runs, without ngspice."""

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import macro_runs  # noqa: E402
from macro_runs import RunError  # noqa: E402
from stimulus import PERIOD, edge_time  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "macro_runs"
UPPER = (CASES / "top.spice", CASES / "bitline.spice")


def deck(netlist="netlist.spice", harness="harness.inc", upper=UPPER, kit="kit.spice"):
    return macro_runs.assemble("test run", CASES / "header.spice", CASES / netlist, ["vclk in_clk 0 0"],
                               ["tran 1n 10n"], upper_files=upper, harness=CASES / harness, kit=CASES / kit)


def definitions(text, name):
    return sum(1 for line in text.lower().split("\n") if line.split()[:2] == [".subckt", name])


# deck assembly

def test_the_deck_copies_the_upper_levels_that_the_netlist_lacks():
    text = deck()
    assert definitions(text, "fendram") == 1
    assert definitions(text, "fendram_bitline") == 1
    assert f".include {CASES / 'netlist.spice'}" in text
    assert f".include {CASES / 'header.spice'}" in text


def test_the_deck_never_duplicates_a_leaf_cell():
    text = deck()
    assert definitions(text, "fendram_bitline_pair") == 0
    assert definitions(text, "fendram_cell") == 0
    assert definitions(text, "sky130_fd_sc_hd__buf_2") == 0


def test_the_deck_takes_missing_harness_cells_from_the_kit():
    text = deck()
    assert definitions(text, "sky130_fd_sc_hd__buf_4") == 1
    assert "xbclk in_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4" not in text
    assert f".include {CASES / 'harness.inc'}" in text


def test_a_device_of_the_kit_is_no_subcircuit_call():
    text = ("xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "xinv a y vdd vss fendram_inv wn=0.65 wp=1\n")
    assert macro_runs.instantiated(text) == {"fendram_inv"}


def test_the_deck_keeps_continuation_lines_of_a_copied_block():
    text = deck()
    assert "+ RBL3 VDD VSS" in text
    assert "+ fendram_bitline_pair" in text


def test_the_deck_runs_on_one_thread_and_starts_with_the_cycle_flag_low():
    text = deck()
    assert "set num_threads=1" in text
    assert ".ic v(xdut.act)=0" in text
    assert text.index(".control") < text.index("tran 1n 10n") < text.index(".endc")


@pytest.mark.parametrize("netlist, harness, upper, message", [
    ("missing.spice", "harness.inc", UPPER, "netlist"),
    ("netlist.spice", "missing.inc", UPPER, "harness"),
    ("netlist.spice", "harness.inc", UPPER + (CASES / "missing.spice",), "upper level"),
])
def test_a_missing_file_fails(netlist, harness, upper, message):
    with pytest.raises(RunError, match=message):
        deck(netlist, harness, upper)


def test_a_missing_header_fails():
    with pytest.raises(RunError, match="header"):
        macro_runs.assemble("test run", CASES / "missing.spice", CASES / "netlist.spice", [], [],
                            upper_files=UPPER, harness=CASES / "harness.inc", kit=CASES / "kit.spice")


def test_a_missing_kit_library_fails():
    with pytest.raises(RunError, match="kit cell library"):
        deck(kit="missing.spice")


def test_the_kit_library_needs_pdk_root():
    with pytest.raises(RunError, match="PDK_ROOT"):
        macro_runs.kit_cells({})
    assert macro_runs.kit_cells({"PDK_ROOT": "/pdk"}) == Path("/pdk") / macro_runs.KIT_CELLS


def test_a_leaf_cell_missing_from_the_netlist_fails():
    with pytest.raises(RunError, match="fendram_cell"):
        deck("netlist_no_cell.spice")


def test_a_kit_cell_found_nowhere_fails():
    with pytest.raises(RunError, match="sky130_fd_sc_hd__buf_16"):
        deck(harness="harness_unknown_cell.inc")


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(RunError, match="no .ends"):
        deck(upper=UPPER + (CASES / "unbalanced.spice",))


# figures of the log

def test_the_parser_reads_known_figures():
    figures = macro_runs.parse_figures((CASES / "sleep.log").read_text(), ("sleep_uw", "leakage_uw"))
    assert figures == {"sleep_uw": pytest.approx(1.349), "leakage_uw": pytest.approx(0.11418)}


@pytest.mark.parametrize("log, message", [
    ("sleep_missing.log", "no figure leakage_uw"),
    ("sleep_garbled.log", "garbled"),
    ("sleep_nan.log", "not a number"),
    ("sleep_twice.log", "twice"),
    ("sleep_error.log", "ngspice"),
])
def test_the_parser_fails_on_a_bad_log(log, message):
    with pytest.raises(RunError, match=message):
        macro_runs.parse_figures((CASES / log).read_text(), ("sleep_uw", "leakage_uw"))


def fake_ngspice(folder, log, code):
    """An ngspice on PATH that prints a stored log and exits with code."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat '{log}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return f"{script.parent}{os.pathsep}{os.environ['PATH']}"


def run_sleep(tmp_path, monkeypatch, log, code=0):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, CASES / log, code))
    monkeypatch.setattr(macro_runs, "UPPER_FILES", UPPER)
    monkeypatch.setattr(macro_runs, "HARNESS", CASES / "harness.inc")
    monkeypatch.setattr(macro_runs, "kit_cells", lambda: CASES / "kit.spice")
    return macro_runs.sleep_power(tmp_path / "run", CASES / "header.spice", CASES / "netlist.spice")


def test_a_run_writes_its_deck_and_log_and_returns_the_figures(tmp_path, monkeypatch):
    figures, cpu = run_sleep(tmp_path, monkeypatch, "sleep.log")
    assert figures["sleep_uw"] == pytest.approx(1.349)
    assert cpu >= 0
    assert (tmp_path / "run" / "sleep.sp").read_text().startswith("* fendram sleep run")
    assert "sleep_uw = 1.349" in (tmp_path / "run" / "sleep.log").read_text()


def test_a_run_fails_when_ngspice_exits_with_an_error(tmp_path, monkeypatch):
    with pytest.raises(RunError, match="exited with 1"):
        run_sleep(tmp_path, monkeypatch, "sleep.log", code=1)


def test_a_run_fails_without_a_figure(tmp_path, monkeypatch):
    with pytest.raises(RunError, match="no figure"):
        run_sleep(tmp_path, monkeypatch, "sleep_missing.log")


def test_a_run_outside_a_command_bench_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(RunError, match="SIGNOFF_HEADER"):
        macro_runs.sleep_power(tmp_path)


# schedules of the runs

def sleep_level(cycles, time):
    """SLEEP as the pin sees it: each cycle's level is set half a period before its edge."""
    index = max(i for i in range(len(cycles)) if edge_time(i) - PERIOD / 2 <= time)
    return cycles[index].sleep


def last_fall(clock_edges):
    return edge_time(clock_edges - 1) + PERIOD / 2


def test_the_clocked_sleep_window_is_asleep_with_the_clock_running():
    cycles, clock_edges, (start, end), _ = macro_runs.sleep_schedule()
    assert cycles[1].we and cycles[1].en
    assert sleep_level(cycles, start) == 1
    assert start >= edge_time(2) + PERIOD / 2
    assert end <= last_fall(clock_edges)
    assert (end - start) / PERIOD == pytest.approx(macro_runs.SLEEP_WINDOW)


def test_the_still_window_starts_a_period_after_the_last_clock_fall():
    cycles, clock_edges, _, (start, end) = macro_runs.sleep_schedule()
    assert start - last_fall(clock_edges) > 0.99 * PERIOD
    assert end <= edge_time(len(cycles))
    assert all(cycle.sleep for cycle in cycles[2:])


def test_the_clock_stops_low_after_its_last_edge():
    cycles, clock_edges, _, _ = macro_runs.sleep_schedule()
    clock = next(line for line in macro_runs.sources(cycles, clock_edges) if line.startswith("vclk "))
    corners = clock[clock.index("pwl(") + 4:-1].split()
    assert corners[-1] == "0"
    assert float(corners[-2].rstrip("n")) * 1e-9 == pytest.approx(last_fall(clock_edges) + 100e-12)
    assert len(corners) == 2 * (1 + 4 * clock_edges)


def test_the_clock_runs_to_the_end_by_default():
    cycles, _, _ = macro_runs.refresh_schedule()
    clock = next(line for line in macro_runs.sources(cycles) if line.startswith("vclk "))
    assert f"{edge_time(len(cycles)) * 1e9:.4f}n 0 " in clock


def test_the_refresh_window_holds_the_ref_cycle_and_the_idle_cycle_after_it():
    cycles, (start, end), (idle_start, idle_end) = macro_runs.refresh_schedule()
    inside = [i for i in range(len(cycles)) if start < edge_time(i) < end]
    assert [cycles[i].ref for i in inside] == [1, 0]
    assert not cycles[inside[1]].en
    assert idle_start >= end and idle_end <= edge_time(len(cycles))
    assert not any(cycles[i].en for i in range(len(cycles)) if idle_start - PERIOD / 2 < edge_time(i) < idle_end)


# write traffic

def run_traffic(tmp_path, monkeypatch, log):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, CASES / log, 0))
    monkeypatch.setattr(macro_runs, "UPPER_FILES", UPPER)
    monkeypatch.setattr(macro_runs, "HARNESS", CASES / "harness.inc")
    monkeypatch.setattr(macro_runs, "kit_cells", lambda: CASES / "kit.spice")
    return macro_runs.traffic_duty(tmp_path / "run", 85, CASES / "header.spice", CASES / "netlist.spice")


def test_traffic_duty_is_the_low_time_of_a_middle_write(tmp_path, monkeypatch):
    duty, _ = run_traffic(tmp_path, monkeypatch, "traffic.log")
    assert duty == pytest.approx(0.2)
    deck = (tmp_path / "run" / "traffic.sp").read_text()
    assert "option temp=85" in deck
    # the fall is taken before the rise, after the middle write's edge
    middle = edge_time(1 + macro_runs.TRAFFIC_WRITES // 2)
    assert f"fall=1 td={middle:.6g}" in deck and f"rise=1 td={middle:.6g}" in deck
    assert "(wbl_rise - wbl_fall)" in deck


def test_a_traffic_duty_outside_a_cycle_fails(tmp_path, monkeypatch):
    with pytest.raises(RunError, match="low for"):
        run_traffic(tmp_path, monkeypatch, "traffic_swapped.log")


def test_a_singular_first_step_that_gmin_stepping_recovers_is_kept(tmp_path, monkeypatch):
    duty, _ = run_traffic(tmp_path, monkeypatch, "traffic_recovered.log")
    assert duty == pytest.approx(0.2)


@pytest.mark.parametrize("log", ["traffic_singular.log", "traffic_unrecovered.log"])
def test_a_singular_matrix_that_nothing_recovers_fails(tmp_path, monkeypatch, log):
    with pytest.raises(RunError, match="ngspice"):
        run_traffic(tmp_path, monkeypatch, log)
