"""Retention bench tests."""

import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest
from deckcopy import ROOT, check_tools, simulate, with_kit, write_spiceinit


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def build(folder, wrong_block=None, stimulus=True):
    """A copy of the bench at tt, with the expected bit of one block inverted or the stimulus left out."""
    (folder / "benches/stim").mkdir(parents=True)
    (folder / "ip").mkdir()
    for name in ("fendram_array", "fendram_bitline", "fendram_sense"):
        shutil.copy(ROOT / f"ip/{name}.spice", folder / "ip")
    deck = with_kit((ROOT / "benches/retention.sp").read_text())
    if not stimulus:
        assert deck.count(".include stim/retention.sp\n") == 1
        deck = deck.replace(".include stim/retention.sp\n", "")
    schedule = (ROOT / "benches/stim/retention.sp").read_text()
    if wrong_block:
        found = re.findall(rf"(?m)^\.csparam bit_{wrong_block}=([01])$", schedule)
        assert len(found) == 1
        bit = found[0]
        schedule = schedule.replace(f".csparam bit_{wrong_block}={bit}\n",
                                    f".csparam bit_{wrong_block}={1 - int(bit)}\n")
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
    # the first block of the 10 us wait and the last of the 40 us wait, so each worst is taken in both orders
    folders = {"wrong_first_10us": build(base / "first", wrong_block="quiet10_top_zero"),
               "wrong_last_40us": build(base / "last", wrong_block="quiet40_bottom_zero"),
               "no_stimulus": build(base / "none", stimulus=False)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = pool.map(output, folders, folders.values())
    return dict(zip(folders, texts))


def test_a_wrong_expectation_at_10us_counts_every_read_of_its_block(runs):
    found = figures(runs["wrong_first_10us"])
    assert found["bits_read"] == 32
    assert found["errors"] == 8
    assert found["errors_40us"] == 0
    # a stored 0 scored as a 1 gives its whole split with the sign swapped, about -920 mV at tt
    assert -1300 < found["worst_split_mv"] < -600
    assert 500 < found["worst_split_40us_mv"] < 1100


def test_a_wrong_expectation_at_40us_counts_every_read_of_its_block(runs):
    found = figures(runs["wrong_last_40us"])
    assert found["bits_read"] == 32
    assert found["errors"] == 0
    assert found["errors_40us"] == 8
    assert 500 < found["worst_split_mv"] < 1100
    assert -1300 < found["worst_split_40us_mv"] < -600


def test_a_missing_stimulus_gives_no_figures(runs):
    found = figures(runs["no_stimulus"])
    assert "errors" not in found and "bits_read" not in found
