#!/usr/bin/env python3
# fendram sizing sweeps

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CELL_NETLIST = ROOT / "ip" / "fendram_array.spice"
KIT_LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# name: (process section, supply in V, temperature in C)
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss": ("ss", 1.62, -40),
    "sf": ("sf", 1.62, -40),
    "fs": ("fs", 1.62, 85),
    "ff": ("ff", 1.98, 85),
}
DEVICE_CORNERS = ("ss", "tt", "ff")
CELL_CORNERS = ("tt", "ss", "sf", "fs", "ff")
OVERDRIVE_CORNERS = ("ss", "sf")
OVERDRIVE_MIN = 0.15

LENGTHS = (0.15, 0.3, 0.5, 1.0)
DEVICE_WIDTH = 1.0
GMID_TARGETS = (25.0, 22.5, 20.0, 17.5, 15.0, 12.5, 10.0, 7.5, 5.0)
VDS_SAT = 0.9
VDS_LIN = 0.05
VGS_STEP = 0.002

# Constant-current threshold: ID = 100 nA per square of W/L.
THRESHOLD_CURRENT = 100e-9

# cell transient timing in s
EDGE = 100e-12
T_WWL_RISE = 1.0e-9
T_WBL_DATA = T_WWL_RISE + 0.4e-9
T_WWL_FALL = T_WWL_RISE + 2.0e-9
T_WBL_PARK = T_WWL_FALL + 0.5e-9
T_STEP_DONE = T_WWL_FALL + 1.0e-9
T_REST = T_WWL_FALL + 1.4e-9
T_READ = T_WWL_FALL + 1.5e-9
T_SENSE = T_READ + 1.5e-9
T_SAMPLE = T_READ + 1.9e-9
T_STOP = T_READ + 2.0e-9
RBL_READ = 1.4
VDS_CELL_THRESHOLD = 1.0
SETTLE_TOLERANCE = 1e-3
AC_FREQUENCY = 1e6

NGSPICE_TIMEOUT = 600
LOG_FAULTS = re.compile(
    r"error|warning|timestep too small|singular|convergence|abort|fatal|"
    r"can't|cannot|not found|unknown",
    re.IGNORECASE,
)
# BSIM4 prints its parameter checks of the kit's own models as warnings.
MODEL_CHECK = re.compile(r"^Warning: \w+ = [-+0-9.eE]+ is (negative|larger than|smaller than)")


# measurement helpers

def _signal(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name}: need a 1-D signal of two points or more")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: signal holds NaN or infinity")
    return array


def _pair(xname, x, yname, y):
    x = _signal(xname, x)
    y = _signal(yname, y)
    if x.size != y.size:
        raise ValueError(f"{xname} has {x.size} points but {yname} has {y.size}")
    return x, y


def _time_axis(t):
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time axis does not increase")


def threshold_cc(vgs, current, ratio, unit_current=THRESHOLD_CURRENT):
    """Gate voltage where |ID| first reaches unit_current * W/L, log-interpolated.

    vgs must increase (pass magnitudes for a pfet)."""
    vgs, current = _pair("vgs", vgs, "current", current)
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs must increase strictly")
    if not ratio > 0:
        raise ValueError(f"W/L ratio {ratio} is not positive")
    target = unit_current * ratio
    magnitude = np.abs(current)
    if magnitude[0] >= target:
        raise ValueError("current is above the threshold criterion at the first point")
    above = np.nonzero(magnitude >= target)[0]
    if above.size == 0:
        raise ValueError("current never reaches the threshold criterion")
    k = above[0]
    low, high = magnitude[k - 1], magnitude[k]
    if low <= 0:
        fraction = (target - low) / (high - low)
    else:
        fraction = math.log(target / low) / math.log(high / low)
    return float(vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1]))


def gm_over_id(vgs, current):
    vgs, current = _pair("vgs", vgs, "current", current)
    magnitude = np.abs(current)
    if np.any(magnitude <= 0):
        raise ValueError("current has a zero point")
    return np.gradient(magnitude, vgs) / magnitude


