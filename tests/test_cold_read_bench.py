"""Cold read bench tests."""

from concurrent.futures import ThreadPoolExecutor

import pytest
from deckcopy import check_tools, simulate
from slicecopy import copy_slice, figures


def output(case, folder):
    return simulate(case, folder, "cold_read.sp", minutes=5)[1]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    check_tools()
    base = tmp_path_factory.mktemp("cold_read")
    # Without the alternation the odd rows of the bottom half are expected at the wrong level
    # in both columns, which is 8 of its 16 reads.
    folders = {"clean": copy_slice(base / "clean", "cold_read"),
               "no_alternation": copy_slice(base / "steady", "cold_read", changes=[("alternate_cold_bottom", 0)]),
               "no_stimulus": copy_slice(base / "none", "cold_read", stimulus=False)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        texts = pool.map(output, folders, folders.values())
    return dict(zip(folders, texts))


def test_every_cell_reads_back_at_tt(runs):
    found = figures(runs["clean"])
    assert found["bits_read"] == 32
    assert found["errors"] == 0
    # a fresh cell gives its latch some hundreds of mV at tt, far from both 0 and the whole swing
    assert 20 < found["worst_split_mv"] < 1000


def test_a_wrong_expectation_counts_each_read_in_both_columns(runs):
    found = figures(runs["no_alternation"])
    assert found["bits_read"] == 32
    assert found["errors"] == 8
    assert found["worst_split_mv"] < -20


def test_a_missing_stimulus_gives_no_figures(runs):
    found = figures(runs["no_stimulus"])
    assert "errors" not in found and "bits_read" not in found
