"""Retention transient of the column-pair slice, read one row at a time at rising waits."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(BENCHES))
import spice  # noqa: E402
import cell_runs  # noqa: E402
import retention_stimulus as stimulus  # noqa: E402

FIRST_SHARE = 0.4
SHARE_STEP = 0.09
READS = 14
# ngspice's longest step in the waits
MAX_STEP = 5e-6
VECTORS = ("sae", "q0", "q1", "t_rbl0", "t_rbl1", "b_rbl0", "b_rbl1")
ZERO_HALF = "T"


class SliceError(Exception):
    pass


def waits(prediction):
    return [prediction * (FIRST_SHARE + SHARE_STEP * index) for index in range(READS)]


def hold_low(plan, level):
    """Raise or drop WEN and CLR together at the start of the cycle, which holds every WBL of
    both halves at 0 V while they are high."""
    for line in ("WEN", "CLR"):
        plan.set(line, level, plan.now)


def edges(env):
    """The slice's edges for the run's corner and supply."""
    try:
        return stimulus.corner_timing(env["corner"], float(env["vdd"]))
    except (KeyError, ValueError) as error:
        raise SliceError(f"no slice edges for {env['corner']} at {env['vdd']} V: {error}") from None


def schedule(prediction, edges, traffic=False):
    """Write once, read each half's spare row fresh, then one row at each wait after a refresh.
    With traffic, every WBL is held at 0 V through the waits."""
    plan = stimulus.Schedule(edges)
    reads = []

    # 0 down column 0 of the top half and column 1 of the bottom half, 1 in the others
    stimulus.write_column(plan, ZERO_HALF)
    written = plan.now

    # fresh reads of row 7 in both halves
    for half in stimulus.HALVES:
        reads.append({"cycle": plan.now, "half": half, "row": 7, "wait": plan.now - written})
        plan.read(half, 7)

    # rows 0 to 6, alternating halves, each after a refresh of both dummy rows
    for index, wait in enumerate(waits(prediction)):
        start = written + wait - stimulus.PERIOD
        # the WBLs park for one idle cycle before the refresh, so it starts from the usual levels
        release = start - stimulus.PERIOD if traffic else start
        if release < plan.now:
            raise SliceError(f"the wait of {wait:.4g} s comes before the previous read ends")
        if traffic:
            hold_low(plan, 1)
        plan.wait(release - plan.now)
        if traffic:
            hold_low(plan, 0)
            plan.wait(stimulus.PERIOD)
        plan.refresh()
        half = stimulus.HALVES[index % 2]
        reads.append({"cycle": plan.now, "half": half, "row": index // 2, "wait": plan.now - written})
        plan.read(half, index // 2)
    plan.wait(stimulus.PERIOD)
    return plan, reads


def expected_bits(half):
    """Column 0 and column 1 as written by write_column with the zero half on top."""
    zero = 0 if half == ZERO_HALF else 1
    return (zero, 1 - zero)


def deck(env, plan, table="slice.txt"):
    lines = [f"* fendram retention transient at {env['corner']}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             cell_runs.slice_blocks(env),
             f".include {BENCHES / 'slice.inc'}",
             "* The default gmin across each junction would leak more than a storage node's own junction.",
             ".option gmin=1e-15"]
    for line, changes in plan.changes.items():
        lines.append(f"v{line.lower()} {line}_IN VSS {stimulus.pwl(changes, stimulus.REST[line])}")
    vectors = " ".join(f"v({name})" for name in VECTORS)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"save {vectors}",
              "* Long steps in the waits; the PWL breakpoints keep every active cycle fine.",
              f"tran 0.1n {plan.now:.9g} 0 {MAX_STEP:g}",
              "let steps = length(time)",
              'echo "steps = $&steps"',
              f"wrdata {table} {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def score(table, reads, vdd):
    """Each read's bits and its smallest split at sense enable, in mV toward the stored bit."""
    times = table["time"]
    sae = table["v(sae)"]
    results = []
    for read in reads:
        cycle = read["cycle"]
        window = (times >= cycle) & (times <= cycle + stimulus.PERIOD * 0.75)
        rising = np.nonzero(window[1:] & (sae[:-1] < vdd / 2) & (sae[1:] >= vdd / 2))[0]
        if len(rising) != 1:
            raise SliceError(f"{len(rising)} sense enables in the read at {cycle:.6g} s")
        index = rising[0]
        share = (vdd / 2 - sae[index]) / (sae[index + 1] - sae[index])

        def at_sense(name):
            vector = table[f"v({name})"]
            return vector[index] + share * (vector[index + 1] - vector[index])

        sample = cycle + stimulus.PERIOD / 2
        bits, splits, wrong = [], [], []
        for column, expected in enumerate(expected_bits(read["half"])):
            level = float(np.interp(sample, times, table[f"v(q{column})"]))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise SliceError(f"Q{column} at {level:.3f} V in the read at {cycle:.6g} s")
            bit = int(level > vdd / 2)
            top, bottom = at_sense(f"t_rbl{column}"), at_sense(f"b_rbl{column}")
            data, reference = (top, bottom) if read["half"] == "T" else (bottom, top)
            split = (reference - data) if expected else (data - reference)
            bits.append(bit)
            splits.append(split * 1e3)
            wrong.append(bit != expected)
        results.append({**read, "bits": bits, "expected": list(expected_bits(read["half"])),
                        "split_mv": splits, "wrong": wrong})
    return results


def run(env, prediction, folder, traffic=False):
    """Scored reads and the step count of one transient, quiet or with every WBL at 0 V."""
    name = "slice_traffic" if traffic else "slice_retention"
    plan, reads = schedule(prediction, edges(env), traffic)
    log = spice.run(deck(env, plan, f"{name}.txt"), name, folder, timeout=3600)
    steps = spice.figures(log, ["steps"])["steps"]
    table = spice.load_table(Path(folder) / f"{name}.txt")
    return score(table, reads, env["vdd"]), steps