def gmid_point(vgs, current, target):
    """(VGS, |ID|) where gm/ID last falls through target on its way into strong inversion.

    None when gm/ID never reaches target, or is still above it at the end of the sweep.
    The last crossing is taken because gm/ID wanders near its weak-inversion peak."""
    vgs, current = _pair("vgs", vgs, "current", current)
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("vgs must increase strictly")
    if not target > 0:
        raise ValueError(f"gm/ID target {target} is not positive")
    ratio = gm_over_id(vgs, current)
    above = np.nonzero(ratio >= target)[0]
    if above.size == 0 or above[-1] == ratio.size - 1:
        return None
    k = above[-1]
    fraction = (ratio[k] - target) / (ratio[k] - ratio[k + 1])
    point = vgs[k] + fraction * (vgs[k + 1] - vgs[k])
    low, high = abs(current[k]), abs(current[k + 1])
    return float(point), float(low * (high / low) ** fraction)


def gmid_crossings(vgs, current, target):
    """Number of times gm/ID falls through target as VGS rises."""
    ratio = gm_over_id(vgs, current)
    above = ratio >= target
    return int(np.count_nonzero(above[:-1] & ~above[1:]))


def plain(value, digits=3, decimals=6):
    """Fixed-point text with about digits significant figures and at most decimals places."""
    if not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    if value == 0:
        places = decimals
    else:
        places = digits - 1 - math.floor(math.log10(abs(value)))
    text = f"{value:.{min(max(places, 0), decimals)}f}"
    if float(text) == 0:
        text = text.lstrip("-")
    return text


def level_at(t, v, at):
    t, v = _pair("time", t, "signal", v)
    _time_axis(t)
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"time {at:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(at, t, v))


def step(t, v, before, after):
    """Change of v from time before to time after."""
    if not after > before:
        raise ValueError("a step needs its after time later than its before time")
    return level_at(t, v, after) - level_at(t, v, before)


def mean_over(t, x, start, end):
    t, x = _pair("time", t, "signal", x)
    _time_axis(t)
    if not end > start:
        raise ValueError("window ends before it starts")
    if start < t[0] or end > t[-1]:
        raise ValueError(f"window {start:g} to {end:g} s lies outside the run")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(end, t, x)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (end - start))


def read_current(t, branch, start, end):
    """Current into the cell's RBL from the held RBL source.

    ngspice's branch current flows into the source's + node, so it is negated."""
    return -mean_over(t, branch, start, end)


def settled(t, v, start, end, tolerance=SETTLE_TOLERANCE):
    drift = level_at(t, v, end) - level_at(t, v, start)
    if abs(drift) > tolerance:
        raise ValueError(
            f"signal moves {drift * 1e3:.3f} mV between {start:g} and {end:g} s, "
            f"more than {tolerance * 1e3:g} mV")
    return level_at(t, v, end)


def capacitance(frequency, branch_imag, amplitude=1.0):
    """Capacitance seen by an AC source from the imaginary part of its branch current."""
    values = [frequency, branch_imag, amplitude]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise ValueError("capacitance needs finite numbers")
    if frequency <= 0 or amplitude == 0:
        raise ValueError("frequency and amplitude must be non-zero")
    return -branch_imag / (2 * math.pi * frequency * amplitude)


def worst(values, lowest=True):
    """(name, value) of the lowest (or highest) entry of a mapping."""
    if not values:
        raise ValueError("no values to choose from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a finite number")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]


