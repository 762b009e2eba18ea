#!/usr/bin/env python3
"""Stimulus of the whole-macro benches."""

import dataclasses
import random
import sys
from pathlib import Path

PERIOD = 20e-9
EDGE = 100e-12

# power-up ramp with SLEEP high
RAMP = 4e-9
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

        # read back by REF
        # The inverse pass starts at word 1, so every REF changes every bit of Q, the first one
        # included, and a REF that never started scores no bit.
        order = list(range(1, 16)) + [0] if inverse else list(range(16))
        cycles += [refresh(a) for a in order]
    return cycles


def access():
    # toggle every Q bit in both halves
    words = {3: 0xFFFF, 4: 0x0000, 11: 0xFFFF, 12: 0x0000}
    cycles = [idle(), idle()] + [write(a, d) for a, d in words.items()]
    return cycles + [read(a) for a in (4, 3, 4, 11, 12, 11, 3)]


SPLIT_WORDS = {0: 0x5555, 1: 0xFFFF, 2: 0x0000, 3: 0x0001, 8: 0xAAAA, 9: 0xFFFF, 10: 0x0000, 11: 0x8000}


def split():
    cycles = [idle(), idle()] + [write(a, d) for a, d in SPLIT_WORDS.items()]

    # refresh, write a neighbour, reread
    # The neighbour's write renews the far dummy row, so the refreshed 1s meet a fresh reference.
    # The checkerboard is reread in the top half, because it also shows the 0s that REF wrote.
    for half, order in ((0, (1, 2, 3, 0)), (8, (0, 2, 3, 1))):
        cycles += [refresh(half + a) for a in order]
        neighbour = (half + order[-1]) ^ 1
        cycles += [write(neighbour, SPLIT_WORDS[neighbour]), read(half + order[-1])]
    return cycles


def clear():
    # Both writes clear their row and the far dummy row, which the deck starts at 0.7 VDD.
    return [idle(), write(0, 0xFFFF), write(8, 0xFFFF)]


def wake():
    # start asleep after a long sleep
    return [idle(sleep=1)] * 2 + [idle(), read(5)]


def fallback():
    # The replica starts at 0 V and SLEEP is never released, so the first write ends through the
    # fallback. The cycles after it write the other half, read both words, and rewrite and reread
    # the first.
    return [idle(), write(0, 0x5555), write(9, 0xAAAA), read(0), read(9), write(0, 0xAAAA), read(0)]


def power():
    # Every word starts with the checkerboard. Each write stores the inverse in the top half and
    # each read takes the bottom half, so D and every Q bit change in every operation.
    cycles = [idle(), idle()]
    for row in (6, 7) + tuple(range(8)):
        cycles += [write(row, checkerboard(row, inverse=True)), read(row + 8)]
    return cycles


SEQUENCES = {"march": march, "access": access, "split": split, "clear": clear, "wake": wake, "power": power,
             "fallback": fallback}

# wake releases as (edge, lead time)
# The late release falls just inside 6 ns of edge 2, so the read waits for edge 3 (t_wake). The
# early one falls 6 ns before the read's edge, which leaves the replica rewrite the least time.
WAKE_RELEASES = {"late": (2, 5.9e-9), "early": (3, 6.0e-9)}

# words stored at the start
INITIAL = {"wake": {5: 0x5A3C}, "power": {addr: checkerboard(addr) for addr in range(16)}}

# runs that power up with SLEEP low, so nothing rewrites the replica before the first edge
POWER_UP_AWAKE = {"fallback"}

# runs whose Q starts inverted
Q_START = {"march", "fallback"}

# warm-up cycles left unmeasured
WARMUP = {"power": 6}
ONE_LEVEL = 0.45  # drooped written 1 (share of VDD)


def initial_conditions(words):
    """Lines that set the words' storage nodes, both dummy rows, and Q at the first word's inverse."""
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


Q_HOLD = 2e-9  # past the end of the ramp


def q_start(word):
    """Sources that hold Q at the inverse of word through the ramp, then let go.

    An initial condition on Q would not survive a ramp from 0 V. Each source is a 10 mS
    conductance to the level, far stronger than the output latch, until Q_HOLD after the ramp.
    """
    lines = []
    for bit in range(16):
        level = "0" if word >> bit & 1 else "v(vdd)"
        lines.append(f"bqpreset{bit} q{bit} 0 i=(time < {{t_ramp+{Q_HOLD:.6g}}}) ? (v(q{bit}) - {level}) * 0.01 : 0")
    return lines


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


def input_sources(cycles, clock_edges=None, sleep=None, awake=False):
    """Lines for the ramp length and a PWL source on each input pin of the harness.

    The clock stops low after clock_edges rising edges. SLEEP is high through the ramp, and a
    given sleep replaces its source.
    """
    clock_edges = len(cycles) + 1 if clock_edges is None else clock_edges
    clock = [(0, 0)]
    for index in range(clock_edges):
        rise = edge_time(index)
        clock += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
    lines = [f".param t_ramp={RAMP:.6g}", f"vclk in_clk 0 {pwl(clock)}"]
    for pin, values in levels(cycles).items():
        if pin == "sleep" and sleep is not None:
            lines.append(f"vsleep in_sleep 0 {sleep}")
            continue
        first = 1 if pin == "sleep" and not awake else values[0]
        points, last = [(0, first)], first
        for index, value in enumerate(values):
            if value != last:
                change = edge_time(index) - PERIOD / 2
                points += [(change, last), (change + EDGE, value)]
                last = value
        lines.append(f"v{pin} in_{pin} 0 {pwl(points)}")
    return lines


def deck(name):
    cycles = SEQUENCES[name]()
    stop = edge_time(len(cycles))
    lines = [f"* {name} stimulus, generated by benches/stimulus.py; do not edit", f".param t_stop={stop:.6g}", f".csparam t_stop={stop:.6g}",
             f".csparam t_warm={edge_time(WARMUP.get(name, 0)):.6g}"]
    lines += initial_conditions(INITIAL[name]) if name in INITIAL else []
    if name in Q_START:
        lines += q_start(first_read(cycles))
    if name == "wake":
        # one SLEEP source, moved by alterparam
        lines += [f".param t_release={release_time('late'):.6g}"]
        lines += [f".csparam t_release_{case}={release_time(case):.6g}" for case in WAKE_RELEASES]
        sleep = f"pwl(0 {{vdd}} {{t_release}} {{vdd}} {{t_release+{EDGE:.6g}}} 0)"
        lines += input_sources(cycles, sleep=sleep)
    else:
        lines += input_sources(cycles, awake=name in POWER_UP_AWAKE)
    return "\n".join(lines) + "\n"


def main(names):
    for name in names or SEQUENCES:
        path = HERE / "stim" / f"{name}.sp"
        path.write_text(deck(name))
        print(f"wrote {path.relative_to(HERE.parent)}")


if __name__ == "__main__":
    main(sys.argv[1:])
