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
    """What the trim stores for a part of this retention: half its longest passing code."""
    top = 2 ** code_bits - 1
    longest = min(int(retention // step), top)
    if longest < 2:
        raise spice.RunError(f"a retention of {retention:.4g} s passes code {longest}, which fails the trim")
    if longest == top:
        return top * step
    return (longest // 2) * step


def latch_offset_sigma(env, folder):
    """Sigma of the sense latch's offset from the offset search at a few fixed seeds."""
    source = (ROOT / "benches" / "offset.sp").read_text().splitlines()
    body = [line for line in source[1:] if not line.startswith(".include") and not line.startswith(".param vdd")]
    offsets = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        text = cell_runs.header(env, mismatch=True, seed=seed) + "\n".join(body) + "\n"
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


def transistor_retention(results):
    """Wait at which the first failing bit's split crosses 0, interpolated between its reads."""
    timed = [result for result in results if result["row"] != 7]
    best = None
    for bit in (0, 1):
        points = [(result["wait"], result["split_mv"][result["expected"].index(bit)]) for result in timed]
        for (wait_before, split_before), (wait, split) in zip(points, points[1:]):
            if split <= 0 < split_before:
                crossing = wait_before + (wait - wait_before) * split_before / (split_before - split)
                if best is None or crossing < best[0]:
                    best = (crossing, bit)
                break
        if points and points[0][1] <= 0:
            best = (0.0, bit)
    return best


def comparison(env, folder):
    duty, _ = macro_runs.traffic_duty(folder)
    print(f"macro: back-to-back writes of 0x0000 hold a WBL low for {duty:.3f} of each cycle")
    curves = cell_runs.characterise(env, CURVE_TEMPS, folder)
    hot = curves[COMPARISON_TEMP]
    prediction, bit = model.cell_retention(hot, 0.0, LONGEST)
    if not np.isfinite(prediction) or prediction <= 0:
        raise spice.RunError(f"the model gives a quiet retention of {prediction} s at {COMPARISON_TEMP} C")
    print(f"model: quiet retention {prediction * 1e6:.1f} us at {COMPARISON_TEMP} C, set by a stored {bit}")

    # transistors
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    results, steps = slice_run.run(env, prediction, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    for result in results:
        print(f"read after {result['wait'] * 1e6:9.1f} us: {result['half']} row {result['row']}, "
              f"bits {result['bits']} of {result['expected']}, splits "
              + " ".join(f"{value:.1f}" for value in result["split_mv"]) + " mV")
    if any(any(result["wrong"]) for result in results if result["row"] == 7):
        raise spice.RunError("a fresh read of the retention transient is wrong")
    measured = transistor_retention(results)
    waits = slice_run.waits(prediction)
    if measured is None:
        # no bit failed: the transistors hold at least to the last wait
        measured = (waits[-1], None)
        print("transistors: no read failed up to the last wait, so the error below is a lower bound")
    elif measured[0] == 0.0:
        measured = (waits[0], measured[1])
        print("transistors: the first timed read failed, so the error below is a lower bound")
    error = abs(prediction - measured[0]) / measured[0] * 100

    # mismatch and bit errors
    read_vt, leak_log = read_device_sigma(env, hot, folder)
    latch = latch_offset_sigma(env, folder)
    spread = model.Mismatch(read_vt=read_vt, latch=latch, leak_log=leak_log)
    traffic, traffic_bit = model.cell_retention(hot, duty, LONGEST)
    interval = model.interval_at(hot, duty, spread, ERROR_TARGET, LONGEST)

    curve = {}
    for temp, cell in curves.items():
        curve[temp] = {"quiet_s": model.cell_retention(cell, 0.0, LONGEST)[0],
                       "traffic_s": model.cell_retention(cell, duty, LONGEST)[0],
                       "interval_s": model.interval_at(cell, duty, spread, ERROR_TARGET, LONGEST)}
    (Path(folder) / "model.json").write_text(json.dumps(
        {"corner": env["corner"], "prediction_s": prediction, "transistor_s": measured[0],
         "curve": {str(temp): values for temp, values in curve.items()},
         "reads": [{key: value for key, value in result.items()} for result in results]},
        indent=1, default=float))

    step, code_bits = trim_parameters()
    print(f"model: split sigma from read device {read_vt * 1e3:.2f} mV and latch {latch * 1e3:.2f} mV, "
          f"leakage log sigma {leak_log:.3f}")
    print(f"trim: {traffic / step:.1f} steps of {step * 1e6:g} us below the retention under traffic")
    return {"retention_model_us": prediction * 1e6, "retention_transistor_us": measured[0] * 1e6,
            "retention_error_pct": error, "transient_steps": steps, "transient_cpu_s": cpu,
            "retention_traffic_us": traffic * 1e6, "traffic_duty": duty,
            "interval_error_1e6_us": interval * 1e6, "read_vt_sigma_mv": read_vt * 1e3,
            "latch_sigma_mv": latch * 1e3, "trim_steps_below_retention": traffic / step}


def standby(env, folder):
    """Sleep power and refresh energy at the corner, with the interval that the trim stores at 85 C."""
    duty, _ = macro_runs.traffic_duty(folder, temp=COMPARISON_TEMP)
    hot = cell_runs.characterise(env, (COMPARISON_TEMP,), folder)[COMPARISON_TEMP]
    traffic, _ = model.cell_retention(hot, duty, LONGEST)
    step, code_bits = trim_parameters()
    interval = trimmed_interval(traffic, step, code_bits)
    print(f"model: {traffic * 1e6:.1f} us under traffic at {COMPARISON_TEMP} C, so the trim stores {interval * 1e6:.1f} us")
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