def device_size(netlist, subckt, gate):
    """(W, L) in um of the MOSFET in subckt whose gate is the node gate."""
    body = re.search(
        rf"^\.subckt\s+{re.escape(subckt)}\b(.*?)^\.ends\b",
        netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError(f"subcircuit {subckt} not found")
    found = []
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        if "fet" not in words[5].lower() or words[2].lower() != gate.lower():
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        try:
            found.append((float(parameters["w"]), float(parameters["l"])))
        except (KeyError, ValueError) as fault:
            raise ValueError(f"cannot read W and L from: {line.strip()}") from fault
    if len(found) != 1:
        raise ValueError(f"expected one MOSFET gated by {gate} in {subckt}, found {len(found)}")
    return found[0]


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} fields, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as fault:
            raise ValueError(f"{path}:{number}: not a number") from fault
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in data")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_log(text):
    faults = [line.strip() for line in text.splitlines()
              if LOG_FAULTS.search(line) and not MODEL_CHECK.match(line.strip())]
    if faults:
        raise RuntimeError("ngspice reported:\n  " + "\n  ".join(faults[:10]))
    if "Simulation executed from .control section" not in text:
        raise RuntimeError("ngspice log does not show a finished control section")


# ngspice runs

class Runner:
    def __init__(self):
        self.scratch = Path(tempfile.mkdtemp(prefix="fendram_sizing_", dir="/tmp"))
        (self.scratch / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        self.count = 0
        self.seconds = 0.0

    def run(self, name, deck, outputs):
        path = self.scratch / f"{name}.sp"
        path.write_text(deck)
        for output in outputs:
            (self.scratch / output).unlink(missing_ok=True)
        start = time.monotonic()
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=self.scratch, capture_output=True,
            text=True, timeout=NGSPICE_TIMEOUT)
        elapsed = time.monotonic() - start
        log = result.stdout + result.stderr
        (self.scratch / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice exited with {result.returncode} on {name}, "
                               f"log in {self.scratch / (name + '.log')}")
        try:
            check_log(log)
        except RuntimeError as fault:
            raise RuntimeError(f"{name}: {fault}\nlog in {self.scratch / (name + '.log')}") from None
        self.count += 1
        self.seconds += elapsed
        print(f"  {name}: {elapsed:.1f} s", flush=True)
        return {output: read_table(self.scratch / output) for output in outputs}

    def clean(self):
        shutil.rmtree(self.scratch)


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if match is None:
        raise RuntimeError("cannot read the ngspice version")
    return match.group(1)


def deck_head(title, corner):
    section, _, temperature = CORNERS[corner]
    return (f"* {title}\n"
            f".lib {kit_library()} {section}\n"
            f".temp {temperature}\n")


