#!/usr/bin/env python3
"""Stimulus of the column-pair slice benches."""

import argparse
import dataclasses
from pathlib import Path

PERIOD = 20e-9
EDGE = 100e-12
HERE = Path(__file__).resolve().parent
OUTPUTS = {"retention": HERE / "stim" / "retention.sp", "cold_read": HERE / "stim" / "cold_read.sp"}

QUIET_WAITS = {"quiet10": 10e-6, "quiet40": 40e-6}
AGED_WAIT = "quiet10"
RETENTION_PARTS = ("top_zero", "bottom_one", "top_one", "bottom_zero")

# read edges from cycle start
# The word lines return at sense enable, as the macro's read enables do, so that edge costs no
# time steps of its own.
POPEN_RISE = 0.0
PRECHARGE_END = 0.3e-9
RWLB_RISE = 0.4e-9
READ_LENGTH = 1.2e-9  # SAE high, and the precharge held off

# write edges from cycle start
PULSE_START = 0.5e-9
PARK_DELAY = 0.5e-9  # WBL park after WWL is off


@dataclasses.dataclass(frozen=True)
class Timing:
    """Edges that set the slice's read and write windows, from the start of the cycle."""
    sense: float
    clear_end: float
    pulse_end: float

    @property
    def read_end(self):
        return self.sense + READ_LENGTH

    @property
    def park(self):
        return self.pulse_end + PARK_DELAY


# edges at each corner
# No slice window may be longer than the macro's. A twelve-cycle whole-macro probe, which wrote,
# read and refreshed rows 0 and 7 of both halves on the netlists of commit cb2c458, gave these
# shortest windows.
#
#   corner  read (ns)  clear (ns)  write (ns)
#   tt      0.795      1.900       2.084
#   ss      1.458      3.317       3.919
#   ff      0.524      1.383       1.486
#   sf      1.079      3.006       3.519
#   fs      1.156      2.364       2.427
#
# Each window of the slice is 90% of the macro's, and the march compares the macro's windows with
# SLICE_WINDOWS at every corner.
TIMING = {
    "tt": Timing(sense=1.36e-9, clear_end=2.32e-9, pulse_end=4.16e-9),
    "ss": Timing(sense=2.25e-9, clear_end=3.74e-9, pulse_end=7.21e-9),
    "ff": Timing(sense=1.04e-9, clear_end=1.82e-9, pulse_end=3.14e-9),
    "sf": Timing(sense=1.78e-9, clear_end=3.45e-9, pulse_end=6.58e-9),
    "fs": Timing(sense=1.72e-9, clear_end=2.71e-9, pulse_end=4.84e-9),
}

# slice windows at each corner's edges (s)
# A cold-read slice run measured the windows of the earlier edges from 50% crossings, as the march
# measures the macro's. Each window here is that one moved by as much as its edges were moved, and
# has not been measured again.
SLICE_WINDOWS = {
    "tt": {"read": 0.714e-9, "clear": 1.711e-9, "write": 1.876e-9},
    "ss": {"read": 1.310e-9, "clear": 2.986e-9, "write": 3.526e-9},
    "ff": {"read": 0.476e-9, "clear": 1.246e-9, "write": 1.342e-9},
    "sf": {"read": 0.973e-9, "clear": 2.706e-9, "write": 3.163e-9},
    "fs": {"read": 1.040e-9, "clear": 2.126e-9, "write": 2.182e-9},
}


def hardest(*corners):
    """Edges no later than those of any of the corners, for a deck that runs at all of them."""
    timings = [TIMING[corner] for corner in corners]
    return Timing(sense=min(t.sense for t in timings), clear_end=min(t.clear_end for t in timings),
                  pulse_end=min(t.pulse_end - t.clear_end for t in timings) + min(t.clear_end for t in timings))


# each corner's own supply
SUPPLY = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.62, "fs": 1.62}


def corner_timing(corner, vdd):
    """Edges of a slice run at a corner and supply.

    A run at another supply than its corner's own, which no macro run covers, takes the earliest
    edges of its corner and of every corner at that supply.
    """
    if corner not in TIMING:
        raise KeyError(f"no edges for corner {corner!r}")
    if abs(vdd - SUPPLY[corner]) < 1e-6:
        return TIMING[corner]
    same = [other for other, supply in SUPPLY.items() if abs(supply - vdd) < 1e-6]
    if not same:
        raise ValueError(f"no corner runs at {vdd} V")
    return hardest(corner, *same)


