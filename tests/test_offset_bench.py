"""Offset bench tests."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from deckcopy import ROOT, check_tools, simulate, with_kit, write_spiceinit
FIGURE = re.compile(r"^offset_mv = (\S+)$", re.M)
SHIFT_MV = 20
TOLERANCE_MV = 3


def edit(text, old, new):
    """Replace old by new exactly once, so that a stale edit can't pass unnoticed."""
    assert text.count(old) == 1, f"expected one {old!r} in the copy"
    return text.replace(old, new)


def build(folder, shift_mv=None, drop_tail=False):
    """Copy the deck and the block into folder with the typical models loaded."""
    (folder / "benches").mkdir(parents=True)
    (folder / "ip").mkdir()
    deck = (ROOT / "benches/offset.sp").read_text()
    block = (ROOT / "ip/fendram_sense.spice").read_text()

    deck = with_kit(deck)

    # put an ideal offset in series with the top input of the column under test
    if shift_mv is not None:
        deck = edit(deck, "xdut RBLT0 ", "xdut RBLT0_SHIFTED ")
        deck = edit(deck, "* next stage\n",
                    f"vshift RBLT0_SHIFTED RBLT0 dc {shift_mv}m\n\n* next stage\n")

    # remove the column leaf's tail, and so both columns' tails, so that the latch can't resolve
    if drop_tail:
        lines = block.splitlines()
        kept = [line for line in lines if not line.startswith("xtail")]
        assert len(lines) - len(kept) == 1, "expected one tail device in the column"
        block = "\n".join(kept) + "\n"

    (folder / "benches/offset.sp").write_text(deck)
    (folder / "ip/fendram_sense.spice").write_text(block)
    write_spiceinit(folder / "benches")
    return folder / "benches"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    check_tools()

    # build every copy, then run them two at a time
    base = tmp_path_factory.mktemp("offset")
    folders = {
        "plain": build(base / "plain"),
        "plus": build(base / "plus", shift_mv=SHIFT_MV),
        "minus": build(base / "minus", shift_mv=-SHIFT_MV),
        "no_tail": build(base / "no_tail", drop_tail=True),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(simulate, case, folder, "offset.sp") for case, folder in folders.items()}
        return {case: future.result() for case, future in futures.items()}


def offset_of(run):
    code, output = run
    assert code == 0, output[-2000:]
    found = FIGURE.findall(output)
    assert len(found) == 1, f"expected one offset_mv line, found {found}"
    return float(found[0])


def test_shift_moves_offset(runs):
    plain = offset_of(runs["plain"])
    plus = offset_of(runs["plus"])
    minus = offset_of(runs["minus"])
    print(f"offset {plain} mV plain, {plus} mV with +{SHIFT_MV} mV on RBLT0, {minus} mV with -{SHIFT_MV} mV")

    # check that a higher top input needs a lower applied difference to flip
    assert abs(plus - (plain - SHIFT_MV)) <= TOLERANCE_MV
    assert abs(minus - (plain + SHIFT_MV)) <= TOLERANCE_MV


def test_unresolved_latch_fails(runs):
    code, output = runs["no_tail"]
    print(output[-500:])
    assert code != 0
    assert not FIGURE.search(output)
    assert "error: sense nodes unresolved" in output
