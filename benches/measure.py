#!/usr/bin/env python3
"""Figures of the whole-macro benches."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402

SAMPLE_BEFORE_EDGE = 0.2e-9
WWL_OFF = 0.3  # V, well below the write device's threshold at every corner
WBL_RELEASE = 0.1  # share of VDD


class MeasureError(Exception):
    pass


def load(path):
    """The columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} names")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) >= 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(table, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no vector {name}")


def value_at(table, name, time):
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:.4g} s is outside the run")
    return float(np.interp(time, times, column(table, name)))


def crossings(table, name, level, rising, start=-math.inf, stop=math.inf):
    """Times at which a vector crosses level in one direction, between start and stop."""
    times, values = table["time"], column(table, name)
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) != rising:
            continue
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= time <= stop:
            found.append(float(time))
    return found


def supply(table):
    """VDD at the end of the run, after the power-up ramp."""
    return value_at(table, "vdd", table["time"][-1])


def expected_words(cycles, initial=None):
    """The word that each reading cycle must put on Q, by cycle index."""
    memory, words = dict(initial or {}), {}
    for index, cycle in enumerate(cycles):
        if not cycle.en or cycle.sleep:
            continue
        if cycle.reads:
            if cycle.addr not in memory:
                raise MeasureError(f"cycle {index} reads word {cycle.addr}, which was never written")
            words[index] = memory[cycle.addr]
        elif cycle.we:
            memory[cycle.addr] = cycle.data
    return words


def sampled_word(table, time, vdd):
    return sum((value_at(table, f"q{bit}", time) > vdd / 2) << bit for bit in range(16))


def bits_correct(table, cycles):
    """Bits of Q that match the stored word at the end of every reading cycle, REF included."""
    vdd, correct = supply(table), 0
    for index, word in expected_words(cycles).items():
        got = sampled_word(table, stimulus.edge_time(index + 1) - SAMPLE_BEFORE_EDGE, vdd)
        correct += 16 - bin(got ^ word).count("1")
    return correct


def wbl_margin(table, cycles):
    """Smallest time from the last WWL off to the WBL release, over every write and refresh.

    The last WWL off is the later of the row's and the far dummy's WWL falling below WWL_OFF.
    The release is the far half's odd WBL, which holds the dummy 0 through every pulse, rising
    through WBL_RELEASE of VDD.
    """
    vdd, margins = supply(table), []
    for index, cycle in enumerate(cycles):
        if not cycle.en or cycle.sleep or not (cycle.we or cycle.ref):
            continue
        half, far = ("t", "b") if cycle.addr < 8 else ("b", "t")
        edge = stimulus.edge_time(index)
        offs = []
        for line in (f"{far}_wwld", f"{half}_wwl{cycle.addr & 7}"):
            rise = crossings(table, line, vdd / 2, True, edge, edge + stimulus.PERIOD)
            off = crossings(table, line, WWL_OFF, False, rise[0], edge + stimulus.PERIOD) if rise else []
            if not off:
                raise MeasureError(f"cycle {index}: {line} never rose and fell")
            offs.append(off[0])
        release = crossings(table, f"{far}_wbl1", WBL_RELEASE * vdd, True, min(offs) - 2e-9, edge + stimulus.PERIOD)
        if not release:
            raise MeasureError(f"cycle {index}: the far odd WBL was never released")
        margins.append(release[0] - max(offs))
    if not margins:
        raise MeasureError("no write or refresh cycle")
    return min(margins)