# corners of each slice deck
DECK_CORNERS = {"retention": ("ff",), "cold_read": ("ss", "sf")}

HALVES = ("T", "B")
HALF_NAMES = {"T": "top", "B": "bottom"}
BIT_NAMES = {0: "zero", 1: "one"}
ROWS = [str(row) for row in range(8)] + ["D"]

# rest levels of the driven lines
# No RWL is listed, because each follows its RWLB through an inverter.
REST = {"PRE_N": 0, "POPENT": 0, "POPENB": 0, "WEN": 0, "CLR": 0, "HT": 1, "HB": 0,
        "W0": 1, "W1": 0, "SAE": 0, "ISO": 0, "RDT": 0, "RDB": 0}
for half in HALVES:
    for row in ROWS:
        REST.update({f"{half}_RWLB{row}": 0, f"{half}_WWL{row}": 0})


def far(half):
    return "B" if half == "T" else "T"


class Schedule:
    """Level changes of every driven line, each taking one edge time."""

    def __init__(self, timing):
        self.timing = timing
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

    def setup(self, half, bit0, bit1, read):
        """Half select, write data and output latch enables, all at the start of the cycle."""
        self.set("HT", int(half == "T"), self.now)
        self.set("HB", int(half == "B"), self.now)
        self.set("W0", bit0, self.now)
        self.set("W1", bit1, self.now)
        self.set("RDT", int(read and half == "T"), self.now)
        self.set("RDB", int(read and half == "B"), self.now)

    def write(self, half, row, bit0, bit1, far_row="D"):
        """Write a row of this half from W and a row of the far half with the dummy pattern."""
        self.setup(half, bit0, bit1, read=False)
        self.pulse("WEN", PULSE_START, self.timing.park)
        self.pulse("CLR", PULSE_START, self.timing.clear_end)
        if row is not None:
            self.pulse(f"{half}_WWL{row}", PULSE_START, self.timing.pulse_end)
        self.pulse(f"{far(half)}_WWL{far_row}", PULSE_START, self.timing.pulse_end)
        self.now += PERIOD

    def refresh(self):
        """Rewrite both dummy rows in one cycle."""
        # Address the top half with W at the dummy pattern (1 in column 0, 0 in column 1), so
        # both halves' WBLs carry that pattern and both dummy WWLs can rise together.
        self.setup("T", 1, 0, read=False)
        self.pulse("WEN", PULSE_START, self.timing.park)
        self.pulse("CLR", PULSE_START, self.timing.clear_end)
        self.pulse("T_WWLD", PULSE_START, self.timing.pulse_end)
        self.pulse("B_WWLD", PULSE_START, self.timing.pulse_end)
        self.now += PERIOD

    def read(self, half, row):
        self.setup(half, self.level["W0"], self.level["W1"], read=True)
        self.pulse(f"POPEN{half}", POPEN_RISE, self.timing.read_end)
        self.pulse("PRE_N", PRECHARGE_END, self.timing.read_end)
        self.pulse(f"{half}_RWLB{row}", RWLB_RISE, self.timing.sense)
        self.pulse(f"{far(half)}_RWLBD", RWLB_RISE, self.timing.sense)
        self.pulse("SAE", self.timing.sense, self.timing.read_end)
        self.pulse("ISO", self.timing.sense, self.timing.read_end)
        self.reads.append((self.now, half, row))
        self.now += PERIOD

    def wait(self, duration):
        if duration < 0:
            raise ValueError(f"a wait of {duration:.4g} s at {self.now:.4g} s")
        self.now += duration


def write_column(schedule, zero_half):
    """Write 0 down column 0 of one half and 1 down the other, then both dummy rows.

    Column 1 holds the complement of column 0 in every row.
    """
    # Write a row of both halves in each cycle, which halves the write cycles. The far half's
    # bitline drivers carry the dummy pattern (the complement of W here), and its data row's WWL
    # rises in place of its dummy row's.
    for row in range(8):
        schedule.write(zero_half, row, 0, 1, far_row=row)
    schedule.refresh()


