#!/usr/bin/env python3
"""Stimulus of the retention bench."""

import argparse
from pathlib import Path

PERIOD = 20e-9
EDGE = 100e-12
HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "stim" / "retention.sp"

QUIET_WAITS = {"quiet10": 10e-6, "quiet40": 40e-6}

# read cycle edges, from the start of the cycle
POPEN_RISE = 0.0
PRECHARGE_END = 0.3e-9
RWLB_RISE = 0.4e-9
SENSE = 1.6e-9
SENSE_END = 2.5e-9
READ_END = 2.8e-9

# write cycle edges: clear window, data, then park once WWL is off
PULSE_START = 0.5e-9
CLEAR_END = 0.9e-9
PULSE_END = 2.5e-9
PARK = 3.0e-9

HALVES = ("T", "B")
ROWS = [str(row) for row in range(8)] + ["D"]

# rest levels of the driven lines; each RWL follows its RWLB through an inverter
REST = {"PRE_N": 0, "POPENT": 0, "POPENB": 0, "WEN": 0, "CLR": 0, "HT": 1, "HB": 0,
        "W0": 1, "W1": 0, "SAE": 0, "ISO": 0, "RDT": 0, "RDB": 0}
for half in HALVES:
    for row in ROWS:
        REST.update({f"{half}_RWLB{row}": 0, f"{half}_WWL{row}": 0})


def far(half):
    return "B" if half == "T" else "T"


class Schedule:
    """Level changes of every driven line, each taking one edge time."""

    def __init__(self):
        self.changes = {line: [] for line in REST}
        self.level = dict(REST)
        self.now = PERIOD
        self.reads = []

    def set(self, line, level, time):
        if self.level[line] == level:
            return
        changes = self.changes[line]
        if changes and time < changes[-1][0] + EDGE:
            raise ValueError(f"{line} changes again at {time:.4g} s before its last edge ends")
        changes.append((time, level))
        self.level[line] = level

    def pulse(self, line, start, stop):
        self.set(line, 1 - REST[line], self.now + start)
        self.set(line, REST[line], self.now + stop)

    def setup(self, half, bit0, bit1):
        """Half select and write data, half a period before the cycle."""
        time = self.now - PERIOD / 2
        self.set("HT", int(half == "T"), time)
        self.set("HB", int(half == "B"), time)
        self.set("W0", bit0, time)
        self.set("W1", bit1, time)

    def enable_output(self, half):
        """Read enables of the output latch, set at the start of the cycle."""
        self.set("RDT", int(half == "T"), self.now)
        self.set("RDB", int(half == "B"), self.now)

    def write(self, half, row, bit0, bit1):
        """Write a row and the far half's dummy row together."""
        self.setup(half, bit0, bit1)
        self.enable_output(None)
        self.pulse("WEN", PULSE_START, PARK)
        self.pulse("CLR", PULSE_START, CLEAR_END)
        if row is not None:
            self.pulse(f"{half}_WWL{row}", PULSE_START, PULSE_END)
        self.pulse(f"{far(half)}_WWLD", PULSE_START, PULSE_END)
        self.now += PERIOD

    def refresh(self, half):
        """Rewrite the far dummy row alone, ahead of a read of this half."""
        self.write(half, None, 1, 1)

    def read(self, half, row):
        self.setup(half, self.level["W0"], self.level["W1"])
        self.enable_output(half)
        self.pulse(f"POPEN{half}", POPEN_RISE, READ_END)
        self.pulse("PRE_N", PRECHARGE_END, READ_END)
        self.pulse(f"{half}_RWLB{row}", RWLB_RISE, SENSE_END)
        self.pulse(f"{far(half)}_RWLBD", RWLB_RISE, SENSE_END)
        self.pulse("SAE", SENSE, READ_END)
        self.pulse("ISO", SENSE, READ_END)
        self.reads.append((self.now, half, row))
        self.now += PERIOD

    def wait(self, duration):
        if duration < 0:
            raise ValueError(f"a wait of {duration:.4g} s at {self.now:.4g} s")
        self.now += duration


def cells():
    return [(half, row) for half in HALVES for row in range(8)]


def write_column(schedule, bit):
    for half, row in cells():
        schedule.write(half, row, bit, 1 - bit)


def read_column(schedule, bit):
    """Read column 0 one half at a time, each half after a fresh far dummy row."""
    start, before = schedule.now, len(schedule.reads)
    for half in HALVES:
        schedule.refresh(half)
        for row in range(8):
            schedule.read(half, row)
    reads = schedule.reads[before:]
    top = sum(1 for read in reads if read[1] == "T")
    return start, len(reads), top, bit


def build():
    schedule = Schedule()
    blocks = {}

    # quiet waits: each state is written once and read after both waits
    for bit, word in ((1, "one"), (0, "zero")):
        write_column(schedule, bit)
        written = schedule.now
        for name, duration in QUIET_WAITS.items():
            schedule.wait(written + duration - schedule.now)
            blocks[f"{name}_{word}"] = read_column(schedule, bit)

    schedule.wait(PERIOD)
    return schedule, blocks


def pwl(changes, rest):
    """Source of an inverting driver, so at the complement of the line."""
    points, level = [(0.0, rest)], rest
    for time, after in changes:
        points += [(time, level), (time + EDGE, after)]
        level = after
    text = " ".join(f"{time * 1e9:.4f}n {'0' if level else '{vdd}'}" for time, level in points)
    return f"pwl({text})"


def deck():
    schedule, blocks = build()
    lines = ["* retention stimulus, generated by benches/retention_stimulus.py; do not edit",
             f".csparam t_stop={schedule.now:.9g}",
             f".csparam period={PERIOD:.9g}"]
    for name, (start, count, top, bit) in blocks.items():
        lines += [f".csparam start_{name}={start:.9g}", f".csparam count_{name}={count}",
                  f".csparam top_{name}={top}", f".csparam bit_{name}={bit}"]
    for line, changes in schedule.changes.items():
        lines.append(f"v{line.lower()} {line}_IN VSS {pwl(changes, REST[line])}")
    return "\n".join(lines) + "\n", schedule


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    text, schedule = deck()
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(HERE.parent)}: {len(schedule.reads)} reads, "
          f"{schedule.now * 1e6:.3f} us")


if __name__ == "__main__":
    main()
