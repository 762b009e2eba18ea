"""Tests of the whole-macro bench measurements on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402
from stimulus import edge_time, idle, read, refresh, write  # noqa: E402

VDD = 1.8
STEP = 10e-12


def table(cycles, **signals):
    """A table on a 10 ps grid; each signal is a list of (time, volts) corners."""
    times = np.arange(0, edge_time(len(cycles)) + STEP / 2, STEP)
    columns = {"time": times, "vdd": np.full_like(times, VDD)}
    for name, corners in signals.items():
        corners = sorted(corners)
        columns[name] = np.interp(times, [t for t, _ in corners], [v for _, v in corners])
    return columns


def clock(cycles):
    corners = [(0, 0)]
    for index in range(len(cycles) + 1):
        edge = edge_time(index)
        corners += [(edge, 0), (edge + 50e-12, VDD), (edge + 10e-9, VDD), (edge + 10.05e-9, 0)]
    return corners


def q_bits(words, delays, start=0):
    """Q waveforms: in cycle index Q takes words[index] after delays[index]."""
    signals = {}
    for bit in range(16):
        level, corners = (start >> bit) & 1, [(0, ((start >> bit) & 1) * VDD)]
        for index in sorted(words):
            new = (words[index] >> bit) & 1
            if new != level:
                moment = edge_time(index) + 25e-12 + delays[index]
                corners += [(moment - 50e-12, level * VDD), (moment + 50e-12, new * VDD)]
                level = new
        signals[f"q{bit}"] = corners
    return signals


CYCLES = [idle(), write(1, 0x00FF), write(9, 0xF0F0), read(1), read(9), refresh(1), read(1)]
WORDS = {3: 0x00FF, 4: 0xF0F0, 5: 0x00FF, 6: 0x00FF}


def test_crossings_of_a_ramp():
    cycles = [idle()]
    data = table(cycles, x=[(0, 0), (10e-9, 1.0), (20e-9, 0)])
    assert measure.crossings(data, "x", 0.5, True) == pytest.approx([5e-9], abs=1e-13)
    assert measure.crossings(data, "x", 0.5, False) == pytest.approx([15e-9], abs=1e-13)
    assert measure.crossings(data, "x", 0.5, True, start=6e-9) == []


def test_expected_words_follow_writes_and_refresh():
    assert measure.expected_words(CYCLES) == WORDS
    with pytest.raises(measure.MeasureError):
        measure.expected_words([read(3)])


def test_bits_correct_counts_each_wrong_bit():
    good = table(CYCLES, clk=clock(CYCLES), **q_bits(WORDS, {i: 2e-9 for i in WORDS}))
    assert measure.bits_correct(good, CYCLES) == 64
    wrong = {**WORDS, 4: 0xF0F0 ^ 0x0003}
    bad = table(CYCLES, clk=clock(CYCLES), **q_bits(wrong, {i: 2e-9 for i in WORDS}))
    assert measure.bits_correct(bad, CYCLES) == 62


def test_bits_correct_counts_the_q_of_a_refresh():
    # Q that stays at the word before the REF
    stale = {**WORDS, 5: WORDS[4]}
    data = table(CYCLES, clk=clock(CYCLES), **q_bits(stale, {i: 2e-9 for i in WORDS}))
    assert measure.bits_correct(data, CYCLES) == 64 - bin(WORDS[4] ^ WORDS[5]).count("1")


def test_bits_are_sampled_before_the_next_edge():
    late = table(CYCLES, clk=clock(CYCLES), **q_bits(WORDS, {i: 19.9e-9 for i in WORDS}))
    assert measure.bits_correct(late, CYCLES) < 64


def march_table(words):
    cycles = stimulus.march()
    return cycles, table(cycles, clk=clock(cycles), **q_bits(words, {index: 3e-9 for index in words}))


def test_the_march_reads_512_bits_by_refresh():
    cycles = stimulus.march()
    words = measure.expected_words(cycles)
    assert all(cycles[index].ref for index in words)
    cycles, data = march_table(words)
    assert measure.bits_correct(data, cycles) == 512


def test_the_march_counts_a_swapped_pair_of_bits_twice():
    cycles = stimulus.march()
    words = measure.expected_words(cycles)
    last = max(words)
    assert words[last] & 0x3 in (0x1, 0x2)
    swapped = {**words, last: words[last] ^ 0x3}
    cycles, data = march_table(swapped)
    assert measure.bits_correct(data, cycles) == 510


def test_the_march_counts_an_inverted_word():
    cycles = stimulus.march()
    words = measure.expected_words(cycles)
    first = min(words)
    wrong = {**words, first: words[first] ^ 0xFFFF}
    cycles, data = march_table(wrong)
    assert measure.bits_correct(data, cycles) == 496


def test_the_march_without_q_fails():
    cycles = stimulus.march()
    data = table(cycles, clk=clock(cycles))
    with pytest.raises(measure.MeasureError):
        measure.bits_correct(data, cycles)


def test_clock_to_q_takes_the_largest_delay_in_either_order():
    for delays in ({3: 2e-9, 4: 3e-9, 5: 2e-9, 6: 2e-9}, {3: 2e-9, 4: 2e-9, 5: 3e-9, 6: 2e-9}):
        data = table(CYCLES, clk=clock(CYCLES), **q_bits(WORDS, delays, start=0xFFFF))
        assert measure.clock_to_q(data, CYCLES) == pytest.approx(3e-9, abs=20e-12)


def test_clock_to_q_refuses_a_wrong_edge():
    swapped = {**WORDS, 4: 0x0F0F}
    data = table(CYCLES, clk=clock(CYCLES), **q_bits(swapped, {i: 2e-9 for i in WORDS}))
    with pytest.raises(measure.MeasureError):
        measure.clock_to_q(data, CYCLES)


def split_table(margins):
    """RBLs at SAE: top reads of word 1 (0x00FF) and bottom reads of word 9 (0xF0F0)."""
    signals = {"sae": [(0, 0)]}
    for index in WORDS:
        edge = edge_time(index)
        signals["sae"] += [(edge + 3e-9, 0), (edge + 3.05e-9, VDD), (edge + 8e-9, VDD), (edge + 8.05e-9, 0)]
    for bit in range(16):
        for half in "tb":
            signals[f"{half}_rbl{bit}"] = [(0, VDD)]
    for index, word in WORDS.items():
        edge = edge_time(index) + 3.025e-9
        data, reference = ("t", "b") if CYCLES[index].addr < 8 else ("b", "t")
        for bit in range(16):
            margin = margins.get((index, bit), 0.1)
            one = word >> bit & 1
            signals[f"{reference}_rbl{bit}"] += [(edge - 1e-9, VDD), (edge, 1.5), (edge + 1e-9, VDD)]
            signals[f"{data}_rbl{bit}"] += [(edge - 1e-9, VDD), (edge, 1.5 - margin if one else 1.5 + margin), (edge + 1e-9, VDD)]
    return table(CYCLES, **signals)


def test_split_takes_the_smallest_margin_in_either_order():
    assert measure.split(split_table({(3, 0): 0.04, (4, 5): 0.06}), CYCLES) == pytest.approx(0.04, abs=2e-3)
    assert measure.split(split_table({(3, 0): 0.06, (4, 5): 0.04}), CYCLES) == pytest.approx(0.04, abs=2e-3)


def test_split_at_the_sense_nodes():
    print("sense nodes named st/sb carry their own split, apart from the RBLs")
    data = split_table({(3, 0): 0.05})
    for bit in range(16):
        data[f"st{bit}"] = data[f"t_rbl{bit}"].copy()
        data[f"sb{bit}"] = data[f"b_rbl{bit}"].copy()
    edge = edge_time(5) + 3.025e-9
    near = np.abs(data["time"] - edge) < 1e-9
    data["st2"][near] = np.interp(data["time"][near], [edge - 1e-9, edge, edge + 1e-9], [VDD, 1.5 - 0.02, VDD])
    assert measure.split(data, CYCLES) == pytest.approx(0.05, abs=2e-3)
    assert measure.split(data, CYCLES, "st{bit}", "sb{bit}") == pytest.approx(0.02, abs=2e-3)
    del data["sb7"]
    with pytest.raises(measure.MeasureError):
        measure.split(data, CYCLES, "st{bit}", "sb{bit}")


def test_split_sign_follows_the_stored_bit():
    # a 1 whose data bitline sits above the reference is a negative split
    assert measure.split(split_table({(3, 0): -0.03}), CYCLES) == pytest.approx(-0.03, abs=2e-3)


def word_line(edge, up, down):
    return [(edge + up, 0), (edge + up + 0.1e-9, VDD), (edge + down, VDD), (edge + down + 0.2e-9, 0)]


def word_line_off(edge, down):
    return edge + down + 0.2e-9 * (VDD - measure.WWL_OFF) / VDD


@pytest.mark.parametrize("first, second", [(0.5e-9, 0.3e-9), (0.3e-9, 0.5e-9)])
def test_wbl_margin_from_dummy_word_line_to_release(first, second):
    cycles = [idle(), write(2, 0x1234), write(10, 0x4321)]
    signals = {"t_wwld": [(0, 0)], "b_wwld": [(0, 0)], "t_wbl1": [(0, VDD)], "b_wbl1": [(0, VDD)],
               "t_wwl2": [(0, 0)], "b_wwl2": [(0, 0)]}
    for index, margin, half, far in ((1, first, "t", "b"), (2, second, "b", "t")):
        edge = edge_time(index)
        signals[f"{far}_wwld"] += word_line(edge, 4e-9, 6e-9)
        signals[f"{half}_wwl2"] += word_line(edge, 4e-9, 5.8e-9)
        rise = word_line_off(edge, 6e-9) + margin - 0.1e-9 * measure.WBL_RELEASE
        signals[f"{far}_wbl1"] += [(edge + 4e-9, VDD), (edge + 4.1e-9, 0), (rise, 0), (rise + 0.1e-9, VDD)]
    data = table(cycles, **signals)
    assert measure.wbl_margin(data, cycles) == pytest.approx(0.3e-9, abs=30e-12)


@pytest.mark.parametrize("row_down, dummy_down", [(6.3e-9, 6e-9), (6e-9, 6.3e-9)])
def test_wbl_margin_takes_the_later_word_line(row_down, dummy_down):
    cycles = [idle(), write(2, 0x1234)]
    edge = edge_time(1)
    release = edge + 6.6e-9
    signals = {"b_wwld": [(0, 0)] + word_line(edge, 4e-9, dummy_down),
               "t_wwl2": [(0, 0)] + word_line(edge, 4e-9, row_down),
               "b_wbl1": [(0, VDD), (edge + 4e-9, VDD), (edge + 4.1e-9, 0), (release, 0), (release + 0.1e-9, VDD)]}
    expected = release + 0.1e-9 * measure.WBL_RELEASE - word_line_off(edge, 6.3e-9)
    assert measure.wbl_margin(table(cycles, **signals), cycles) == pytest.approx(expected, abs=30e-12)


def test_wbl_margin_without_the_row_word_line_fails():
    cycles = [idle(), write(2, 0x1234)]
    edge = edge_time(1)
    signals = {"b_wwld": [(0, 0)] + word_line(edge, 4e-9, 6e-9), "t_wwl2": [(0, 0)],
               "b_wbl1": [(0, VDD), (edge + 4e-9, VDD), (edge + 4.1e-9, 0), (edge + 7e-9, 0), (edge + 7.1e-9, VDD)]}
    with pytest.raises(measure.MeasureError):
        measure.wbl_margin(table(cycles, **signals), cycles)


def test_wbl_released_before_the_word_line_fell_is_negative():
    cycles = [idle(), write(2, 0x1234)]
    edge = edge_time(1)
    signals = {"b_wwld": [(0, 0)] + word_line(edge, 4e-9, 6e-9), "t_wwl2": [(0, 0)] + word_line(edge, 4e-9, 6e-9),
               "b_wbl1": [(0, VDD), (edge + 4e-9, VDD), (edge + 4.1e-9, 0), (edge + 5.5e-9, 0), (edge + 5.6e-9, VDD)]}
    assert measure.wbl_margin(table(cycles, **signals), cycles) < -0.5e-9


def test_wake_time_runs_to_the_last_q_crossing():
    cycles = [write(5, 0x00FF), idle(sleep=1), idle(sleep=1), read(5)]
    release = edge_time(1) + 0.5e-9
    signals = {"sleep": [(0, VDD), (release, VDD), (release + 0.1e-9, 0)]}
    signals.update(q_bits({3: 0x00FF}, {3: 2e-9}))
    data = table(cycles, **signals)
    expected = edge_time(3) + 25e-12 + 2e-9 - (release + 0.05e-9)
    assert measure.wake_time(data, cycles) == pytest.approx(expected, abs=20e-12)
    wrong = table(cycles, sleep=signals["sleep"], **q_bits({3: 0x00FE}, {3: 2e-9}))
    with pytest.raises(measure.MeasureError):
        measure.wake_time(wrong, cycles)


def test_load_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(q0)\n0 1.8\n1e-9 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.load(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(q0) v(q1)\n0 1.8\n1e-9 1.8 0\n")
    with pytest.raises(measure.MeasureError):
        measure.load(short)
    good = tmp_path / "good.txt"
    good.write_text(" time  v(q0)\n 0.0 1.8\n 1e-9 0.0\n")
    assert measure.column(measure.load(good), "q0")[1] == 0.0


def test_a_missing_vector_fails():
    data = table(CYCLES, clk=clock(CYCLES))
    with pytest.raises(measure.MeasureError):
        measure.bits_correct(data, CYCLES)
    cut = table(CYCLES[:4], clk=clock(CYCLES[:4]), **q_bits({3: WORDS[3]}, {3: 2e-9}))
    with pytest.raises(measure.MeasureError):
        measure.bits_correct(cut, CYCLES)


def test_every_sequence_builds_a_deck():
    for name in stimulus.SEQUENCES:
        text = stimulus.deck(name)
        assert text.startswith(f"* {name} stimulus")
        assert "vclk in_clk" in text


CLEAR_CYCLES = [idle(), write(0, 0x0001), write(8, 0x8000), idle()]


def clear_signals(ends, levels):
    """CLR falls at ends[index] after each write edge, and each cell sits at its level then."""
    corners = [(0, VDD)]
    for index, delay in ends.items():
        edge = edge_time(index)
        corners += [(edge + delay - 50e-12, VDD), (edge + delay + 50e-12, 0), (edge + 15e-9, 0), (edge + 15.1e-9, VDD)]
    signals = {"clr": corners}
    for name, pairs in levels.items():
        signals[name] = [(0, 0.7 * VDD)] + [(edge_time(index) + ends[index], level) for index, level in pairs]
    return signals


def test_clear_level_reads_the_cells_at_the_end_of_the_clear():
    print("clear level of a cell at 40 mV when the clear ends")
    ends = {1: 3e-9, 2: 3e-9}
    levels = {"t_r0_c0": [(1, 0.04), (2, 0.04)], "b_d_c0": [(1, 0.02), (2, 0.02)],
              "b_r0_c15": [(1, 0.01), (2, 0.03)], "t_d_c0": [(1, 0.01), (2, 0.01)]}
    data = table(CLEAR_CYCLES, **clear_signals(ends, levels))
    assert measure.clear_level(data, CLEAR_CYCLES) == pytest.approx(0.04, abs=2e-3)


def test_clear_level_takes_the_worst_in_either_order():
    ends = {1: 3e-9, 2: 3e-9}
    for first, second in ((0.05, 0.30), (0.30, 0.05)):
        print(f"written cells at {first} V and {second} V")
        levels = {"t_r0_c0": [(1, first), (2, first)], "b_r0_c15": [(1, second), (2, second)]}
        data = table(CLEAR_CYCLES, **clear_signals(ends, levels))
        assert measure.clear_level(data, CLEAR_CYCLES) == pytest.approx(0.30, abs=2e-3)


def test_clear_level_skips_cells_written_0():
    print("a cell of the row written 0 stays high, and only the written 1s count")
    ends = {1: 3e-9, 2: 3e-9}
    levels = {"t_r0_c0": [(1, 0.02), (2, 0.02)], "t_r0_c1": [(1, 1.2), (2, 1.2)], "b_r0_c15": [(1, 0.02), (2, 0.02)]}
    data = table(CLEAR_CYCLES, **clear_signals(ends, levels))
    assert measure.clear_level(data, CLEAR_CYCLES) == pytest.approx(0.02, abs=2e-3)


def test_clear_level_takes_the_falling_edge_of_clr():
    print("a cell that is low only after CLR has risen again reads high")
    levels = {"t_r0_c0": [(1, 1.0), (2, 1.0)], "b_r0_c15": [(1, 1.0), (2, 1.0)]}
    signals = clear_signals({1: 3e-9, 2: 3e-9}, levels)
    signals["t_r0_c0"] += [(edge_time(1) + 15.2e-9, 0.0)]
    signals["b_r0_c15"] += [(edge_time(2) + 15.2e-9, 0.0)]
    data = table(CLEAR_CYCLES, **signals)
    assert measure.clear_level(data, CLEAR_CYCLES) == pytest.approx(1.0, abs=2e-3)


def test_clear_level_fails_without_clr_or_cells():
    print("a run without CLR or without any written cell must fail")
    levels = {"t_r0_c0": [(1, 0.02), (2, 0.02)]}
    data = table(CLEAR_CYCLES, **clear_signals({1: 3e-9, 2: 3e-9}, levels))
    with pytest.raises(measure.MeasureError):
        measure.clear_level(data, CLEAR_CYCLES)
    del data["clr"]
    with pytest.raises(measure.MeasureError):
        measure.clear_level(data, CLEAR_CYCLES)
    flat = table(CLEAR_CYCLES, clr=[(0, VDD), (1e-6, VDD)], t_r0_c0=[(0, 0.0), (1e-6, 0.0)])
    with pytest.raises(measure.MeasureError):
        measure.clear_level(flat, CLEAR_CYCLES)


def test_rewrite_margin_runs_from_the_replica_word_line_to_the_read_edge():
    cycles = [write(5, 0x00FF), idle(sleep=1), idle(sleep=1), read(5)]
    release = edge_time(3) - 6e-9
    fall = release + 4e-9
    signals = {"sleep": [(0, VDD), (release, VDD), (release + 0.1e-9, 0)],
               "wwlr": [(0, 0), (release + 1e-9, 0), (release + 1.1e-9, VDD), (fall, VDD), (fall + 0.1e-9, 0)]}
    expected = edge_time(3) - (fall + 0.1e-9 * (1 - measure.WWL_OFF / VDD))
    assert measure.rewrite_margin(table(cycles, **signals), cycles) == pytest.approx(expected, abs=20e-12)

    # a rewrite that ends after the edge gives a negative margin
    late = {"sleep": signals["sleep"], "wwlr": [(0, 0), (release + 1e-9, 0), (release + 1.1e-9, VDD),
                                               (edge_time(3) + 1e-9, VDD), (edge_time(3) + 1.1e-9, 0)]}
    assert measure.rewrite_margin(table(cycles, **late), cycles) < -0.9e-9


def test_rewrite_margin_without_a_rewrite_fails():
    cycles = [write(5, 0x00FF), idle(sleep=1), idle(sleep=1), read(5)]
    release = edge_time(3) - 6e-9
    signals = {"sleep": [(0, VDD), (release, VDD), (release + 0.1e-9, 0)], "wwlr": [(0, 0)]}
    with pytest.raises(measure.MeasureError):
        measure.rewrite_margin(table(cycles, **signals), cycles)
    with pytest.raises(measure.MeasureError):
        measure.rewrite_margin(table(cycles, sleep=[(0, VDD)], wwlr=[(0, 0)]), cycles)


def falling(edge, at):
    """A line resting at VDD that falls at edge + at, crossing 50% there, and rises 3 ns later."""
    return [(edge + at - 50e-12, VDD), (edge + at + 50e-12, 0), (edge + at + 3e-9, 0), (edge + at + 3.1e-9, VDD)]


def rising(edge, at, width):
    """A line resting at 0 V that crosses 50% upward at edge + at and downward width later."""
    return [(edge + at - 50e-12, 0), (edge + at + 50e-12, VDD), (edge + at + width - 50e-12, VDD),
            (edge + at + width + 50e-12, 0)]


def window_signals(cycles, reads, writes):
    """RWL, SAE, WWL and CLR of a run; reads and writes give each cycle's edge offsets in seconds."""
    signals = {"sae": [(0, 0)], "clr": [(0, 0)]}
    for half in "tb":
        signals[f"{half}_wwld"] = [(0, 0)]
        for row in range(8):
            signals[f"{half}_rwl{row}"] = [(0, VDD)]
            signals[f"{half}_wwl{row}"] = [(0, 0)]
    for index, cycle in enumerate(cycles):
        edge, half = edge_time(index), "tb"[cycle.addr >> 3]
        far = "bt"[cycle.addr >> 3]
        if index in reads:
            rwl, sae = reads[index]
            signals[f"{half}_rwl{cycle.addr & 7}"] += falling(edge, rwl)
            signals["sae"] += rising(edge, sae, 2e-9)
        if index in writes:
            row_up, dummy_up, clear_end, row_down, dummy_down = writes[index]
            signals[f"{half}_wwl{cycle.addr & 7}"] += rising(edge, row_up, row_down - row_up)
            signals[f"{far}_wwld"] += rising(edge, dummy_up, dummy_down - dummy_up)
            signals["clr"] += rising(edge, 3e-9, clear_end - 3e-9)
    return table(cycles, **signals)


