"""Decoder and bitline functional checks"""

import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import time

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

VDD = 1.8
NS = 1e-9
ROWS = [str(row) for row in range(8)] + ["D"]
WORD_LINES = [f"{kind}{row}" for kind in ("RWL", "RWLB", "WWL") for row in ROWS] + ["WWLON"]
READ_BITLINES = [f"RBL{column}" for column in range(16)]
WRITE_BITLINES = [f"WBL{column}" for column in range(16)]

# phase, sample time (ns), lines away from rest, window (ns) in which they may move
DECODER_PHASES = [
    ("idle", 0.9, (), None),
    ("read of row 5", 2.7, ("RWL5", "RWLB5"), (1.1, 4.5)),
    ("write of row 5", 4.7, ("WWL5", "WWLON"), (3.5, 6.0)),
    ("read of the dummy row", 7.7, ("RWLD", "RWLBD"), (6.1, 9.5)),
    ("write of the dummy row", 9.7, ("WWLD", "WWLON"), (8.5, 11.0)),
]
DECODER_STOP = 11 * NS
SETTLED = 0.2
GLITCH = 0.3

WORD = 0xA5C3
# phase, sample time (ns), expected bit of every WBL
BITLINE_PHASES = [
    ("parked", 1.8, [1] * 16),
    ("clear window", 2.8, [0] * 16),
    ("data", 3.8, [(WORD >> column) & 1 for column in range(16)]),
    ("dummy pattern", 4.8, [1 - column % 2 for column in range(16)]),
    ("parked again", 5.8, [1] * 16),
]
BITLINE_STOP = 7 * NS
PRECHARGE_EDGE = 0.525
RESTORE_WINDOW = (0.32, 0.52)
RESTORED = 0.01


class SimulationError(RuntimeError):
    pass


def scratch_deck(case, block, folder, stuck=None):
    """Write a copy of a case deck with the tt models, the kit cells and the block."""
    lines = (CASES / case).read_text().splitlines()
    body = lines[1:]

    # hold one input source at 0 V to stand for a missing input
    if stuck:
        prefix = f"v{stuck.lower()} "
        hits = [index for index, line in enumerate(body) if line.startswith(prefix)]
        if len(hits) != 1:
            raise SimulationError(f"{case} has no single source for {stuck}")
        body[hits[0]] = f"v{stuck.lower()} {stuck}_SOURCE VSS 0"

    header = [lines[0], f".lib {MODELS} tt", f".include {CELLS}", f".include {ROOT / 'ip' / block}"]
    path = folder / case
    path.write_text("\n".join(header + body) + "\n")
    return path


