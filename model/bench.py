#!/usr/bin/env python3
"""fendram model bench"""

import json
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import cell_runs  # noqa: E402
import macro_runs  # noqa: E402
import fendram_model as model  # noqa: E402
import slice_run  # noqa: E402
import spice  # noqa: E402

COMPARISON_TEMP = 85
CURVE_TEMPS = (45, 65, 85)
STANDBY_TEMP = 27
TRIM_VDD = 1.62
OFFSET_SAMPLES = 8
LONGEST = 1.0
CLOCK_PERIOD = 20e-9
ERROR_TARGET = 1e-6


def trim_parameters():
    """Interval step and code width of the trim logic, read from its source."""
    source = ROOT / "rtl" / "fendram_trim.sv"
    if not source.is_file():
        raise spice.RunError(f"{source} is missing")
    text = source.read_text()
    found = {}
    for name in ("STEP_CYCLES", "CODE_BITS"):
        match = re.search(rf"parameter\s+(?:int\s+(?:unsigned\s+)?)?{name}\s*=\s*(\d+)", text)
        if not match:
            raise spice.RunError(f"no parameter {name} in {source}")
        found[name] = int(match.group(1))
    return found["STEP_CYCLES"] * CLOCK_PERIOD, found["CODE_BITS"]


def trimmed_interval(retention, step, code_bits):
    """What the trim stores for a part of this retention: half its longest passing code, and half
    the top code for a part that passes every code."""
    top = 2 ** code_bits - 1
    longest = min(int(retention // step), top)
    if longest < 2:
        raise spice.RunError(f"a retention of {retention:.4g} s passes code {longest}, which fails the trim")
    return (longest // 2) * step


def trim_range(retention, step, code_bits):
    """Steps below a retention and the steps left above it in the code range; either is
    negative where the retention is outside the range."""
    if not np.isfinite(retention) or retention <= 0:
        raise spice.RunError(f"a retention under traffic of {retention} s")
    top = 2 ** code_bits - 1
    below = retention / step
    return below, top - below


def latch_offset_sigma(env, folder):
    """Sigma of the sense latch's offset from the offset search at a few fixed seeds."""
    source = (ROOT / "benches" / "offset.sp").read_text().splitlines()
    body = [line for line in source[1:] if not line.startswith(".include") and not line.startswith(".param vdd")]
    offsets = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        deck = "\n".join(body) + "\n"
        text = cell_runs.header(env, mismatch=True, seed=seed) + cell_runs.slice_blocks(env, deck) + deck
        log = spice.run(text, f"offset_{seed}", folder)
        offsets.append(spice.figures(log, ["offset_mv"])["offset_mv"])
    print(f"latch offsets: {', '.join(f'{value:g}' for value in offsets)} mV")
    return float(np.std(offsets, ddof=1)) * 1e-3


def read_device_sigma(env, curves, folder):
    """Sigma of the read device's threshold, and of the log of a 1's leakage with its WBL at 0 V."""
    # the read device's gate at a 1's trip, with the read's boost
    gate = model.trip_level(curves, 1) + curves.boost_one
    reads, leaks = cell_runs.mismatch(env, COMPARISON_TEMP, gate, curves.written_one, folder)
    slope = np.gradient(np.log(np.maximum(curves.read, 1e-18)), curves.sn)
    per_volt = float(np.interp(gate, curves.sn, slope))
    if np.any(reads <= 0) or np.any(leaks >= 0):
        raise spice.RunError("a mismatch sample has a read current or a leakage of the wrong sign")
    return float(np.std(np.log(reads), ddof=1)) / per_volt, float(np.std(np.log(-leaks), ddof=1))


def first_crossing(points):
    """Wait at which a split first reaches 0, interpolated between two reads, 0 if the first read
    is already wrong, or None if none is."""
    if points and points[0][1] <= 0:
        return 0.0
    for (wait_before, split_before), (wait, split) in zip(points, points[1:]):
        if split <= 0 < split_before:
            return wait_before + (wait - wait_before) * split_before / (split_before - split)
    return None


def transistor_retention(results):
    """Earliest crossing of 0 by the split of one column, interpolated between that column's own
    reads, so between cells that hold the same bit against the same side of the reference pair."""
    columns = {}
    for result in results:
        if result["row"] == 7:
            continue
        for column, bit in enumerate(result["expected"]):
            key = (result["half"], column, bit)
            columns.setdefault(key, []).append((result["wait"], result["split_mv"][column]))
    best = None
    for (_, _, bit), points in sorted(columns.items()):
        crossing = first_crossing(sorted(points))
        if crossing is not None and (best is None or crossing < best[0]):
            best = (crossing, bit)
    return best


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def transistor_check(env, prediction, folder, traffic):
    """One slice transient against the model's prediction: the transistors' retention, the
    error, and the run's steps and CPU time."""
    label = "WBLs at 0 V" if traffic else "quiet"
    started = cpu_seconds()
    results, steps = slice_run.run(env, prediction, folder, traffic)
    cpu = cpu_seconds() - started
    for result in results:
        print(f"{label}, read after {result['wait'] * 1e6:9.1f} us: {result['half']} row {result['row']}, "
              f"bits {result['bits']} of {result['expected']}, splits "
              + " ".join(f"{value:.1f}" for value in result["split_mv"]) + " mV")
    if any(any(result["wrong"]) for result in results if result["row"] == 7):
        raise spice.RunError(f"a fresh read of the {label} retention transient is wrong")

    # no failing bit gives only a bound
    measured = transistor_retention(results)
    waits = slice_run.waits(prediction)
    if measured is None:
        measured = (waits[-1], None)
        print(f"transistors, {label}: no read failed up to the last wait, so the error is a lower bound")
    elif measured[0] == 0.0:
        measured = (waits[0], measured[1])
        print(f"transistors, {label}: the first timed read failed, so the error is a lower bound")
    error = abs(prediction - measured[0]) / measured[0] * 100
    print(f"{label} transient: {steps:.0f} steps, {cpu:.0f} s of CPU")
    return {"transistor_s": measured[0], "error_pct": error, "steps": steps, "cpu_s": cpu, "reads": results}


def comparison(env, folder):
    duty, _ = macro_runs.traffic_duty(folder)
    print(f"macro: back-to-back writes of 0x0000 hold a WBL low for {duty:.3f} of each cycle")
    curves = cell_runs.characterise(env, CURVE_TEMPS, folder)
    hot = curves[COMPARISON_TEMP]
    predictions = {}
    for name, held in (("quiet", 0.0), ("held", 1.0)):
        prediction, bit = model.cell_retention(hot, held, LONGEST)
        if not np.isfinite(prediction) or prediction <= 0:
            raise spice.RunError(f"the model gives a retention of {prediction} s at duty {held:g}, {COMPARISON_TEMP} C")
        print(f"model: retention {prediction * 1e6:.1f} us at duty {held:g}, {COMPARISON_TEMP} C, set by a stored {bit}")
        predictions[name] = prediction

    # transistors, quiet and with every WBL at 0 V
    quiet = transistor_check(env, predictions["quiet"], folder, traffic=False)
    held = transistor_check(env, predictions["held"], folder, traffic=True)
    print(f"retention at {COMPARISON_TEMP} C: quiet, model {predictions['quiet'] * 1e6:.1f} us, transistors "
          f"{quiet['transistor_s'] * 1e6:.1f} us, error {quiet['error_pct']:.1f}%; WBLs at 0 V, model "
          f"{predictions['held'] * 1e6:.1f} us, transistors {held['transistor_s'] * 1e6:.1f} us, "
          f"error {held['error_pct']:.1f}%")

    # mismatch and bit errors
    read_vt, leak_log = read_device_sigma(env, hot, folder)
    latch = latch_offset_sigma(env, folder)
    spread = model.Mismatch(read_vt=read_vt, latch=latch, leak_log=leak_log)
    traffic, _ = model.cell_retention(hot, duty, LONGEST)
    interval = model.interval_at(hot, duty, spread, ERROR_TARGET, LONGEST)

    curve = {}
    for temp, cell in curves.items():
        curve[temp] = {"quiet_s": model.cell_retention(cell, 0.0, LONGEST)[0],
                       "traffic_s": model.cell_retention(cell, duty, LONGEST)[0],
                       "interval_s": model.interval_at(cell, duty, spread, ERROR_TARGET, LONGEST)}
    (Path(folder) / "model.json").write_text(json.dumps(
        {"corner": env["corner"], "vdd": env["vdd"], "prediction_s": predictions["quiet"],
         "transistor_s": quiet["transistor_s"], "held_prediction_s": predictions["held"],
         "held_transistor_s": held["transistor_s"],
         "curve": {str(temp): values for temp, values in curve.items()},
         "reads": quiet["reads"], "held_reads": held["reads"]},
        indent=1, default=float))
    print(f"model: split sigma from read device {read_vt * 1e3:.2f} mV and latch {latch * 1e3:.2f} mV, "
          f"leakage log sigma {leak_log:.3f}")

    # the trim's range against the retention under its own traffic
    step, code_bits = trim_parameters()
    below, above = trim_range(traffic, step, code_bits)
    print(f"trim: {traffic * 1e6:.1f} us under traffic at {env['vdd']:g} V, {COMPARISON_TEMP} C is {below:.1f} steps "
          f"of {step * 1e6:g} us, {above:.1f} steps below the top code {2 ** code_bits - 1}")
    return {"retention_model_us": predictions["quiet"] * 1e6, "retention_transistor_us": quiet["transistor_s"] * 1e6,
            "retention_error_pct": quiet["error_pct"], "transient_steps": quiet["steps"],
            "transient_cpu_s": quiet["cpu_s"],
            "traffic_retention_model_us": predictions["held"] * 1e6,
            "traffic_retention_transistor_us": held["transistor_s"] * 1e6,
            "traffic_retention_error_pct": held["error_pct"], "traffic_transient_steps": held["steps"],
            "traffic_transient_cpu_s": held["cpu_s"],
            "retention_traffic_us": traffic * 1e6, "traffic_duty": duty,
            "interval_error_1e6_us": interval * 1e6, "read_vt_sigma_mv": read_vt * 1e3,
            "latch_sigma_mv": latch * 1e3, "trim_step_us": step * 1e6,
            "trim_steps_below_retention": below, "trim_steps_above_retention": above}


def at_supply(env, vdd, folder):
    """The run's environment with its header's supply replaced, for the trim's own conditions."""
    text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}",
                          Path(env["header"]).read_text(), flags=re.MULTILINE)
    if count != 1:
        raise spice.RunError(f"{env['header']} sets vdd {count} times")
    header = Path(folder) / f"header_{vdd:g}.spice"
    header.write_text(text)
    return {**env, "header": str(header), "vdd": vdd}


def standby(env, folder):
    """Sleep power and refresh energy at the corner, with the interval that the trim stores at
    1.62 V and 85 C."""
    trim_env = at_supply(env, TRIM_VDD, folder)
    duty, _ = macro_runs.traffic_duty(folder, temp=COMPARISON_TEMP, header=trim_env["header"])
    hot = cell_runs.characterise(trim_env, (COMPARISON_TEMP,), folder)[COMPARISON_TEMP]
    traffic, _ = model.cell_retention(hot, duty, LONGEST)
    step, code_bits = trim_parameters()
    interval = trimmed_interval(traffic, step, code_bits)
    print(f"model: {traffic * 1e6:.1f} us under traffic at {TRIM_VDD:g} V, {COMPARISON_TEMP} C, "
          f"so the trim stores {interval * 1e6:.1f} us")
    sleep, _ = macro_runs.sleep_power(folder)
    refresh, _ = macro_runs.refresh_energy(folder)
    power = model.standby_power(sleep["sleep_uw"] * 1e-6, refresh["refresh_pj"] * 1e-12, interval)
    return {"traffic_duty": duty, "retention_traffic_us": traffic * 1e6, "trimmed_interval_us": interval * 1e6,
            "sleep_uw": sleep["sleep_uw"], "leakage_uw": sleep["leakage_uw"], "refresh_pj": refresh["refresh_pj"],
            "p_standby_uw": power * 1e6}


def main():
    started = time.time()
    try:
        env = spice.environment()
        folder = Path(env["folder"])
        if env["temp"] == COMPARISON_TEMP:
            print(f"model bench at {env['corner']}, {env['temp']:g} C: transistor comparison")
            found = comparison(env, folder)
        elif env["temp"] == STANDBY_TEMP:
            print(f"model bench at {env['corner']}, {env['temp']:g} C: standby power")
            found = standby(env, folder)
        else:
            raise spice.RunError(f"the model bench has no part at {env['temp']:g} C")
    except (spice.RunError, slice_run.SliceError, ValueError) as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"model bench: {time.time() - started:.0f} s, {cpu:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
