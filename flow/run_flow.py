#!/usr/bin/env python3
"""OpenROAD flow of fendram_trim"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "fendram_trim"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
NUM_CORES = 2
TAIL_LINES = 40
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# Timing report of one corner

def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack lines."""
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*worst slack (max|min) (\S+)\s*", line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"worst {kind} slack given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {value}") from None
        if not math.isfinite(slack):
            raise FlowError(f"worst {kind} slack is {value}, so no path was timed")
        slacks[kind] = slack
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the timing report")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def setup_problems(text):
    """Lines that check_setup printed between its header and the next section."""
    lines = text.splitlines()
    if "== check_setup" not in lines or "== worst slack" not in lines:
        raise FlowError("timing report lacks its check_setup or worst slack section")
    start = lines.index("== check_setup") + 1
    end = lines.index("== worst slack")
    if end < start:
        raise FlowError("timing report sections are out of order")
    return [line.strip() for line in lines[start:end] if line.strip()]


# Constraints as the timer applied them

def clock_period(sdc_text):
    """Period in ns of the one clock in a written SDC."""
    periods = re.findall(r"^\s*create_clock\b.*?-period\s+(\S+)", sdc_text, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"expected one create_clock in the applied constraints, found {len(periods)}")
    try:
        period = float(periods[0])
    except ValueError:
        raise FlowError(f"clock period is not a number: {periods[0]}") from None
    if not period > 0:
        raise FlowError(f"clock period is {period}")
    return period


DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")


def derate_margin(kind, value):
    return round((value - 1.0) * 100 if kind == "late" else (1.0 - value) * 100, 6)


def derate_pct(sdc_text):
    """Smallest early or late derate in percent on cell and net delays of a written SDC.

    A combination that no line sets keeps the timer's 1.0, so it counts as 0%. Derates on single
    cells or instances count too, so a weaker one there lowers the figure.
    """
    table = {}
    object_margins = []
    found = False
    for line in sdc_text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "set_timing_derate":
            continue
        found = True
        objects = line.find("[")
        tokens = line[:objects].split() if objects >= 0 else tokens
        flags = {token[1:] for token in tokens[1:] if token.startswith("-")}
        values = [token for token in tokens[1:] if not token.startswith("-")]
        kinds = flags & {"early", "late"}
        unknown = flags - {"early", "late", "cell_check", *DERATE_TYPES, *DERATE_PATHS, *DERATE_EDGES}
        if len(kinds) != 1 or len(values) != 1 or unknown:
            raise FlowError(f"unread derate line: {line.strip()}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"unread derate line: {line.strip()}") from None
        kind = kinds.pop()
        types = [name for name in DERATE_TYPES if name in flags]
        if "cell_check" in flags and not types:
            continue
        if not types:
            types = list(DERATE_TYPES)
        if objects >= 0:
            object_margins.append(derate_margin(kind, value))
            continue
        paths = [name for name in DERATE_PATHS if name in flags] or list(DERATE_PATHS)
        edges = [name for name in DERATE_EDGES if name in flags] or list(DERATE_EDGES)
        for derate_type in types:
            for path in paths:
                for edge in edges:
                    table[(derate_type, path, edge, kind)] = value
    if not found:
        raise FlowError("no set_timing_derate in the applied constraints")
    margins = []
    for derate_type in DERATE_TYPES:
        for path in DERATE_PATHS:
            for edge in DERATE_EDGES:
                for kind in ("early", "late"):
                    value = table.get((derate_type, path, edge, kind), 1.0)
                    margins.append(derate_margin(kind, value))
    return min(margins + object_margins)


# Detailed router's violations

def route_violations(report_text, metrics_text):
    """Final DRC violation count of the detailed router, from its report and its metrics."""
    count = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"unread line in the router's DRC report: {line.strip()}")
    if report_text.strip() and count == 0:
        raise FlowError("the router's DRC report lists no violation entry")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable router metrics: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"router metrics lack {DRC_METRIC}")
    metric = metrics[DRC_METRIC]
    if isinstance(metric, bool) or not isinstance(metric, int) or metric < 0:
        raise FlowError(f"router metric {DRC_METRIC} is {metric!r}")
    if metric != count:
        raise FlowError(f"router metrics give {metric} violations, its report lists {count}")
    return count


