#!/usr/bin/env python3
"""Stimulus of the whole-macro benches."""

import dataclasses
import random
import sys
from pathlib import Path

PERIOD = 20e-9
EDGE = 100e-12
HERE = Path(__file__).resolve().parent


@dataclasses.dataclass(frozen=True)
class Cycle:
    en: int = 0
    we: int = 0
    ref: int = 0
    addr: int = 0
    data: int = 0
    sleep: int = 0

    @property
    def reads(self):
        return self.en and not self.sleep and (self.ref or not self.we)


def write(addr, data):
    return Cycle(en=1, we=1, addr=addr, data=data)


def read(addr):
    return Cycle(en=1, addr=addr)


def refresh(addr):
    return Cycle(en=1, ref=1, addr=addr)


def idle(sleep=0):
    return Cycle(sleep=sleep)


def checkerboard(addr, inverse=False):
    word = 0x5555 if addr % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def march():
    cycles = [idle(), idle()]
    for inverse in (False, True):
        cycles += [write(a, checkerboard(a, inverse)) for a in range(16)]

        # read each word by REF, which also writes it back
        # The inverse pass starts at word 1, so every REF changes every bit of Q, the first
        # one's included, and a REF that never started scores no bit.
        order = list(range(1, 16)) + [0] if inverse else list(range(16))
        cycles += [refresh(a) for a in order]
    return cycles


def access():
    # every Q bit rises and falls, in both halves
    words = {3: 0xFFFF, 4: 0x0000, 11: 0xFFFF, 12: 0x0000}
    cycles = [idle(), idle()] + [write(a, d) for a, d in words.items()]
    return cycles + [read(a) for a in (4, 3, 4, 11, 12, 11, 3)]


SPLIT_WORDS = {0: 0x5555, 1: 0xFFFF, 2: 0x0000, 3: 0x0001, 8: 0xAAAA, 9: 0xFFFF, 10: 0x0000, 11: 0x8000}


def split():
    cycles = [idle(), idle()] + [write(a, d) for a, d in SPLIT_WORDS.items()]

    # read each half by REF, then write a neighbour and read the last word refreshed
    # The neighbour's write renews the far dummy row, so the refreshed 1s meet a fresh reference.
    # The checkerboard is read back in the top half, because it also shows the 0s that REF wrote.
    for half, order in ((0, (1, 2, 3, 0)), (8, (0, 2, 3, 1))):
        cycles += [refresh(half + a) for a in order]
        neighbour = (half + order[-1]) ^ 1
        cycles += [write(neighbour, SPLIT_WORDS[neighbour]), read(half + order[-1])]
    return cycles


def clear():
    # each write clears its row and the far dummy row, whose cells start at 0.7 VDD
    return [idle(), write(0, 0xFFFF), write(8, 0xFFFF)]


def wake():
    # the run starts asleep, from the state of a long sleep that INITIAL and the deck's conditions give
    return [idle(sleep=1)] * 2 + [idle(), read(5)]


def fallback():
    # the replica starts at 0 V and SLEEP is never released, so the first write ends through the fallback
    return [idle(), write(3, 0xA5C3), write(12, 0x3C5A), read(12)]


def power(seed=7, count=12):
    generator = random.Random(seed)
    cycles = [idle(), idle()] + [write(a, checkerboard(a)) for a in range(4)]
    for index in range(count):
        addr = generator.randrange(16)
        cycles.append(write(addr, generator.randrange(1 << 16)) if index % 2 else read(addr))
    return cycles


SEQUENCES = {"march": march, "access": access, "split": split, "clear": clear, "wake": wake, "power": power,
             "fallback": fallback}

# SLEEP releases of the wake runs: the edge they come before, and how long before it
# The late release falls just inside 6 ns of edge 2, so the read waits for edge 3 (t_wake). The
# early one falls exactly 6 ns before the read's edge, which leaves the replica rewrite least time.
WAKE_RELEASES = {"late": (2, 5.9e-9), "early": (3, 6.0e-9)}

# words that a run starts with, set by initial conditions on the storage nodes
INITIAL = {"wake": {5: 0x5A3C}}

# runs whose Q starts at the inverse of their first read, so the first read changes every bit
Q_START = {"march", "fallback"}