@pytest.mark.parametrize("first, second", [(1.2e-9, 0.7e-9), (0.7e-9, 1.2e-9)])
def test_read_window_takes_the_shortest_read(first, second):
    cycles = [idle(), write(1, 0x00FF), read(1), read(9)]
    data = window_signals(cycles, {2: (2e-9, 2e-9 + first), 3: (2e-9, 2e-9 + second)},
                          {1: (4e-9, 4.2e-9, 4.8e-9, 6e-9, 6.1e-9)})
    found = measure.windows(data, cycles)
    assert found["read"] == pytest.approx(0.7e-9, abs=20e-12)
    assert found["clear"] == pytest.approx(0.6e-9, abs=20e-12)
    assert found["write"] == pytest.approx(1.2e-9, abs=20e-12)


@pytest.mark.parametrize("row_up, dummy_up, row_down, dummy_down",
                         [(4e-9, 4.3e-9, 6e-9, 6.4e-9), (4.3e-9, 4e-9, 6.4e-9, 6e-9)])
def test_write_windows_take_the_later_rise_and_the_earlier_fall(row_up, dummy_up, row_down, dummy_down):
    cycles = [idle(), write(9, 0x00FF), read(9)]
    data = window_signals(cycles, {2: (2e-9, 3e-9)}, {1: (row_up, dummy_up, 5e-9, row_down, dummy_down)})
    found = measure.windows(data, cycles)
    assert found["clear"] == pytest.approx(0.7e-9, abs=20e-12)
    assert found["write"] == pytest.approx(1.0e-9, abs=20e-12)