def diffusion(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


# device sweeps

def device_deck(kind, corner):
    vdd = CORNERS[corner][1]
    sign = 1 if kind == "nfet" else -1
    lines = [deck_head(f"{kind}_01v8 sweeps at {corner}", corner)]
    lines.append(f"vg g 0 0\nvd d 0 {sign * VDS_SAT}\n")
    for index, length in enumerate(LENGTHS):
        lines.append(f"vm{index} d d{index} 0\n"
                     f"x{index} d{index} g 0 0 sky130_fd_pr__{kind}_01v8 "
                     f"w={DEVICE_WIDTH} l={length} {diffusion(DEVICE_WIDTH)}\n")
    currents = " ".join(f"i(vm{index})" for index in range(len(LENGTHS)))
    lines.append(
        ".control\n"
        "set wr_singlescale\nset wr_vecnames\n"
        f"dc vg 0 {sign * vdd} {sign * VGS_STEP}\n"
        f"wrdata sat.dat {currents}\n"
        f"alter vd dc = {sign * VDS_LIN}\n"
        f"dc vg 0 {sign * vdd} {sign * VGS_STEP}\n"
        f"wrdata lin.dat {currents}\n"
        ".endc\n.end\n")
    return "".join(lines)


def sweep_devices(runner, kind):
    results = {}
    for corner in DEVICE_CORNERS:
        data = runner.run(f"{kind}_{corner}", device_deck(kind, corner), ["sat.dat", "lin.dat"])
        results[corner] = {mode: {"vgs": np.abs(table["v-sweep"]),
                                  "id": [np.abs(table[f"i(vm{index})"]) for index in range(len(LENGTHS))]}
                           for mode, table in (("sat", data["sat.dat"]), ("lin", data["lin.dat"]))}
    return results


def device_figures(results):
    figures = {}
    for corner, modes in results.items():
        vdd = CORNERS[corner][1]
        for index, length in enumerate(LENGTHS):
            ratio = DEVICE_WIDTH / length
            sat, lin = modes["sat"], modes["lin"]
            if abs(lin["vgs"][-1] - vdd) > VGS_STEP / 2:
                raise ValueError(f"{corner}: linear sweep ends at {lin['vgs'][-1]} V, not {vdd} V")
            figures[corner, length] = {
                "vt_lin": threshold_cc(lin["vgs"], lin["id"][index], ratio),
                "vt_sat": threshold_cc(sat["vgs"], sat["id"][index], ratio),
                "ron": VDS_LIN / lin["id"][index][-1] * DEVICE_WIDTH,
            }
    return figures


def gmid_rows(sat):
    rows = []
    for target in GMID_TARGETS:
        row = []
        for current in sat["id"]:
            point = gmid_point(sat["vgs"], current, target)
            repeated = point is not None and gmid_crossings(sat["vgs"], current, target) > 1
            row.append((point, repeated))
        rows.append((target, row))
    peaks = [float(np.max(gm_over_id(sat["vgs"], current))) for current in sat["id"]]
    return rows, peaks


def write_device_table(kind, results, version):
    figures = device_figures(results)
    rows, peaks = gmid_rows(results["tt"]["sat"])
    gate, drain = ("VGS", "VDS") if kind == "nfet" else ("VSG", "VSD")
    lines = [
        f"Generated by sizing/sweep.py from ngspice-{version} runs. Do not edit by hand; rerun `python3 sizing/sweep.py`.",
        "",
        f"# {kind}_01v8 sizing table",
        "",
        f"The device is sky130_fd_pr__{kind}_01v8 at W = {DEVICE_WIDTH:g} um with source and bulk tied, "
        f"simulated in DC sweeps of {VGS_STEP * 1e3:g} mV steps on the kit's combined model library.",
        "",
        f"## gm/ID at tt, 27 C, {drain} = {VDS_SAT} V",
        "",
        f"Each pair of columns gives ID/W in uA/um and {gate} in V where gm/ID last falls through the row's "
        "value on its way into strong inversion. A dash means that the sweep does not reach the value.",
        "",
        "| gm/ID (1/V) | " + " | ".join(f"ID/W, L {length:g} | {gate}, L {length:g}" for length in LENGTHS) + " |",
        "|---|" + "---|---|" * len(LENGTHS),
    ]
    for target, row in rows:
        cells = []
        for point, repeated in row:
            if point is None:
                cells += ["-", "-"]
            else:
                mark = " *" if repeated else ""
                cells += [plain(point[1] / DEVICE_WIDTH * 1e6, decimals=5), f"{point[0]:.3f}{mark}"]
        lines.append(f"| {target:g} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "Peak gm/ID: " + ", ".join(f"{peak:.1f} /V at L = {length:g} um" for length, peak in zip(LENGTHS, peaks)) + ".",
    ]
    if any(repeated for _, row in rows for _, repeated in row):
        lines += [
            "",
            "A star marks a value that gm/ID falls through more than once, because it wanders near that value "
            f"over a range of {gate}. The last crossing is given, and the row is sensitive there.",
        ]
    lines += [
        "",
        "## Threshold and on-resistance",
        "",
        f"The threshold is the {gate} at which ID reaches {THRESHOLD_CURRENT * 1e9:g} nA times W/L. "
        f"The on-resistance is {drain} / ID at {gate} = VDD and {drain} = {VDS_LIN} V, for W = {DEVICE_WIDTH:g} um.",
        "",
        f"| L (um) | Corner | Vt at {drain} {VDS_LIN} V (V) | Vt at {drain} {VDS_SAT} V (V) | Ron (kohm) |",
        "|---|---|---|---|---|",
    ]
    for length in LENGTHS:
        for corner in DEVICE_CORNERS:
            _, vdd, temperature = CORNERS[corner]
            entry = figures[corner, length]
            lines.append(f"| {length:g} | {corner}, {temperature} C, {vdd} V | {entry['vt_lin']:.3f} | "
                         f"{entry['vt_sat']:.3f} | {entry['ron'] / 1e3:.2f} |")
    path = TABLES / f"gmid_{kind}.md"
    path.write_text("\n".join(lines) + "\n")
    return path


# cell runs

def cell_transient_deck(corner):
    vdd = CORNERS[corner][1]

    def pwl(*points):
        return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"

    wwl = pwl((0, 0), (T_WWL_RISE, 0), (T_WWL_RISE + EDGE, vdd), (T_WWL_FALL, vdd), (T_WWL_FALL + EDGE, 0))
    wbl_one = pwl((0, 0), (T_WBL_DATA, 0), (T_WBL_DATA + EDGE, vdd))
    wbl_zero = pwl((0, 0), (T_WBL_PARK, 0), (T_WBL_PARK + EDGE, vdd))
    rwl = pwl((0, vdd), (T_READ, vdd), (T_READ + EDGE, 0))
    rwlb = pwl((0, 0), (T_READ, 0), (T_READ + EDGE, vdd))
    return (
        deck_head(f"fendram_cell write and read at {corner}", corner)
        + f".include {CELL_NETLIST}\n"
        ".option gmin=1e-15 method=gear\n"
        "* xone and xzero read with the boost, xbare with RWLB held at 0\n"
        "xone wblone rblone wwl rwl rwlb 0 fendram_cell\n"
        "xbare wblone rblbare wwl rwl 0 0 fendram_cell\n"
        "xzero wblzero rblzero wwl rwl rwlb 0 fendram_cell\n"
        f"vwwl wwl 0 {wwl}\n"
        f"vwblone wblone 0 {wbl_one}\n"
        f"vwblzero wblzero 0 {wbl_zero}\n"
        f"vrwl rwl 0 {rwl}\n"
        f"vrwlb rwlb 0 {rwlb}\n"
        f"vrblone rblone 0 {RBL_READ}\n"
        f"vrblbare rblbare 0 {RBL_READ}\n"
        f"vrblzero rblzero 0 {RBL_READ}\n"
        ".ic v(xone.sn)=0 v(xbare.sn)=0 v(xzero.sn)=0\n"
        ".control\n"
        "save v(xone.sn) v(xbare.sn) v(xzero.sn) i(vrblone) i(vrblbare) i(vrblzero)\n"
        f"tran 5p {T_STOP:.4g} 0 10p\n"
        "set wr_singlescale\nset wr_vecnames\n"
        "wrdata cell.dat v(xone.sn) v(xbare.sn) v(xzero.sn) i(vrblone) i(vrblbare) i(vrblzero)\n"
        ".endc\n.end\n")


def transient_figures(table):
    t = table["time"]
    one, bare, zero = table["v(xone.sn)"], table["v(xbare.sn)"], table["v(xzero.sn)"]
    figures = {"written": level_at(t, one, T_WWL_FALL)}
    figures["wwl_step"] = step(t, one, T_WWL_FALL, T_STEP_DONE)
    figures["one_rest"] = settled(t, one, T_STEP_DONE, T_REST)
    figures["zero_rest"] = settled(t, zero, T_STEP_DONE, T_REST)
    if abs(settled(t, bare, T_STEP_DONE, T_REST) - figures["one_rest"]) > SETTLE_TOLERANCE:
        raise ValueError("the two written 1s differ before the read")
    figures["read_step"] = step(t, one, T_REST, T_SAMPLE)
    figures["rwl_step"] = step(t, bare, T_REST, T_SAMPLE)
    figures["boost"] = figures["read_step"] - figures["rwl_step"]
    figures["one_read"] = settled(t, one, T_SENSE, T_SAMPLE)
    figures["bare_read"] = settled(t, bare, T_SENSE, T_SAMPLE)
    figures["zero_read"] = settled(t, zero, T_SENSE, T_SAMPLE)
    figures["i_one"] = read_current(t, table["i(vrblone)"], T_SENSE, T_SAMPLE)
    figures["i_bare"] = read_current(t, table["i(vrblbare)"], T_SENSE, T_SAMPLE)
    figures["i_zero"] = read_current(t, table["i(vrblzero)"], T_SENSE, T_SAMPLE)
    return figures


LEAKAGE_CASES = (
    # name, stored level, WBL at VDD
    ("one_high", "one_rest", True),
    ("one_low", "one_rest", False),
    ("zero_high", None, True),
    ("zero_low", None, False),
    ("zero_rest_high", "zero_rest", True),
    ("zero_rest_low", "zero_rest", False),
)


def cell_bias_deck(corner, levels):
    vdd = CORNERS[corner][1]
    lines = [
        deck_head(f"fendram_cell bias points at {corner}", corner),
        f".include {CELL_NETLIST}\n",
        ".option gmin=1e-15\n",
        f"vdd vdd 0 {vdd}\n",
        "* read device threshold, SN forced\n",
        "xthreshold vdd rblthreshold 0 0 0 0 fendram_cell\n",
        f"vrblthreshold rblthreshold 0 {VDS_CELL_THRESHOLD}\n",
        "vsnthreshold xthreshold.sn 0 0\n",
        "* hold bias: WWL and RWLB at 0, RWL and RBL at VDD\n",
    ]
    for name, level, wbl_high in LEAKAGE_CASES:
        wbl = "vdd" if wbl_high else "0"
        value = 0.0 if level is None else levels[level]
        lines.append(f"x{name} {wbl} vdd 0 vdd 0 0 fendram_cell\n"
                     f"vsn{name} x{name}.sn 0 dc {value:.6f} ac 1\n")
    names = [name for name, _, _ in LEAKAGE_CASES]
    lines.append(
        ".control\n"
        "set wr_singlescale\nset wr_vecnames\n"
        "op\n"
        + "".join(f"let leak_{name} = i(vsn{name})\n" for name in names)
        + "wrdata leakage.dat " + " ".join(f"leak_{name}" for name in names) + "\n"
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n"
        + "".join(f"let imag_{name} = imag(i(vsn{name}))\n" for name in names)
        + "wrdata capacitance.dat " + " ".join(f"imag_{name}" for name in names) + "\n"
        f"dc vsnthreshold 0 {vdd} {VGS_STEP}\n"
        "wrdata threshold.dat i(vrblthreshold)\n"
        ".endc\n.end\n")
    return "".join(lines)


def bias_figures(tables, read_ratio):
    leakage, imaginary, threshold = tables["leakage.dat"], tables["capacitance.dat"], tables["threshold.dat"]
    figures = {}
    for name, _, _ in LEAKAGE_CASES:
        for table, column in ((leakage, f"leak_{name}"), (imaginary, f"imag_{name}")):
            if table[column].size != 1:
                raise ValueError(f"{column}: expected one point, got {table[column].size}")
        # A positive branch current flows from SN into the source, so the cell charges SN.
        figures[f"leak_{name}"] = float(leakage[f"leak_{name}"][0])
        figures[f"cap_{name}"] = capacitance(AC_FREQUENCY, float(imaginary[f"imag_{name}"][0]))
    figures["vt_read"] = threshold_cc(threshold["v-sweep"], threshold["i(vrblthreshold)"], read_ratio)
    return figures


def sweep_cell(runner):
    netlist = CELL_NETLIST.read_text()
    width, length = device_size(netlist, "fendram_cell", "SN")
    results = {}
    for corner in CELL_CORNERS:
        transient = runner.run(f"cell_{corner}_tran", cell_transient_deck(corner), ["cell.dat"])
        figures = transient_figures(transient["cell.dat"])
        bias = runner.run(f"cell_{corner}_bias", cell_bias_deck(corner, figures), [
            "leakage.dat", "capacitance.dat", "threshold.dat"])
        figures.update(bias_figures(bias, width / length))
        figures["overdrive"] = figures["one_read"] - figures["vt_read"]
        results[corner] = figures
    return results, (width, length)


def write_cell_table(results, read_size, version):
    width, length = read_size

    def current(value):
        return plain(value, digits=3, decimals=3)

    rows = [
        ("Written 1 at the end of the WWL pulse (V)", "written", 1, "{:.3f}"),
        ("Step at the WWL fall (mV)", "wwl_step", 1e3, "{:+.1f}"),
        ("Stored 1 at rest (V)", "one_rest", 1, "{:.3f}"),
        ("Step at the RWL fall, RWLB held at 0 (mV)", "rwl_step", 1e3, "{:+.1f}"),
        ("Boost from the RWLB rise (mV)", "boost", 1e3, "{:+.1f}"),
        ("Second step, RWL and RWLB together (mV)", "read_step", 1e3, "{:+.1f}"),
        ("SN of a 1 during the read (V)", "one_read", 1, "{:.3f}"),
        (f"M2 threshold, {THRESHOLD_CURRENT * 1e9:g} nA x W/L at VDS {VDS_CELL_THRESHOLD:g} V (V)", "vt_read", 1, "{:.3f}"),
        ("M2 overdrive after both steps (mV)", "overdrive", 1e3, "{:.0f}"),
        (f"Read current of a 1 into RBL at {RBL_READ} V (uA)", "i_one", 1e6, "{:.2f}"),
        ("Read current of a 1, RWLB held at 0 (uA)", "i_bare", 1e6, "{:#.3g}"),
        ("Stored 0 at rest (mV)", "zero_rest", 1e3, "{:+.1f}"),
        ("SN of a 0 during the read (mV)", "zero_read", 1e3, "{:+.1f}"),
        (f"Read current of a 0 into RBL at {RBL_READ} V (pA)", "i_zero", 1e12, current),
        ("M1 leakage, 1 at rest, WBL at VDD (fA)", "leak_one_high", 1e15, current),
        ("M1 leakage, 1 at rest, WBL at 0 (fA)", "leak_one_low", 1e15, current),
        ("M1 leakage, 0 at 0 V, WBL at VDD (fA)", "leak_zero_high", 1e15, current),
        ("M1 leakage, 0 at 0 V, WBL at 0 (fA)", "leak_zero_low", 1e15, current),
        ("M1 leakage, 0 at rest, WBL at VDD (fA)", "leak_zero_rest_high", 1e15, current),
        ("M1 leakage, 0 at rest, WBL at 0 (fA)", "leak_zero_rest_low", 1e15, current),
        ("Storage capacitance at the stored 1 (fF)", "cap_one_high", 1e15, "{:.2f}"),
        ("Storage capacitance at 0 V (fF)", "cap_zero_high", 1e15, "{:.2f}"),
    ]
    overdrives = {corner: results[corner]["overdrive"] for corner in OVERDRIVE_CORNERS}
    corner, lowest = worst(overdrives)
    verdict = "meets" if lowest >= OVERDRIVE_MIN else "misses"
    headings = []
    for name in CELL_CORNERS:
        _, vdd, temperature = CORNERS[name]
        headings.append(f"{name}, {temperature} C, {vdd} V")
    lines = [
        f"Generated by sizing/sweep.py from ngspice-{version} runs. Do not edit by hand; rerun `python3 sizing/sweep.py`.",
        "",
        "# fendram_cell sizing table",
        "",
        "The cell is fendram_cell as included from ip/fendram_array.spice, simulated on the kit's combined model "
        "library with gmin at 1e-15 S.",
        "",
        "## Write and read",
        "",
        f"A 1 is written from SN = 0 by a WWL pulse of {(T_WWL_FALL - T_WWL_RISE) * 1e9:g} ns with "
        f"{EDGE * 1e12:g} ps edges. WBL is held at 0 for the first {(T_WBL_DATA - T_WWL_RISE) * 1e9:g} ns of the "
        f"pulse and then driven to VDD, where it stays. A 0 is written with WBL at 0, which parks at VDD "
        f"{(T_WBL_PARK - T_WWL_FALL) * 1e9:g} ns after the WWL fall. The read pulls RWL to 0 and lifts RWLB to VDD "
        f"at the same time with {EDGE * 1e12:g} ps edges, {(T_READ - T_WWL_FALL) * 1e9:g} ns after the WWL fall, "
        f"and RBL is held at {RBL_READ} V. A second cell, whose RWLB stays at 0, gives the step from RWL alone, "
        "and the boost is the difference between the two. SN and the read currents are taken "
        f"{(T_SENSE - T_READ) * 1e9:g} to {(T_SAMPLE - T_READ) * 1e9:g} ns after the read starts.",
        "",
        f"The read device M2 is {width:g}/{length:g} um. Its threshold is found with SN forced and RWL and the bulk "
        "at 0, and the overdrive is SN of a 1 during the read minus that threshold.",
        "",
        "M1 leakage is the current into SN, positive when it charges SN, with SN forced at the level named, WWL and "
        "RWLB at 0 and RWL and RBL at VDD. It includes the SN junction, and gmin adds -1 fA for every volt on SN. "
        f"The storage capacitance is taken from an AC run at {AC_FREQUENCY / 1e6:g} MHz in the same bias. "
        "The kit's corner sections hold the MIM capacitors at their nominal value.",
        "",
        "| Figure | " + " | ".join(headings) + " |",
        "|---|" + "---|" * len(CELL_CORNERS),
    ]
    for label, key, scale, style in rows:
        cells = []
        for name in CELL_CORNERS:
            value = results[name][key] * scale
            cells.append(style(value) if callable(style) else style.format(value))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Overdrive at the slow corners",
        "",
        "M2 overdrive after both steps is "
        + " and ".join(f"{overdrives[name] * 1e3:.0f} mV at {name}" for name in OVERDRIVE_CORNERS)
        + f", -40 C, 1.62 V. The lowest, {lowest * 1e3:.0f} mV at {corner}, {verdict} the "
        f"{OVERDRIVE_MIN * 1e3:.0f} mV that the written 1 needs.",
    ]
    path = TABLES / "cell.md"
    path.write_text("\n".join(lines) + "\n")
    return path, (corner, lowest)


