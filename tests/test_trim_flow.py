"""Tests of the trim flow's report parsing on known cases."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim_flow"


def case(name):
    return (CASES / name).read_text()


def corners(slow_report="timing_slow.rpt", fast_report="timing_fast.rpt",
            slow_sdc="applied.sdc", fast_sdc="applied.sdc"):
    return {"slow": (case(slow_report), case(slow_sdc)), "fast": (case(fast_report), case(fast_sdc))}


# Worst slacks

def test_worst_slacks_of_one_corner():
    print("reading the slow corner's worst slacks")
    assert run_flow.worst_slacks(case("timing_slow.rpt")) == {"setup": 6.6459, "hold": 0.8360}


def test_figures_take_the_worst_corner():
    print("setup is worst at slow, hold at fast")
    values = run_flow.figures(corners())
    assert values["setup_slack_ns"] == 6.6459
    assert values["hold_slack_ns"] == 0.2105
    assert values["period_ns"] == 20.0
    assert values["derate_pct"] == 5.0


def test_figures_take_the_worst_in_either_order():
    print("the same reports under swapped corner names")
    swapped = {"fast": (case("timing_slow.rpt"), case("applied.sdc")),
               "slow": (case("timing_fast.rpt"), case("applied.sdc"))}
    for reports in (corners(), swapped, dict(reversed(list(swapped.items())))):
        values = run_flow.figures(reports)
        assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (6.6459, 0.2105)


def test_figures_take_the_smaller_derate_in_either_order():
    print("one corner applied 4%, the other 5%")
    for slow_sdc, fast_sdc in (("applied.sdc", "derate_split.sdc"), ("derate_split.sdc", "applied.sdc")):
        assert run_flow.figures(corners(slow_sdc=slow_sdc, fast_sdc=fast_sdc))["derate_pct"] == 4.0


def test_negative_slack_is_kept():
    print("a negative setup slack stays negative")
    report = case("timing_slow.rpt").replace("worst slack max 6.6459", "worst slack max -0.3120")
    assert run_flow.worst_slacks(report)["setup"] == -0.312


@pytest.mark.parametrize("name", ["timing_infinite.rpt", "timing_no_hold.rpt"])
def test_unread_slack_fails(name):
    print(f"rejecting {name}")
    with pytest.raises(FlowError):
        run_flow.worst_slacks(case(name))


def test_garbled_slack_fails():
    print("rejecting a slack that is not a number")
    with pytest.raises(FlowError):
        run_flow.worst_slacks(case("timing_slow.rpt").replace("6.6459", "6.64.59"))


def test_unconstrained_endpoints_fail():
    print("rejecting a corner whose check_setup found unconstrained endpoints")
    with pytest.raises(FlowError, match="check_setup"):
        run_flow.figures(corners(slow_report="timing_unconstrained.rpt"))


def test_report_without_sections_fails():
    print("rejecting a report without its check_setup section")
    reports = corners()
    reports["slow"] = ("worst slack max 1.0\nworst slack min 1.0\n", case("applied.sdc"))
    with pytest.raises(FlowError, match="section"):
        run_flow.figures(reports)


def test_missing_corner_fails():
    print("rejecting a run with one corner")
    with pytest.raises(FlowError):
        run_flow.figures({"slow": (case("timing_slow.rpt"), case("applied.sdc"))})


# Period and derate as applied

def test_period_is_read_back():
    print("reading the period of the applied clock")
    assert run_flow.clock_period(case("applied.sdc")) == 20.0
    assert run_flow.clock_period(case("applied_period_10.sdc")) == 10.0


def test_period_differing_between_corners_fails():
    print("rejecting corners timed at 20 ns and 10 ns")
    with pytest.raises(FlowError, match="different periods"):
        run_flow.figures(corners(fast_sdc="applied_period_10.sdc"))


def test_period_needs_exactly_one_clock():
    print("rejecting two clocks and no clock")
    with pytest.raises(FlowError):
        run_flow.clock_period(case("two_clocks.sdc"))
    with pytest.raises(FlowError):
        run_flow.clock_period(case("applied.sdc").replace("create_clock", "# no clock"))


@pytest.mark.parametrize("name, percent", [
    ("applied.sdc", 5.0),
    ("derate_split.sdc", 4.0),
    ("derate_by_path.sdc", 6.0),
    ("derate_cell_only.sdc", 0.0),
    ("derate_one_cell.sdc", 2.0),
])
def test_derate_known_answers(name, percent):
    print(f"derate of {name}")
    assert run_flow.derate_pct(case(name)) == percent


def test_derate_of_wrong_sign_is_negative():
    print("a late derate below 1 counts against the figure")
    text = case("applied.sdc").replace("-late 1.0500", "-late 0.9500")
    assert run_flow.derate_pct(text) == -5.0


@pytest.mark.parametrize("name", ["derate_none.sdc", "derate_garbled.sdc"])
def test_unread_derate_fails(name):
    print(f"rejecting {name}")
    with pytest.raises(FlowError):
        run_flow.derate_pct(case(name))


# Router violations

def test_route_violations_are_counted():
    print("three violations in the report and the metrics")
    assert run_flow.route_violations(case("route_three.rpt"), case("route_three.json")) == 3


def test_clean_route_reads_zero():
    print("an empty report with a metric of 0")
    assert run_flow.route_violations(case("route_clean.rpt"), case("route_clean.json")) == 0


def test_route_report_and_metrics_must_agree():
    print("rejecting a report and metrics that disagree, in both directions")
    with pytest.raises(FlowError, match="metrics give"):
        run_flow.route_violations(case("route_three.rpt"), case("route_clean.json"))
    with pytest.raises(FlowError, match="metrics give"):
        run_flow.route_violations(case("route_clean.rpt"), case("route_three.json"))


def test_garbled_route_report_fails():
    print("rejecting a report with no violation entry")
    with pytest.raises(FlowError):
        run_flow.route_violations(case("route_garbled.rpt"), case("route_clean.json"))


@pytest.mark.parametrize("metrics", ["route_no_total.json", "route_three.rpt"])
def test_unread_route_metrics_fail(metrics):
    print(f"rejecting metrics {metrics}")
    with pytest.raises(FlowError):
        run_flow.route_violations(case("route_clean.rpt"), case(metrics))


def test_missing_report_fails(tmp_path):
    print("rejecting a missing router report")
    with pytest.raises(FlowError, match="missing report"):
        run_flow.read_text(tmp_path / "5_route_drc.rpt")