def windows(table, cycles):
    """Shortest read, clear and write windows of the run in seconds, from 50% crossings.

    read    addressed row's RWL falling to SAE rising
    clear   later of the row's and the far dummy's WWL rising to CLR falling
    write   CLR falling to the earlier of those WWLs falling
    """
    vdd, found = supply(table), {"read": [], "clear": [], "write": []}
    for index, cycle in enumerate(cycles):
        if not cycle.en or cycle.sleep:
            continue
        half, far = ("t", "b") if cycle.addr < 8 else ("b", "t")
        edge, end = stimulus.edge_time(index), stimulus.edge_time(index + 1)
        if cycle.reads:
            fall = crossings(table, f"{half}_rwl{cycle.addr & 7}", vdd / 2, False, edge, end)
            if not fall:
                raise MeasureError(f"cycle {index}: {half}_rwl{cycle.addr & 7} never fell")
            sae = crossings(table, "sae", vdd / 2, True, fall[0], end)
            if not sae:
                raise MeasureError(f"cycle {index}: SAE never rose after the read word line fell")
            found["read"].append(sae[0] - fall[0])
        if cycle.we or cycle.ref:
            rises, falls = [], []
            for line in (f"{half}_wwl{cycle.addr & 7}", f"{far}_wwld"):
                rise = crossings(table, line, vdd / 2, True, edge, end)
                fall = crossings(table, line, vdd / 2, False, rise[0], end) if rise else []
                if not fall:
                    raise MeasureError(f"cycle {index}: {line} never rose and fell")
                rises.append(rise[0])
                falls.append(fall[0])
            clear = crossings(table, "clr", vdd / 2, False, edge, end)
            if not clear:
                raise MeasureError(f"cycle {index}: the clear never ended")
            found["clear"].append(clear[0] - max(rises))
            found["write"].append(min(falls) - clear[0])
    for name, values in found.items():
        if not values:
            raise MeasureError(f"no cycle gives a {name} window")
    return {name: min(values) for name, values in found.items()}


def slice_windows(corner):
    """The column-pair slice's windows at a corner, from the table of its measured schedule."""
    import retention_stimulus
    if corner not in retention_stimulus.SLICE_WINDOWS:
        raise MeasureError(f"no slice windows for corner {corner!r}")
    return retention_stimulus.SLICE_WINDOWS[corner]


def clock_to_q(table, cycles):
    """Largest delay from CLK rising at 50% to a toggling Q bit's last 50% crossing in that cycle."""
    vdd, worst, previous = supply(table), None, None
    words = expected_words(cycles)
    for index in sorted(words):
        word = words[index]
        if previous is not None and word != previous:
            edge = stimulus.edge_time(index)
            clock = crossings(table, "clk", vdd / 2, True, edge - 1e-9, edge + 2e-9)
            if not clock:
                raise MeasureError(f"cycle {index}: no rising clock edge")
            for bit in range(16):
                if (word ^ previous) >> bit & 1:
                    rising = bool(word >> bit & 1)
                    found = crossings(table, f"q{bit}", vdd / 2, rising, clock[0], edge + stimulus.PERIOD)
                    if not found:
                        raise MeasureError(f"cycle {index}: Q{bit} never {'rose' if rising else 'fell'}")
                    delay = found[-1] - clock[0]
                    worst = delay if worst is None else max(worst, delay)
        previous = word
    if worst is None:
        raise MeasureError("no read toggled a Q bit")
    return worst


def split(table, cycles, top="t_rbl{bit}", bottom="b_rbl{bit}"):
    """Smallest split between data and reference inputs as SAE rises through 50%, over every read bit.

    The inputs are the RBLs unless top and bottom name another pair of per-column vectors.
    """
    vdd, worst = supply(table), None
    for index, word in expected_words(cycles).items():
        edge = stimulus.edge_time(index)
        sae = crossings(table, "sae", vdd / 2, True, edge, edge + stimulus.PERIOD)
        if not sae:
            raise MeasureError(f"cycle {index}: SAE never rose")
        data_side, reference_side = (top, bottom) if cycles[index].addr < 8 else (bottom, top)
        for bit in range(16):
            data = value_at(table, data_side.format(bit=bit), sae[0])
            reference = value_at(table, reference_side.format(bit=bit), sae[0])
            margin = reference - data if word >> bit & 1 else data - reference
            worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasureError("no read")
    return worst