# cycles that a power measurement leaves out at the start
WARMUP = {"power": 6}
ONE_LEVEL = 0.45  # share of VDD: a written 1 after some droop


def initial_conditions(words):
    """Storage nodes of the given words and of both dummy rows, and Q at the inverse of the first word."""
    lines = []
    for addr, word in words.items():
        half, row = "tb"[addr >> 3], addr & 7
        for bit in range(16):
            level = f"{{{ONE_LEVEL}*vdd}}" if word >> bit & 1 else "0"
            lines.append(f".ic v(xdut.xarr{half}.xp{bit // 2}_xc{row}{bit % 2}_sn)={level}")
    for half in "tb":
        for bit in range(16):
            level = "0" if bit % 2 else f"{{{ONE_LEVEL}*vdd}}"
            lines.append(f".ic v(xdut.xarr{half}.xp{bit // 2}_xcd{bit % 2}_sn)={level}")
    return lines + q_start(next(iter(words.values())))


def q_start(word):
    """Q at the inverse of word."""
    return [f".ic v(q{bit})={'0' if word >> bit & 1 else '{vdd}'}" for bit in range(16)]


def first_read(cycles):
    """The word that the first reading cycle puts on Q."""
    memory = {}
    for cycle in cycles:
        if cycle.reads:
            return memory[cycle.addr]
        if cycle.en and not cycle.sleep and cycle.we:
            memory[cycle.addr] = cycle.data
    raise ValueError("no read")


def release_time(case):
    edge, before = WAKE_RELEASES[case]
    return edge_time(edge) - before


def edge_time(index):
    """Rising clock edge of cycle index."""
    return PERIOD * (index + 1)


def levels(cycles):
    """Each input pin's level in every cycle, set half a period before its edge."""
    pins = {"en": [], "we": [], "ref": [], "sleep": []}
    pins.update({f"a{bit}": [] for bit in range(4)})
    pins.update({f"d{bit}": [] for bit in range(16)})
    for cycle in cycles:
        for name in ("en", "we", "ref", "sleep"):
            pins[name].append(getattr(cycle, name))
        for bit in range(4):
            pins[f"a{bit}"].append(cycle.addr >> bit & 1)
        for bit in range(16):
            pins[f"d{bit}"].append(cycle.data >> bit & 1)
    return pins


def pwl(points):
    text = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({text})"


def deck(name):
    cycles = SEQUENCES[name]()
    stop = edge_time(len(cycles))
    lines = [f"* {name} stimulus, generated by benches/stimulus.py; do not edit", f".param t_stop={stop:.6g}", f".csparam t_stop={stop:.6g}",
             f".csparam t_warm={edge_time(WARMUP.get(name, 0)):.6g}"]
    lines += initial_conditions(INITIAL[name]) if name in INITIAL else []
    if name in Q_START:
        lines += q_start(first_read(cycles))
    clock = [(0, 0)]
    for index in range(len(cycles) + 1):
        rise = edge_time(index)
        clock += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
    lines.append(f"vclk in_clk 0 {pwl(clock)}")
    for pin, values in levels(cycles).items():
        if name == "wake" and pin == "sleep":
            # one source for both runs, which the deck moves with alterparam
            lines += [f".param t_release={release_time('late'):.6g}"]
            lines += [f".csparam t_release_{case}={release_time(case):.6g}" for case in WAKE_RELEASES]
            lines.append(f"vsleep in_sleep 0 pwl(0 {{vdd}} {{t_release}} {{vdd}} {{t_release+{EDGE:.6g}}} 0)")
            continue
        points, last = [(0, values[0])], values[0]
        for index, value in enumerate(values):
            if value != last:
                change = edge_time(index) - PERIOD / 2
                points += [(change, last), (change + EDGE, value)]
                last = value
        lines.append(f"v{pin} in_{pin} 0 {pwl(points)}")
    return "\n".join(lines) + "\n"


def main(names):
    for name in names or SEQUENCES:
        path = HERE / "stim" / f"{name}.sp"
        path.write_text(deck(name))
        print(f"wrote {path.relative_to(HERE.parent)}")


if __name__ == "__main__":
    main(sys.argv[1:])