def read_half(schedule, half, bit, columns, alternate=0):
    """Read the 8 rows of one half, whose row 0 holds bit in column 0, and return its block entry."""
    first = schedule.now
    for row in range(8):
        schedule.read(half, row)
    return first, 8, int(half == "T"), bit, columns, alternate


def read_both(schedule, blocks, name, zero_half, columns):
    for half in HALVES:
        bit = int(half != zero_half)
        blocks[f"{name}_{HALF_NAMES[half]}_{BIT_NAMES[bit]}"] = read_half(schedule, half, bit, columns)


def build_retention(timing):
    schedule = Schedule(timing)
    blocks = {}

    # quiet waits, 0 in each half in turn
    for zero_half in HALVES:
        write_column(schedule, zero_half)
        written = schedule.now
        for name, duration in QUIET_WAITS.items():
            schedule.wait(written + duration - schedule.now)

            # read 1s against aged dummies
            # Both columns count, so each aged reference meets a 1 and a 0, and over both passes
            # each latch resolves toward either node. Column 0's 1s give the smallest splits.
            if name == AGED_WAIT:
                one_half = far(zero_half)
                blocks[f"aged{name[5:]}_{HALF_NAMES[one_half]}_one"] = read_half(schedule, one_half, 1, columns=2)

            schedule.refresh()
            read_both(schedule, blocks, name, zero_half, columns=1)

    schedule.wait(PERIOD)
    return schedule, blocks


def build_cold_read(timing):
    schedule = Schedule(timing)
    blocks = {}

    # write a checkerboard, then the dummies
    # Even rows are written from the top half and odd rows from the bottom, so every latch
    # reads a 1 and a 0 on each side and each column.
    for row in range(8):
        schedule.write(HALVES[row % 2], row, 0, 1, far_row=row)
    schedule.refresh()

    # read both halves back
    for half in HALVES:
        blocks[f"cold_{HALF_NAMES[half]}"] = read_half(schedule, half, int(half == "B"), columns=2, alternate=1)

    schedule.wait(PERIOD)
    return schedule, blocks


BUILDERS = {"retention": build_retention, "cold_read": build_cold_read}


def pwl(changes, rest):
    """PWL source of an inverting driver's input, at the complement of the line."""
    points, level = [(0.0, rest)], rest
    for time, after in changes:
        points += [(time, level), (time + EDGE, after)]
        level = after
    text = " ".join(f"{time * 1e9:.4f}n {'0' if level else '{vdd}'}" for time, level in points)
    return f"pwl({text})"


def deck(bench):
    schedule, blocks = BUILDERS[bench](hardest(*DECK_CORNERS[bench]))
    lines = [f"* {bench} stimulus, generated by benches/retention_stimulus.py; do not edit",
             f".csparam t_stop={schedule.now:.9g}",
             f".csparam period={PERIOD:.9g}"]

    # count blocks, zero the missing parts
    waits = {}
    for name in blocks:
        wait, part = name.split("_", 1)
        waits.setdefault(wait, []).append(part)
    for wait, parts in waits.items():
        lines.append(f".csparam blocks_{wait}={len(parts)}")
        if bench == "retention":
            lines += [f".csparam count_{wait}_{part}=0" for part in RETENTION_PARTS if part not in parts]
    for name, (first, count, top, bit, columns, alternate) in blocks.items():
        lines += [f".csparam first_{name}={first:.9g}", f".csparam count_{name}={count}",
                  f".csparam top_{name}={top}", f".csparam bit_{name}={bit}",
                  f".csparam columns_{name}={columns}", f".csparam alternate_{name}={alternate}"]
    for line, changes in schedule.changes.items():
        lines.append(f"v{line.lower()} {line}_IN VSS {pwl(changes, REST[line])}")
    return "\n".join(lines) + "\n", schedule


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    for bench, output in OUTPUTS.items():
        text, schedule = deck(bench)
        output.write_text(text)
        print(f"wrote {output.relative_to(HERE.parent)}: {len(schedule.reads)} reads, "
              f"{schedule.now * 1e6:.3f} us")


if __name__ == "__main__":
    main()