def clear_level(table, cycles):
    """Highest storage level of a cell being written 1 when CLR falls through 50%.

    The cells are the saved ones of the written row whose new bit is 1 (vectors HALF_rROW_cBIT)
    and the saved even cells of the far dummy row (vectors HALF_d_cBIT), which the same pulse
    writes 1.
    """
    vdd, worst = supply(table), None
    for index, cycle in enumerate(cycles):
        if not cycle.en or cycle.sleep or not cycle.we or cycle.ref:
            continue
        edge = stimulus.edge_time(index)
        end = crossings(table, "clr", vdd / 2, False, edge, edge + stimulus.PERIOD)
        if not end:
            raise MeasureError(f"cycle {index}: the clear never ended")
        half, far, row = ("t", "b", cycle.addr) if cycle.addr < 8 else ("b", "t", cycle.addr - 8)
        names = [f"{half}_r{row}_c{bit}" for bit in range(16) if cycle.data >> bit & 1]
        names += [f"{far}_d_c{bit}" for bit in range(0, 16, 2)]
        levels = [value_at(table, name, end[0]) for name in names if name in table]
        if not levels:
            raise MeasureError(f"cycle {index}: no storage node of a written 1 was saved")
        worst = max(levels) if worst is None else max(worst, max(levels))
    if worst is None:
        raise MeasureError("no write cycle")
    return worst


def first_read_after_release(table, cycles, initial=None):
    """VDD, the time SLEEP falls through 50%, and the index and word of the first read after it."""
    vdd = supply(table)
    release = crossings(table, "sleep", vdd / 2, False)
    if not release:
        raise MeasureError("SLEEP never fell")
    words = expected_words(cycles, initial)
    first = min((index for index in words if stimulus.edge_time(index) > release[0]), default=None)
    if first is None:
        raise MeasureError("no read after SLEEP fell")
    return vdd, release[0], first, words[first]


def wake_time(table, cycles, initial=None):
    """From SLEEP falling through 50% to the last Q crossing of the first read after it, with Q then correct."""
    vdd, release, first, word = first_read_after_release(table, cycles, initial)
    end = stimulus.edge_time(first + 1) - SAMPLE_BEFORE_EDGE
    if sampled_word(table, end, vdd) != word:
        raise MeasureError(f"the first read after SLEEP gave {sampled_word(table, end, vdd):#06x}, not {word:#06x}")
    settled = release
    for bit in range(16):
        for rising in (True, False):
            settled = max([settled] + crossings(table, f"q{bit}", vdd / 2, rising, release, end))
    return settled - release


def rewrite_margin(table, cycles, initial=None):
    """From the replica's write word line falling below WWL_OFF after SLEEP falls to the first read's edge."""
    vdd, release, first, _word = first_read_after_release(table, cycles, initial)
    edge = stimulus.edge_time(first)
    rise = crossings(table, "wwlr", vdd / 2, True, release, edge + stimulus.PERIOD)
    if not rise:
        raise MeasureError("the replica was not rewritten after SLEEP fell")
    fall = crossings(table, "wwlr", WWL_OFF, False, rise[0], edge + stimulus.PERIOD)
    if not fall:
        raise MeasureError("the replica's write word line never fell after its rewrite")
    return edge - fall[0]


def fallback_cycle(table, cycles):
    """VDD, the index of the first operation, the next rising CLK edge, and the rise of the
    fallback chain's output (TO8) in that operation's cycle."""
    vdd = supply(table)
    first = next((index for index, cycle in enumerate(cycles) if cycle.en and not cycle.sleep), None)
    if first is None:
        raise MeasureError("no operation")
    edge, following = stimulus.edge_time(first), stimulus.edge_time(first + 1)
    fallback = crossings(table, "to8", vdd / 2, True, edge, following)
    if not fallback:
        raise MeasureError(f"cycle {first}: the fallback chain never fired")
    clock = crossings(table, "clk", vdd / 2, True, following - 1e-9, following + 2e-9)
    if not clock:
        raise MeasureError(f"cycle {first + 1}: no rising clock edge")
    return vdd, first, clock[0], fallback[0]