def test_a_clear_that_ends_before_the_word_line_is_negative():
    cycles = [idle(), write(1, 0x00FF), read(1)]
    data = window_signals(cycles, {2: (2e-9, 3e-9)}, {1: (4e-9, 4e-9, 3.6e-9, 6e-9, 6e-9)})
    assert measure.windows(data, cycles)["clear"] == pytest.approx(-0.4e-9, abs=20e-12)


def test_windows_without_sense_enable_fail():
    cycles = [idle(), write(1, 0x00FF), read(1)]
    data = window_signals(cycles, {}, {1: (4e-9, 4e-9, 4.5e-9, 6e-9, 6e-9)})
    data["t_rwl1"] = np.interp(data["time"], [0, edge_time(2) + 2e-9, edge_time(2) + 2.1e-9, 1], [VDD, VDD, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.windows(data, cycles)


def test_windows_without_a_write_fail():
    cycles = [idle(), read(1)]
    data = window_signals(cycles, {1: (2e-9, 3e-9)}, {})
    with pytest.raises(measure.MeasureError):
        measure.windows(data, cycles)


def test_slice_windows_of_an_unknown_corner_fail():
    with pytest.raises(measure.MeasureError):
        measure.slice_windows("nocorner")


FALLBACK_CYCLES = stimulus.fallback()


def fallback_signals(fallback=7e-9, trip=None, clear=(12e-9, 12.6e-9), act_down=12.2e-9):
    """The first write's cycle ends through TO8; times are after that cycle's edge."""
    edge = edge_time(1)

    def pulse(start, stop, high=VDD, low=0.0):
        return [(0, low), (edge + start, low), (edge + start + 50e-12, high), (edge + stop, high), (edge + stop + 50e-12, low)]

    signals = {"to8": pulse(fallback, 15e-9), "act": pulse(0.5e-9, act_down)}
    signals["trip"] = pulse(trip, 15e-9) if trip is not None else [(0, 0)]
    signals["done_n"] = pulse(clear[0], clear[1], high=0.0, low=VDD) if clear else [(0, VDD)]
    return signals


def test_fallback_clear_runs_from_the_end_of_the_clear_to_the_next_edge():
    data = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **fallback_signals())
    expected = edge_time(2) + 25e-12 - (edge_time(1) + 12.6e-9 + 25e-12)
    print(f"flag free {measure.fallback_clear(data, FALLBACK_CYCLES) * 1e9:.3f} ns before the edge")
    assert measure.fallback_clear(data, FALLBACK_CYCLES) == pytest.approx(expected, abs=20e-12)
    later = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **fallback_signals(clear=(12e-9, 18.7e-9)))
    assert measure.fallback_clear(later, FALLBACK_CYCLES) == pytest.approx(expected - 6.1e-9, abs=20e-12)