def kit_library(environment=os.environ):
    """The kit's combined model library under PDK_ROOT."""
    root = environment.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / KIT_LIBRARY


def main():
    start = time.monotonic()
    for path in (kit_library(), CELL_NETLIST):
        if not path.is_file():
            raise FileNotFoundError(path)
    TABLES.mkdir(parents=True, exist_ok=True)
    version = ngspice_version()
    runner = Runner()
    print(f"sizing sweeps in {runner.scratch}", flush=True)

    # sweep the devices
    for kind in ("nfet", "pfet"):
        print(f"{kind}_01v8 sweeps", flush=True)
        path = write_device_table(kind, sweep_devices(runner, kind), version)
        print(f"  wrote {path.relative_to(ROOT)}", flush=True)

    # simulate the cell
    print("fendram_cell runs", flush=True)
    results, read_size = sweep_cell(runner)
    path, (corner, lowest) = write_cell_table(results, read_size, version)
    print(f"  wrote {path.relative_to(ROOT)}", flush=True)
    for name in CELL_CORNERS:
        figures = results[name]
        print(f"  {name}: written {figures['written']:.3f} V, steps {figures['wwl_step'] * 1e3:+.1f} and "
              f"{figures['read_step'] * 1e3:+.1f} mV, overdrive {figures['overdrive'] * 1e3:.0f} mV, "
              f"read {figures['i_one'] * 1e6:.2f} uA / {figures['i_zero'] * 1e12:.3g} pA", flush=True)
    print(f"  lowest overdrive at {', '.join(OVERDRIVE_CORNERS)}: {lowest * 1e3:.0f} mV at {corner}", flush=True)

    runner.clean()
    print(f"{runner.count} ngspice runs, {runner.seconds:.0f} s in ngspice, "
          f"{time.monotonic() - start:.0f} s in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