def simulate(case, block, folder, stuck=None):
    """Run one case deck in its own folder and return the folder."""
    for needed in (MODELS, CELLS, ROOT / "ip" / block):
        if not needed.is_file():
            raise SimulationError(f"missing {needed}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    deck = scratch_deck(case, block, folder, stuck)

    label = case if stuck is None else f"{case} with {stuck} held low"
    print(f"running {label} at tt", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=150)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {label}: {errors[:3]}")
    print(f"finished {label} in {time.monotonic() - start:.0f} s", flush=True)
    return folder


def read_waves(path, names, stop):
    """Read a wrdata table with one time column and check that the run is whole."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise ValueError(f"{path} has no time column")
    columns = [name.upper() for name in header]
    missing = [name for name in names if name.upper() not in columns]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 100:
        raise ValueError(f"{path} holds only {len(rows)} time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not finite")

    # reject a run that stopped short or a table out of order
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path} has time points out of order")
    if abs(times[-1] - stop) > 1e-12:
        raise ValueError(f"{path} ends at {times[-1]:.3e} s, not {stop:.3e} s")

    waves = {"time": times}
    for name in names:
        waves[name] = data[:, columns.index(name.upper())]
    return waves


def level(waves, name, at):
    """Voltage of a vector at a time in ns."""
    return float(np.interp(at * NS, waves["time"], waves[name]))


def excursion(waves, name, rest, windows):
    """Largest distance of a vector from its rest level outside the windows (ns)."""
    times = waves["time"]
    outside = np.ones(times.shape, dtype=bool)
    for start, end in windows:
        outside &= (times < start * NS) | (times > end * NS)
    return float(np.max(np.abs(waves[name][outside] - rest)))


def crossing(waves, name, threshold, rising, after):
    """First time (ns) after a time (ns) at which a vector crosses a level, or None."""
    times = waves["time"]
    values = waves[name] - threshold
    for index in np.nonzero(times > after * NS)[0]:
        before, now = values[index - 1], values[index]
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            fraction = before / (before - now)
            return (times[index - 1] + fraction * (times[index] - times[index - 1])) / NS
    return None


def settle_time(waves, name, target, tolerance, after, until):
    """Time (ns) from a start until a vector enters a band around a target and stays there."""
    times = waves["time"]
    span = (times >= after * NS) & (times <= until * NS)
    outside = np.nonzero(span & (np.abs(waves[name] - target) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times) or times[last + 1] > until * NS:
        return None
    return times[last + 1] / NS - after


def rest_level(name):
    return VDD if name.startswith("RWL") and not name.startswith("RWLB") else 0.0


def decoder_failures(waves):
    """List every way the decoder waveforms depart from the expected selection."""
    failures = []

    # check every word line at every sample
    for phase, at, selected, _ in DECODER_PHASES:
        for name in WORD_LINES:
            rest = rest_level(name)
            expected = VDD - rest if name in selected else rest
            value = level(waves, name, at)
            if abs(value - expected) > SETTLED:
                failures.append(f"{phase}: {name} at {value:.2f} V, expected {expected:.1f} V")

    # check for glitches outside each line's own phases
    for name in WORD_LINES:
        windows = [window for _, _, selected, window in DECODER_PHASES if name in selected]
        worst = excursion(waves, name, rest_level(name), windows)
        if worst > GLITCH:
            failures.append(f"{name} moves {worst:.2f} V from rest outside its own phases")

    # check that RWLB rises no later than RWL falls
    for word_line, boost in (("RWL5", "RWLB5"), ("RWLD", "RWLBD")):
        window = next(span for _, _, selected, span in DECODER_PHASES if word_line in selected)
        fall = crossing(waves, word_line, VDD / 2, rising=False, after=window[0])
        rise = crossing(waves, boost, VDD / 2, rising=True, after=window[0])
        if fall is None or rise is None or fall > window[1]:
            failures.append(f"{word_line} or {boost} never switches in its read")
        elif rise > fall:
            failures.append(f"{boost} rises {1e3 * (rise - fall):.0f} ps after {word_line} falls")
    return failures


def bitline_failures(waves):
    """List every way the bitline waveforms depart from the expected levels."""
    failures = []

    # check every WBL in each write phase
    for phase, at, bits in BITLINE_PHASES:
        for column, bit in enumerate(bits):
            value = level(waves, f"WBL{column}", at)
            if abs(value - VDD * bit) > SETTLED:
                failures.append(f"{phase}: WBL{column} at {value:.2f} V, expected {VDD * bit:.1f} V")

    # check the precharge of RBL5 from 0.8 V down
    start = level(waves, "RBL5", 0.45)
    if abs(start - (VDD - 0.8)) > 0.05:
        failures.append(f"RBL5 starts at {start:.2f} V, not {VDD - 0.8:.1f} V")
    restore = settle_time(waves, "RBL5", VDD, RESTORED, PRECHARGE_EDGE, 1.8)
    if restore is None or not RESTORE_WINDOW[0] <= restore <= RESTORE_WINDOW[1]:
        failures.append(f"RBL5 restore time {restore} ns, expected {RESTORE_WINDOW[0]} to {RESTORE_WINDOW[1]} ns")

    # check that a closed pair moves as one node and an open pair does not
    drops = {name: level(waves, name, begin) - level(waves, name, end)
             for name, begin, end in (("RBL2", 2.45, 3.5), ("RBL3", 2.45, 3.5),
                                      ("RBL6", 5.45, 6.5), ("RBL7", 5.45, 6.5))}
    if not 0.2 < drops["RBL2"] < 0.45:
        failures.append(f"closed pair: RBL2 drops {drops['RBL2']:.3f} V, expected near 0.31 V")
    if abs(drops["RBL2"] - drops["RBL3"]) > 0.02:
        failures.append(f"closed pair: RBL3 drops {drops['RBL3']:.3f} V against {drops['RBL2']:.3f} V on RBL2")
    if not 0.45 < drops["RBL6"] < 0.9:
        failures.append(f"open pair: RBL6 drops {drops['RBL6']:.3f} V, expected near 0.67 V")
    if abs(drops["RBL7"]) > 0.01:
        failures.append(f"open pair: RBL7 moves {drops['RBL7']:.3f} V")
    return failures


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start the four simulations, two at a time."""
    jobs = {
        "decoder": ("decoder_tt.sp", "fendram_decoder.spice", None),
        "decoder without RDEN": ("decoder_tt.sp", "fendram_decoder.spice", "RDEN"),
        "bitline": ("bitline_tt.sp", "fendram_bitline.spice", None),
        "bitline without CLR": ("bitline_tt.sp", "fendram_bitline.spice", "CLR"),
    }
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    futures = {}
    for name, (case, block, stuck) in jobs.items():
        folder = tmp_path_factory.mktemp(name.replace(" ", "_"))
        futures[name] = pool.submit(simulate, case, block, folder, stuck)
    yield futures
    pool.shutdown(wait=True)


def decoder_waves(runs, name):
    return read_waves(runs[name].result() / "decoder.txt", WORD_LINES, DECODER_STOP)


def bitline_waves(runs, name):
    return read_waves(runs[name].result() / "bitline.txt", READ_BITLINES + WRITE_BITLINES, BITLINE_STOP)


def test_decoder_selects_row_5_then_far_dummy_row(runs):
    waves = decoder_waves(runs, "decoder")
    failures = decoder_failures(waves)
    print("decoder:", "; ".join(failures) or "row 5 and the dummy row selected alone, no glitch over 0.3 V")
    assert failures == []


def test_decoder_check_fails_without_rden(runs):
    failures = decoder_failures(decoder_waves(runs, "decoder without RDEN"))
    print("decoder without RDEN:", "; ".join(failures[:4]))
    assert any(failure.startswith("read of row 5: RWL5 ") for failure in failures)
    assert any(failure.startswith("read of the dummy row: RWLD ") for failure in failures)


def test_bitline_writes_parks_and_precharges(runs):
    waves = bitline_waves(runs, "bitline")
    failures = bitline_failures(waves)
    restore = settle_time(waves, "RBL5", VDD, RESTORED, PRECHARGE_EDGE, 1.8)
    print(f"bitline: RBL5 within 10 mV of VDD {restore} ns after PRE_N;",
          "; ".join(failures) or "every WBL phase and both pairs as expected")
    assert failures == []


def test_bitline_check_fails_without_clr(runs):
    failures = bitline_failures(bitline_waves(runs, "bitline without CLR"))
    print("bitline without CLR:", "; ".join(failures[:4]))
    assert any(failure.startswith("clear window: WBL0 ") for failure in failures)
    assert not any(failure.startswith("parked") for failure in failures)


@pytest.mark.parametrize("column", [0, 15])
def test_bitline_check_finds_one_wrong_column(runs, column):
    waves = bitline_waves(runs, "bitline")
    name = f"WBL{column}"
    waves[name] = np.where(np.abs(waves["time"] - 3.8 * NS) < 0.3 * NS, VDD - waves[name], waves[name])
    failures = bitline_failures(waves)
    assert len(failures) == 1 and failures[0].startswith(f"data: {name} ")


@pytest.mark.parametrize("name", ["RWL0", "RWLD"])
def test_decoder_glitch_limit(runs, name):
    waves = decoder_waves(runs, "decoder")
    dip = np.abs(waves["time"] - 5.8 * NS) < 0.05 * NS
    shallow = dict(waves, **{name: np.where(dip, waves[name] - 0.25, waves[name])})
    deep = dict(waves, **{name: np.where(dip, waves[name] - 0.35, waves[name])})
    assert decoder_failures(shallow) == []
    failures = decoder_failures(deep)
    assert len(failures) == 1 and failures[0].startswith(f"{name} moves 0.3")


def test_decoder_late_boost_is_caught(runs):
    waves = decoder_waves(runs, "decoder")
    late = dict(waves, RWLB5=np.interp(waves["time"] - 0.1 * NS, waves["time"], waves["RWLB5"]))
    failures = decoder_failures(late)
    assert len(failures) == 1 and failures[0].startswith("RWLB5 rises ")


@pytest.mark.parametrize("damage", ["short row", "word", "nan", "no column", "cut short", "empty"])
def test_reader_rejects_damaged_tables(tmp_path, damage):
    names = ["RBL0", "WBL0"]
    times = np.linspace(0, BITLINE_STOP, 200)
    lines = [" time RBL0 WBL0"] + [f" {t:.8e} 1.8 0.0" for t in times]
    if damage == "short row":
        lines[50] = f" {times[49]:.8e} 1.8"
    elif damage == "word":
        lines[50] = f" {times[49]:.8e} 1.8 high"
    elif damage == "nan":
        lines[50] = f" {times[49]:.8e} nan 0.0"
    elif damage == "no column":
        lines = [line.rsplit(" ", 1)[0] for line in lines]
    elif damage == "cut short":
        lines = lines[:150]
    elif damage == "empty":
        lines = []
    path = tmp_path / "bitline.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_waves(path, names, BITLINE_STOP)


def test_reader_accepts_a_whole_table(tmp_path):
    times = np.linspace(0, BITLINE_STOP, 200)
    path = tmp_path / "bitline.txt"
    path.write_text("\n".join([" time RBL0 WBL0"] + [f" {t:.8e} 1.8 {t / NS:.3f}" for t in times]) + "\n")
    waves = read_waves(path, ["RBL0", "WBL0"], BITLINE_STOP)
    assert level(waves, "WBL0", 3.5) == pytest.approx(3.5, abs=1e-3)
    assert crossing(waves, "WBL0", 2.0, rising=True, after=0.0) == pytest.approx(2.0, abs=1e-3)
    assert crossing(waves, "WBL0", 2.0, rising=False, after=0.0) is None