def test_fallback_clear_refuses_a_cycle_that_the_replica_ended():
    data = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **fallback_signals(trip=4e-9))
    with pytest.raises(measure.MeasureError):
        measure.fallback_clear(data, FALLBACK_CYCLES)
    after = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **fallback_signals(trip=9e-9))
    assert measure.fallback_clear(after, FALLBACK_CYCLES) > 0


def test_fallback_clear_fails_without_a_clear_or_a_fall_of_act():
    for signals in (fallback_signals(clear=None), fallback_signals(act_down=14e-9),
                    fallback_signals(fallback=25e-9)):
        data = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **signals)
        with pytest.raises(measure.MeasureError):
            measure.fallback_clear(data, FALLBACK_CYCLES)
    missing = fallback_signals()
    del missing["trip"]
    with pytest.raises(measure.MeasureError):
        measure.fallback_clear(table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **missing), FALLBACK_CYCLES)


def test_fallback_chain_free_runs_from_the_fall_of_the_chain_to_the_next_edge():
    data = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **fallback_signals())
    expected = edge_time(2) + 25e-12 - (edge_time(1) + 15e-9 + 25e-12)
    assert measure.fallback_chain_free(data, FALLBACK_CYCLES) == pytest.approx(expected, abs=20e-12)
    late = fallback_signals()
    late["to8"] = [(0, 0), (edge_time(1) + 7e-9, 0), (edge_time(1) + 7.05e-9, VDD), (edge_time(2) + 2.4e-9, VDD),
                   (edge_time(2) + 2.45e-9, 0)]
    data = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **late)
    assert measure.fallback_chain_free(data, FALLBACK_CYCLES) == pytest.approx(-2.4e-9, abs=20e-12)


