#!/usr/bin/env python3
"""Standby power at the corner of the environment."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_runs  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("interval", type=float, help="refresh interval in seconds")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --folder or run from a signoff command bench")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        print(f"sleep run at {corner}", flush=True)
        sleep, sleep_cpu = macro_runs.sleep_power(Path(folder))
        print(f"refresh run at {corner}", flush=True)
        refresh, refresh_cpu = macro_runs.refresh_energy(Path(folder))
        standby = macro_runs.p_standby_uw(sleep["sleep_uw"], refresh["refresh_pj"], arguments.interval)
    except (macro_runs.RunError, ValueError) as error:
        print(f"standby probe failed: {error}", file=sys.stderr)
        return 1

    print(f"sleep_uw = {sleep['sleep_uw']:.6g}")
    print(f"leakage_uw = {sleep['leakage_uw']:.6g}")
    print(f"clock_pin_uw = {sleep['sleep_uw'] - sleep['leakage_uw']:.6g}")
    print(f"refresh_pj = {refresh['refresh_pj']:.6g}")
    print(f"idle_pj = {refresh['idle_pj']:.6g}")
    print(f"interval_us = {arguments.interval * 1e6:.6g}")
    print(f"p_standby_uw = {standby:.6g}")
    print(f"sleep_cpu_s = {sleep_cpu:.1f}")
    print(f"refresh_cpu_s = {refresh_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
