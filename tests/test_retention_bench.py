"""Retention bench tests."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from deckcopy import ROOT, check_tools, simulate
from slicecopy import copy_slice, figures


def inverted(*blocks):
    """Changes that swap the bit expected in each of these blocks."""
    schedule = (ROOT / "benches/stim/retention.sp").read_text()
    changes = []
    for block in blocks:
        found = re.findall(rf"(?m)^\.csparam bit_{block}=([01])$", schedule)
        assert len(found) == 1
        changes.append((f"bit_{block}", 1 - int(found[0])))
    return changes


def output(case, folder):
    return simulate(case, folder, "retention.sp", minutes=10)[1]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    check_tools()
    base = tmp_path_factory.mktemp("retention")
    # The first block of the 10 us wait and the last of the 40 us wait are inverted, so the worst
    # split of one wait comes first in its loop and that of the other comes last. One aged block
    # is inverted too, in both of its columns.
    wrong = inverted("quiet10_top_zero", "quiet40_bottom_zero", "aged10_top_one")
    folders = {"wrong_expectation": copy_slice(base / "wrong", "retention", changes=wrong),
               "no_stimulus": copy_slice(base / "none", "retention", stimulus=False)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = pool.map(output, folders, folders.values())
    return dict(zip(folders, texts))


def test_a_wrong_expectation_counts_every_read_of_its_block_in_its_own_wait(runs):
    found = figures(runs["wrong_expectation"])
    assert found["bits_read"] == 32
    assert found["errors"] == 8
    assert found["errors_40us"] == 8


def test_the_aged_reads_count_both_columns(runs):
    found = figures(runs["wrong_expectation"])
    assert found["bits_read_aged"] == 32
    assert found["errors_aged"] == 16


def test_the_worst_split_of_each_wait_is_its_inverted_block(runs):
    found = figures(runs["wrong_expectation"])
    # a stored 0 scored as a 1 gives its whole split with the sign swapped, about -390 mV at tt
    # on the ff schedule
    assert -800 < found["worst_split_mv"] < -250
    assert -800 < found["worst_split_40us_mv"] < -250
    # a stored 1 scored as a 0 in column 0, or a 0 as a 1 in column 1
    assert -1300 < found["worst_split_aged_mv"] < -400


def test_a_missing_stimulus_gives_no_figures(runs):
    found = figures(runs["no_stimulus"])
    assert "errors" not in found and "bits_read" not in found and "errors_aged" not in found