def test_fallback_chain_free_fails_without_a_fall_or_a_chain():
    stuck = fallback_signals()
    stuck["to8"] = [(0, 0), (edge_time(1) + 7e-9, 0), (edge_time(1) + 7.05e-9, VDD)]
    for signals in (stuck, fallback_signals(fallback=25e-9)):
        data = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **signals)
        with pytest.raises(measure.MeasureError):
            measure.fallback_chain_free(data, FALLBACK_CYCLES)
    missing = fallback_signals()
    del missing["to8"]
    with pytest.raises(measure.MeasureError):
        measure.fallback_chain_free(table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **missing), FALLBACK_CYCLES)


def test_fallback_bits_wrong_counts_the_read_after_the_fallback():
    words = measure.expected_words(FALLBACK_CYCLES)
    assert words == {3: 0x5555, 4: 0xAAAA, 6: 0xAAAA}
    delays = {index: 3e-9 for index in words}
    good = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **q_bits(words, delays, start=0xAAAA))
    assert measure.bits_wrong(good, FALLBACK_CYCLES) == 0
    held = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **q_bits({}, {}, start=0xAAAA))
    assert measure.bits_wrong(held, FALLBACK_CYCLES) == 16
    cleared = table(FALLBACK_CYCLES, clk=clock(FALLBACK_CYCLES), **q_bits({**words, 6: 0x0000}, delays, start=0xAAAA))
    assert measure.bits_wrong(cleared, FALLBACK_CYCLES) == 8