def fallback_clear(table, cycles):
    """From the end of the cycle flag's clear in the first operation's cycle to the next rising CLK edge.

    That cycle must end through the fallback: the replica's trip may not rise before the end of
    the fallback chain (TO8), and ACT must fall while DONE_N is low.
    """
    vdd, first, clock, fallback = fallback_cycle(table, cycles)
    if crossings(table, "trip", vdd / 2, True, stimulus.edge_time(first), fallback):
        raise MeasureError(f"cycle {first}: the replica tripped, so the cycle did not end through the fallback")
    start = crossings(table, "done_n", vdd / 2, False, fallback, clock)
    if not start:
        raise MeasureError(f"cycle {first}: the cycle flag was never cleared")
    end = crossings(table, "done_n", vdd / 2, True, start[0], clock + stimulus.PERIOD)
    if not end:
        raise MeasureError(f"cycle {first}: the clear of the cycle flag never ended")
    if not crossings(table, "act", vdd / 2, False, start[0], end[0]):
        raise MeasureError(f"cycle {first}: ACT did not fall during its clear")
    return clock - end[0]


def fallback_chain_free(table, cycles):
    """From the fall of the fallback chain's output (TO8) after the first operation's cycle to the next rising CLK edge.

    Negative when the chain is still high at that edge.
    """
    vdd, first, clock, fallback = fallback_cycle(table, cycles)
    fall = crossings(table, "to8", vdd / 2, False, fallback, clock + stimulus.PERIOD)
    if not fall:
        raise MeasureError(f"cycle {first}: the fallback chain did not fall within the next cycle")
    return clock - fall[0]


def bits_wrong(table, cycles):
    """Bits of Q that differ from the stored word at the end of every reading cycle."""
    return 16 * len(expected_words(cycles)) - bits_correct(table, cycles)


def main(bench, folder):
    cycles = stimulus.SEQUENCES[bench]()
    if bench == "wake":
        initial = stimulus.INITIAL[bench]
        runs = {case: load(Path(folder) / f"wake_{case}.txt") for case in stimulus.WAKE_RELEASES}
        print(f"t_wake_ns = {max(wake_time(run, cycles, initial) for run in runs.values()) * 1e9:.4f}")
        print(f"rewrite_margin_ns = {rewrite_margin(runs['early'], cycles, initial) * 1e9:.4f}")
        return
    table = load(Path(folder) / f"{bench}.txt")
    if bench == "march":
        print(f"bits_correct = {bits_correct(table, cycles)}")
        print(f"wbl_margin_ns = {wbl_margin(table, cycles) * 1e9:.4f}")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set, so the slice's windows are unknown")
        macro, slice_ = windows(table, cycles), slice_windows(corner)
        for name in ("read", "clear", "write"):
            print(f"{name}_window_ns = {macro[name] * 1e9:.4f}")
            print(f"slice_{name}_window_ns = {slice_[name] * 1e9:.4f}")
            print(f"{name}_window_margin_ns = {(macro[name] - slice_[name]) * 1e9:.4f}")
    elif bench == "access":
        print(f"t_clk_q_ns = {clock_to_q(table, cycles) * 1e9:.4f}")
        print(f"bits_correct = {bits_correct(table, cycles)}")
    elif bench == "split":
        print(f"split_mv = {split(table, cycles) * 1e3:.3f}")
        print(f"node_split_mv = {split(table, cycles, 'st{bit}', 'sb{bit}') * 1e3:.3f}")
        print(f"bits_correct = {bits_correct(table, cycles)}")
    elif bench == "fallback":
        print(f"bits_wrong = {bits_wrong(table, cycles)}")
        print(f"flag_free_ns = {fallback_clear(table, cycles) * 1e9:.4f}")
        print(f"chain_free_ns = {fallback_chain_free(table, cycles) * 1e9:.4f}")
    elif bench == "clear":
        print(f"clear_mv = {clear_level(table, cycles) * 1e3:.2f}")
    else:
        raise MeasureError(f"no measurement for bench {bench}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: measure.py BENCH FOLDER")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"measure.py {sys.argv[1]}: {error}")
