"""Retention bench tests."""

import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest
from deckcopy import ROOT, check_tools, simulate, with_kit, write_spiceinit


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def build(folder, wrong_blocks=(), stimulus=True):
    """A copy of the bench at tt, with the expected bit of some blocks inverted or the stimulus left out."""
    (folder / "benches/stim").mkdir(parents=True)
    (folder / "ip").mkdir()
    for name in ("fendram_array", "fendram_bitline", "fendram_sense"):
        shutil.copy(ROOT / f"ip/{name}.spice", folder / "ip")
    deck = with_kit((ROOT / "benches/retention.sp").read_text())
    if not stimulus:
        assert deck.count(".include stim/retention.sp\n") == 1
        deck = deck.replace(".include stim/retention.sp\n", "")
    schedule = (ROOT / "benches/stim/retention.sp").read_text()
    for block in wrong_blocks:
        found = re.findall(rf"(?m)^\.csparam bit_{block}=([01])$", schedule)
        assert len(found) == 1
        bit = found[0]
        schedule = schedule.replace(f".csparam bit_{block}={bit}\n", f".csparam bit_{block}={1 - int(bit)}\n")
    (folder / "benches/retention.sp").write_text(deck)
    (folder / "benches/stim/retention.sp").write_text(schedule)
    write_spiceinit(folder / "benches")
    return folder / "benches"


def output(case, folder):
    return simulate(case, folder, "retention.sp", minutes=10)[1]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    check_tools()
    base = tmp_path_factory.mktemp("retention")
    # The first block of the 10 us wait and the last of the 40 us wait are inverted, so the worst
    # split of one wait comes first in its loop and that of the other comes last.
    folders = {"wrong_expectation": build(base / "wrong", wrong_blocks=("quiet10_top_zero", "quiet40_bottom_zero")),
               "no_stimulus": build(base / "none", stimulus=False)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = pool.map(output, folders, folders.values())
    return dict(zip(folders, texts))


def test_a_wrong_expectation_counts_every_read_of_its_block_in_its_own_wait(runs):
    found = figures(runs["wrong_expectation"])
    assert found["bits_read"] == 32
    assert found["errors"] == 8
    assert found["errors_40us"] == 8


def test_the_worst_split_of_each_wait_is_its_inverted_block(runs):
    found = figures(runs["wrong_expectation"])
    # a stored 0 scored as a 1 gives its whole split with the sign swapped, about -920 mV at tt
    assert -1300 < found["worst_split_mv"] < -600
    assert -1300 < found["worst_split_40us_mv"] < -600


def test_a_missing_stimulus_gives_no_figures(runs):
    found = figures(runs["no_stimulus"])
    assert "errors" not in found and "bits_read" not in found
