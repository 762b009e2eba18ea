"""Scratch copies of the column-pair slice benches."""

import re
import shutil

from deckcopy import ROOT, with_kit, write_spiceinit


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def copy_slice(folder, bench, stimulus=True, changes=()):
    """A copy of a slice bench at tt, with some stimulus parameters changed or the stimulus left out."""
    (folder / "benches/stim").mkdir(parents=True)
    (folder / "ip").mkdir()
    for name in ("fendram_array", "fendram_bitline", "fendram_sense"):
        shutil.copy(ROOT / f"ip/{name}.spice", folder / "ip")
    shutil.copy(ROOT / "benches/slice.inc", folder / "benches")
    deck = with_kit((ROOT / f"benches/{bench}.sp").read_text())
    if not stimulus:
        include = f".include stim/{bench}.sp\n"
        assert deck.count(include) == 1
        deck = deck.replace(include, "")
    schedule = (ROOT / f"benches/stim/{bench}.sp").read_text()
    for name, value in changes:
        found = re.findall(rf"(?m)^\.csparam {name}=(\S+)$", schedule)
        assert len(found) == 1, f"expected one {name} in the schedule"
        schedule = schedule.replace(f".csparam {name}={found[0]}\n", f".csparam {name}={value}\n")
    (folder / f"benches/{bench}.sp").write_text(deck)
    (folder / f"benches/stim/{bench}.sp").write_text(schedule)
    write_spiceinit(folder / "benches")
    return folder / "benches"