# Figures over both corners

def figures(corners):
    """Printed figures from {corner: (timing report, applied SDC)} texts."""
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"expected corners {CORNERS}, got {sorted(corners)}")
    periods, derates, setup, hold = [], [], [], []
    for corner, (report, sdc) in corners.items():
        problems = setup_problems(report)
        if problems:
            raise FlowError(f"check_setup at {corner}: " + "; ".join(problems))
        slacks = worst_slacks(report)
        setup.append(slacks["setup"])
        hold.append(slacks["hold"])
        periods.append(clock_period(sdc))
        derates.append(derate_pct(sdc))
    if len(set(periods)) != 1:
        raise FlowError(f"the corners were timed at different periods: {periods}")
    return {
        "period_ns": periods[0],
        "derate_pct": min(derates),
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
    }


# Flow steps

def say(text):
    print(f"flow: {text}", flush=True)


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"missing tool: {name}")
    return path


def run_logged(command, log, cwd, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-TAIL_LINES:]), flush=True)
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log}")


def orfs_variables(make, names, cwd, env):
    result = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                            cwd=cwd, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"ORFS could not print its variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS variable {name} is empty")
    return values


def main(arguments):
    if len(arguments) > 1:
        raise FlowError("usage: run_flow.py [work folder]")
    out = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if not sorted((ROOT / "rtl").glob("*.sv")):
        raise FlowError("no rtl/*.sv")
    tools = {name: require_tool(name) for name in ("make", "yosys", "openroad", "klayout")}
    build = ROOT / "build"
    if out == ROOT or (ROOT in out.parents and out != build and build not in out.parents):
        raise FlowError(f"{out} lies in the source tree, outside build/")

    # Clear the last run
    out.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)

    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home), NUM_CORES=str(NUM_CORES))
    make = [tools["make"], "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={out}", f"NUM_CORES={NUM_CORES}",
            f"YOSYS_EXE={tools['yosys']}", f"OPENROAD_EXE={tools['openroad']}"]
    say(f"ORFS {flow_home}, work folder {out}, {NUM_CORES} cores")

    # Run the stock flow
    for step in STEPS:
        say(f"{step}")
        run_logged(make + [step], out / f"flow_{step}.log", out, env)

    # Read the flow's own settings
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    settings = orfs_variables(make, names, out, env)
    if settings["CORNERS"].split() != CORNERS:
        raise FlowError(f"the flow's CORNERS are {settings['CORNERS']}, not {' '.join(CORNERS)}")
    results = Path(settings["RESULTS_DIR"])

    # Time each corner alone
    reports = {}
    for corner in CORNERS:
        liberty = settings[f"{corner.upper()}_LIB_FILES"]
        say(f"timing at {corner}: {liberty}")
        report = out / f"timing_{corner}.rpt"
        applied = out / f"timing_{corner}.sdc"
        report.unlink(missing_ok=True)
        applied.unlink(missing_ok=True)
        timing_env = dict(env, TIMING_CORNER=corner, TIMING_LIBERTY=liberty,
                          TIMING_DATABASE=str(results / "6_final.odb"),
                          TIMING_SPEF=str(results / "6_final.spef"),
                          TIMING_SDC=str(DESIGN / "constraint.sdc"),
                          TIMING_REPORT=str(report), TIMING_APPLIED_SDC=str(applied))
        command = [tools["openroad"], "-no_init", "-no_splash", "-threads", str(NUM_CORES),
                   "-exit", str(TIMING_SCRIPT)]
        run_logged(command, out / f"timing_{corner}.log", out, timing_env)
        reports[corner] = (read_text(report), read_text(applied))

    # Collect the figures
    values = figures(reports)
    values["route_violations"] = route_violations(
        read_text(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"),
        read_text(Path(settings["LOG_DIR"]) / "5_2_route.json"))
    for name, value in values.items():
        print(f"{name} = {value:g}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    status = 0
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: error: {error}", flush=True)
        status = 1
    say(f"CPU time {cpu_seconds():.1f} s")
    sys.exit(status)
