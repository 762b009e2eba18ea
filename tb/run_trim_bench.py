#!/usr/bin/env python3
"""Icarus run of the trim testbench, with its case count and failures."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/fendram_host_mux.sv", "rtl/fendram_trim.sv",
           "tb/fendram_macro_model.sv", "tb/fendram_trim_tb.sv"]
TOP = "fendram_trim_tb"

CASE = re.compile(r"case (\w+): (pass|FAIL): .*")
SUMMARY = re.compile(r"summary: (\d+) cases, (\d+) failed, (\d+) cycles")


class BenchError(Exception):
    pass


def parse(text):
    """Cases, failures and cycles from the testbench's output, checked against its case lines."""
    names, failed, summary = [], 0, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("case"):
            match = CASE.fullmatch(line)
            if not match:
                raise BenchError(f"line {number} is not a case result: {line!r}")
            if summary is not None:
                raise BenchError(f"line {number}: a case result after the summary")
            names.append(match.group(1))
            failed += match.group(2) == "FAIL"
        elif line.startswith("summary"):
            match = SUMMARY.fullmatch(line)
            if not match:
                raise BenchError(f"line {number} is not a summary: {line!r}")
            if summary is not None:
                raise BenchError(f"line {number}: a second summary")
            summary = [int(group) for group in match.groups()]
    if summary is None:
        raise BenchError("no summary line, so the simulation did not finish")
    cases, failures, cycles = summary
    if cases == 0:
        raise BenchError("the summary counts no cases")
    if cases != len(names) or failures != failed:
        raise BenchError(f"the summary gives {cases} cases and {failures} failed, "
                         f"the case lines {len(names)} and {failed}")
    if len(set(names)) != len(names):
        raise BenchError("a case name repeats")
    return {"cases": cases, "failures": failures, "cycles": cycles}


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")

    # compile
    binary = folder / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(binary)]
    command += [str(ROOT / source) for source in SOURCES]
    print(f"compiling {len(SOURCES)} sources with iverilog", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")

    # simulate, echoing each case as it ends
    print("running the testbench with vvp", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    lines = []
    with subprocess.Popen(["vvp", "-n", str(binary)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=folder) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = "\n".join(lines) + "\n"
    (folder / "vvp.log").write_text(text)
    if process.returncode != 0:
        raise BenchError(f"vvp failed with exit code {process.returncode}")
    figures = parse(text)
    print(f"vvp took {cpu:.1f} s of CPU for {figures['cycles']} cycles")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = run(folder)
    print(f"cases = {figures['cases']}")
    print(f"failures = {figures['failures']}")
    print(f"cycles = {figures['cycles']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"run_trim_bench.py: {error}")
