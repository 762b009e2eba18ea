"""Stimulus of the whole-macro benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402

STIM = Path(stimulus.__file__).resolve().parent / "stim"


def active(cycles):
    return [cycle for cycle in cycles if cycle.en and not cycle.sleep]


def test_the_march_is_two_idle_and_64_active_cycles():
    cycles = stimulus.march()
    assert len(cycles) == 66
    assert [cycle.en for cycle in cycles[:2]] == [0, 0]
    assert len(active(cycles)) == 64


def test_the_march_writes_and_refreshes_every_word_in_both_patterns():
    cycles = stimulus.march()[2:]
    for start, inverse in ((0, False), (32, True)):
        writes, refreshes = cycles[start:start + 16], cycles[start + 16:start + 32]
        assert [(c.we, c.ref, c.addr) for c in writes] == [(1, 0, a) for a in range(16)]
        assert [c.data for c in writes] == [stimulus.checkerboard(a, inverse) for a in range(16)]
        assert sorted((c.ref, c.addr) for c in refreshes) == [(1, a) for a in range(16)]
    assert stimulus.checkerboard(0) == 0x5555 and stimulus.checkerboard(1, inverse=True) == 0x5555


def test_every_march_read_changes_every_bit_of_q():
    words = [word for _, word in sorted(measure.expected_words(stimulus.march()).items())]
    start = stimulus.first_read(stimulus.march()) ^ 0xFFFF
    for before, word in zip([start] + words, words):
        assert before ^ word == 0xFFFF


def test_the_march_deck_starts_q_at_the_inverse_of_the_first_read():
    text = stimulus.deck("march")
    # the first read is word 0, 0x5555
    assert "bqpreset0 q0 0 i=(time < {t_ramp+2e-09}) ? (v(q0) - 0) * 0.01 : 0" in text
    assert "bqpreset1 q1 0 i=(time < {t_ramp+2e-09}) ? (v(q1) - v(vdd)) * 0.01 : 0" in text


def test_the_march_reads_512_bits():
    words = measure.expected_words(stimulus.march())
    assert len(words) * 16 == 512
    assert sorted(set(words.values())) == [0x5555, 0xAAAA]


def test_the_split_is_short():
    cycles = stimulus.split()
    assert 20 <= len(cycles) <= 24
    assert [cycle.en for cycle in cycles[:2]] == [0, 0]


@pytest.mark.parametrize("half, checkerboard", [(0, 0x5555), (8, 0xAAAA)])
def test_the_split_writes_each_kind_of_word_and_reads_it_by_refresh(half, checkerboard):
    cycles = stimulus.split()
    words = measure.expected_words(cycles)
    refreshed = {words[index] for index in words if cycles[index].ref and cycles[index].addr >> 3 == half >> 3}
    assert {checkerboard, 0xFFFF, 0x0000} <= refreshed
    walking = [word for word in refreshed if bin(word).count("1") == 1]
    assert len(walking) == 1

    # every REF comes after the write of its word
    for index in words:
        if cycles[index].ref:
            assert any(c.we and c.addr == cycles[index].addr for c in cycles[:index])


def refreshed_reads(cycles, half):
    """Words read after the sequence REF, write of a neighbour in the same half, read."""
    found = []
    for index in range(len(cycles) - 2):
        first, second, third = cycles[index:index + 3]
        if (first.ref and first.addr >> 3 == half >> 3 and second.we and not second.ref
                and second.addr == first.addr ^ 1 and third.en and not third.we and not third.ref
                and third.addr == first.addr):
            found.append(index + 2)
    return found


@pytest.mark.parametrize("half", [0, 8])
def test_the_split_reads_a_refreshed_word_after_a_neighbour_write(half):
    cycles = stimulus.split()
    assert len(refreshed_reads(cycles, half)) == 1


def test_the_split_reads_back_refreshed_ones_and_zeros():
    cycles = stimulus.split()
    words = measure.expected_words(cycles)
    read_back = [words[index] for half in (0, 8) for index in refreshed_reads(cycles, half)]
    assert 0xFFFF in read_back
    assert any(0 < word < 0xFFFF and bin(word).count("1") == 8 for word in read_back)


def test_the_power_run_toggles_d_and_q_in_every_measured_operation():
    cycles = stimulus.power()
    warm = stimulus.WARMUP["power"]
    assert [c.en for c in cycles[:2]] == [0, 0]
    assert [c.we for c in cycles[2:]] == [(index + 1) % 2 for index in range(len(cycles) - 2)]
    words = measure.expected_words(cycles, stimulus.INITIAL["power"])
    writes = [c.data for c in cycles[warm - 2:] if c.we]
    reads = [words[index] for index in sorted(words) if index >= warm - 2]
    for run in (writes, reads):
        assert all(a ^ b == 0xFFFF for a, b in zip(run, run[1:]))
    assert len(writes) == len(reads) == 9


def test_the_access_run_is_unchanged():
    assert len(stimulus.access()) == 13


def test_wake_reads_once_after_the_sleep():
    cycles = stimulus.wake()
    assert [c.sleep for c in cycles] == [1, 1, 0, 0]
    assert [c.reads for c in cycles] == [0, 0, 0, 1] and cycles[-1].addr in stimulus.INITIAL["wake"]


def test_wake_releases_sit_at_both_ends_of_the_datasheet_rule():
    late, early = stimulus.release_time("late"), stimulus.release_time("early")
    assert stimulus.edge_time(2) - late == pytest.approx(5.9e-9)
    assert stimulus.edge_time(3) - early == pytest.approx(6.0e-9)
    # both fall while CLK is low
    for edge, release in ((2, late), (3, early)):
        assert stimulus.edge_time(edge) - stimulus.PERIOD / 2 < release < stimulus.edge_time(edge)
    text = stimulus.deck("wake")
    assert "vsleep in_sleep 0 pwl(0 {vdd} {t_release} {vdd}" in text
    assert f".csparam t_release_early={early:.6g}" in text


def test_clear_writes_ones_in_both_halves():
    cycles = stimulus.clear()
    writes = [c for c in cycles if c.en and c.we]
    assert {c.addr >> 3 for c in writes} == {0, 1} and all(c.data == 0xFFFF for c in writes)


@pytest.mark.parametrize("name", sorted(stimulus.SEQUENCES))
def test_each_deck_is_what_the_generator_writes(name):
    print(f"comparing benches/stim/{name}.sp with the generator", flush=True)
    assert (STIM / f"{name}.sp").read_text() == stimulus.deck(name)


def test_sleep_is_high_through_the_supply_ramp():
    lines = stimulus.input_sources([stimulus.idle(), stimulus.read(0)])
    assert lines[0] == f".param t_ramp={stimulus.RAMP:.6g}"
    sleep = next(line for line in lines if line.startswith("vsleep "))
    corners = sleep[sleep.index("pwl(") + 4:-1].split()
    assert corners[:2] == ["0.0000n", "{vdd}"]
    fall = float(corners[-2].rstrip("n")) * 1e-9
    assert corners[-1] == "0"
    assert stimulus.RAMP < fall - stimulus.EDGE == pytest.approx(stimulus.edge_time(0) - stimulus.PERIOD / 2)


def test_a_run_that_starts_asleep_keeps_sleep_high():
    lines = stimulus.input_sources([stimulus.idle(sleep=1), stimulus.idle()])
    sleep = next(line for line in lines if line.startswith("vsleep "))
    corners = sleep[sleep.index("pwl(") + 4:-1].split()
    assert corners[1] == "{vdd}"
    assert float(corners[-2].rstrip("n")) * 1e-9 == pytest.approx(stimulus.edge_time(1) - stimulus.PERIOD / 2 + stimulus.EDGE)
