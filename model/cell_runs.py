"""Block runs of the gain cell: leakage, read current, storage capacitance, written levels."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import spice  # noqa: E402
import macro_runs  # noqa: E402
import retention_stimulus as slice_timing  # noqa: E402

SWEEP_STEP = 0.01
SWEEP_LOW = -0.4
# levels of SN at which its small-signal capacitance is taken
CAPACITANCE_LEVELS = (0.0, 0.3, 0.6, 0.9, 1.2)
MISMATCH_CELLS = 40
# Starting levels of the rows whose split is measured, one level to a row. The other column holds
# the complement, because the read current of the whole word lifts the read word line.
SPLIT_LEVELS = (0.3, 0.5, 0.58, 0.64, 0.7, 0.78, 0.9)
SPLIT_ROWS = range(1, 8)
# a stored 0 some way into its rise, and a fresh 1 as a share of VDD
ZERO_NEIGHBOUR = 0.08
ONE_NEIGHBOUR = 0.48
SLICE = HERE.parent / "benches" / "slice.inc"
SLICE_LEVELS = tuple(HERE.parent / "ip" / name for name in
                     ("fendram_array.spice", "fendram_bitline.spice", "fendram_sense.spice"))
READ_NODES = ["sae", "t_rbl0", "t_rbl1", "b_rbl0", "b_rbl1"]
# a 1 and a 0 in each half after write_column with the zero half on top: row 0, columns 0 and 1
LEVEL_NODES = {"top_zero": "xarray_top.xc00.sn", "top_one": "xarray_top.xc01.sn",
               "bottom_one": "xarray_bottom.xc00.sn", "bottom_zero": "xarray_bottom.xc01.sn"}
# the read's drain level: the data bitline about halfway through its fall at sense enable
READ_DRAIN_DROP = 0.2


@dataclass
class CellCurves:
    """Cell figures at one temperature, all in SI units."""

    temp: float
    vdd: float
    sn: np.ndarray
    leak_quiet: np.ndarray    # into SN, WBL parked at VDD
    leak_traffic: np.ndarray  # into SN, WBL at 0 V
    read: np.ndarray          # read device current against its gate level, RWL at 0 V
    capacitance: float
    written_one: float        # SN after the WWL falls
    written_zero: float
    boost_one: float          # rise of SN while its row is read
    boost_zero: float
    split_levels: np.ndarray     # SN before a read
    split_one_side: np.ndarray   # split toward a 1 at sense enable, in mV, in the column whose
    split_zero_side: np.ndarray  # reference side holds the dummy 1, and in the other column


def header(env, mismatch=False, seed=None):
    """The corner's header; a mismatch run takes it inline with its own seed in place of the
    header's, because ngspice keeps the first seed option that it reads."""
    lines = [f"* fendram cell runs at {env['corner']}"]
    if seed is None:
        lines.append(f".include {env['header']}")
    else:
        text = Path(env["header"]).read_text()
        text, count = re.subn(r"\bseed=\d+", f"seed={seed}", text)
        if count == 0:
            text += f"\n.option seed={seed}\n"
        lines.append(text)
    lines += [f".include {env['netlist']}",
              "* The default gmin across each junction would leak more than a storage node's own junction.",
              ".option gmin=1e-15"]
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    return "\n".join(lines) + "\n"


def slice_blocks(env, text=""):
    """Text of the blocks that signoff's netlist lacks: the slice's upper levels, such as the
    sense pair, which is built from listed leaves, and the kit's standard cells that those levels
    or the deck's own text call, such as a bench's drivers."""
    defined = set(macro_runs.subcircuits(macro_runs.read_text(env["netlist"], "netlist"), env["netlist"]))
    blocks = {}
    for path in SLICE_LEVELS:
        for name, block in macro_runs.subcircuits(macro_runs.read_text(path, "block"), str(path)).items():
            if name not in defined and name not in blocks:
                blocks[name] = block
    calls = macro_runs.instantiated(text + "\n" + SLICE.read_text())
    for block in blocks.values():
        calls |= macro_runs.instantiated(block)
    blocks.update(macro_runs.kit_blocks(calls, defined | set(blocks)))
    return "\n".join(blocks.values()) + "\n"


def dc_deck(env, temps):
    """Leakage into SN in the two WBL states, and read current, against a forced SN."""
    vdd = env["vdd"]
    body = f"""
vsupply vdd 0 {vdd}
vground vss 0 0
vforce force 0 0
vrbl rbl 0 {vdd - READ_DRAIN_DROP:.4f}

* cells: WBL RBL WWL RWL RWLB VSS, each SN forced through its own ammeter
xquiet vdd vdd vss vdd vss vss fendram_cell
vquiet force xquiet.sn 0
xtraffic vss vdd vss vdd vss vss fendram_cell
vtraffic force xtraffic.sn 0
xread vdd rbl vss vss vdd vss fendram_cell
vread force xread.sn 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
"""
    for temp in temps:
        body += f"""option temp={temp:g}
dc vforce {SWEEP_LOW} {vdd} {SWEEP_STEP}
let leak_quiet = -i(vquiet)
let leak_traffic = -i(vtraffic)
let read = -i(vrbl)
wrdata dc_{temp:g}.txt leak_quiet leak_traffic read
"""
    body += ".endc\n.end\n"
    return header(env) + body


def ac_deck(env, temps):
    """Small-signal capacitance of SN at several levels, word lines at rest."""
    vdd = env["vdd"]
    body = f"""
vsupply vdd 0 {vdd}
vground vss 0 0
vforce force 0 dc 0 ac 1
xquiet vdd vdd vss vdd vss vss fendram_cell
vquiet force xquiet.sn 0

.control
set num_threads=1
"""
    for temp in temps:
        body += f"option temp={temp:g}\n"
        for index, level in enumerate(CAPACITANCE_LEVELS):
            body += f"""alter vforce dc = {level}
ac lin 1 1meg 1meg
let c = imag(i(vquiet)) / (2 * pi * 1e6)
echo "capacitance_{int(temp)}_{index} = $&c"
"""
    body += ".endc\n.end\n"
    return header(env) + body


def levels_schedule(env):
    """Row 0 of each half written as write_column writes it, both dummy rows, a read of row 0 in
    each half, then reads of the top half's other rows, whose cells start at the split levels."""
    plan = slice_timing.Schedule(slice_timing.corner_timing(env["corner"], float(env["vdd"])))
    plan.write("T", 0, 0, 1, far_row=0)
    plan.refresh()
    reads = {}
    for half in slice_timing.HALVES:
        reads[half] = plan.now
        plan.read(half, 0)
    # each split row after a refresh of both dummy rows, as in the retention transient
    for row in SPLIT_ROWS:
        plan.refresh()
        reads[row] = plan.now
        plan.read("T", row)
    plan.wait(slice_timing.PERIOD)
    return plan, reads


def split_cells(column, vdd):
    """Starting levels of the top half's rows 1 to 7: the tested column at the split levels, the
    other at a stored 0 when column 0 is tested and at a stored 1 when column 1 is, as the
    retention transient holds them."""
    other = ZERO_NEIGHBOUR if column == 0 else ONE_NEIGHBOUR * vdd
    cells = {}
    for row, level in zip(SPLIT_ROWS, SPLIT_LEVELS):
        cells[f"xarray_top.xc{row}{column}.sn"] = level
        cells[f"xarray_top.xc{row}{1 - column}.sn"] = other
    return cells


def levels_deck(env, temps, plan, column):
    """Written levels and read boost of a 1 and a 0, taken in the column-pair slice."""
    lines = [slice_blocks(env), f".include {SLICE}"]
    lines += [f".ic v({node})={start:.3f}" for node, start in split_cells(column, env["vdd"]).items()]
    for line, changes in plan.changes.items():
        lines.append(f"v{line.lower()} {line}_IN VSS {slice_timing.pwl(changes, slice_timing.REST[line])}")
    nodes = (list(LEVEL_NODES.values()) + READ_NODES
             + [f"xarray_top.xc{row}{column}.sn" for row in SPLIT_ROWS])
    vectors = " ".join(f"v({node})" for node in nodes)
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", f"save {vectors}"]
    for temp in temps:
        lines += [f"option temp={temp:g}", f"tran 0.1n {plan.now:.9g} 0 1n",
                  f"wrdata levels_{temp:g}_{column}.txt {vectors}"]
    lines += [".endc", ".end"]
    return header(env) + "\n".join(lines) + "\n"


def levels(table, reads, vdd, tested=0):
    """SN of each written cell as its half's read starts and its rise by sense enable, and the
    split of each row that starts at a split level."""
    times, sae = table["time"], table["v(sae)"]
    found = {}
    for half in slice_timing.HALVES:
        start = reads[half]
        name = "top" if half == "T" else "bottom"
        rising = np.nonzero((times[1:] > start) & (sae[:-1] < vdd / 2) & (sae[1:] >= vdd / 2))[0]
        if len(rising) == 0:
            raise spice.RunError(f"no sense enable in the read of the {name} half")
        sense = times[rising[0] + 1]
        for bit in ("one", "zero"):
            node = table[f"v({LEVEL_NODES[f'{name}_{bit}']})"]
            stored = float(np.interp(start, times, node))
            found[f"{name}_{bit}"] = (stored, float(np.interp(sense, times, node)) - stored)

    # the split toward a 1 of each row that starts at a split level
    found["split_levels"], found["splits"] = [], []
    for row in SPLIT_ROWS:
        start = reads[row]
        rising = np.nonzero((times[1:] > start) & (sae[:-1] < vdd / 2) & (sae[1:] >= vdd / 2))[0]
        if len(rising) == 0:
            raise spice.RunError(f"no sense enable in the read of row {row}")
        sense = times[rising[0] + 1]
        found["split_levels"].append(float(np.interp(start, times, table[f"v(xarray_top.xc{row}{tested}.sn)"])))
        data = float(np.interp(sense, times, table[f"v(t_rbl{tested})"]))
        reference = float(np.interp(sense, times, table[f"v(b_rbl{tested})"]))
        found["splits"].append((reference - data) * 1e3)
    return found


def mismatch_deck(env, temp, read_gate, one_level, seed):
    """Many separate cells under mismatch: read current near the trip and a 1's leakage."""
    vdd = env["vdd"]
    lines = [f"vsupply vdd 0 {vdd}", "vground vss 0 0", f"vgate gate 0 {read_gate:.4f}",
             f"vone one 0 {one_level:.4f}"]
    for index in range(MISMATCH_CELLS):
        lines += [f"vrbl{index} rbl{index} 0 {vdd - READ_DRAIN_DROP:.4f}",
                  f"xread{index} vdd rbl{index} vss vss vdd vss fendram_cell",
                  f"vread{index} gate xread{index}.sn 0",
                  f"xleak{index} vss vdd vss vdd vss vss fendram_cell",
                  f"vleak{index} one xleak{index}.sn 0"]
    lines += [".control", "set num_threads=1", f"option temp={temp:g}", "op"]
    for index in range(MISMATCH_CELLS):
        lines += [f"let read_{index} = -i(vrbl{index})", f"let leak_{index} = -i(vleak{index})",
                  f'echo "read_{index} = $&read_{index}"', f'echo "leak_{index} = $&leak_{index}"']
    lines += [".endc", ".end"]
    return header(env, mismatch=True, seed=seed) + "\n".join(lines) + "\n"


def characterise(env, temps, folder):
    """Run the three nominal decks and return CellCurves for each temperature."""
    folder = Path(folder)
    spice.run(dc_deck(env, temps), "cell_dc", folder)
    ac_log = spice.run(ac_deck(env, temps), "cell_ac", folder)
    plan, reads = levels_schedule(env)
    for column in (0, 1):
        spice.run(levels_deck(env, temps, plan, column), f"cell_levels_{column}", folder)

    curves = {}
    for temp in temps:
        tag = f"{int(temp)}"
        table = spice.load_table(folder / f"dc_{temp:g}.txt")
        sweep = next(name for name in table if name not in ("leak_quiet", "leak_traffic", "read"))
        names = [f"capacitance_{tag}_{index}" for index in range(len(CAPACITANCE_LEVELS))]
        capacitances = spice.figures(ac_log, names)
        runs = {column: levels(spice.load_table(folder / f"levels_{temp:g}_{column}.txt"), reads,
                               env["vdd"], column) for column in (0, 1)}
        written = runs[0]
        one = [written[name] for name in LEVEL_NODES if name.endswith("one")]
        zero = [written[name] for name in LEVEL_NODES if name.endswith("zero")]
        capacitance = float(np.mean([abs(capacitances[name]) for name in names]))
        curves[temp] = CellCurves(
            temp=temp, vdd=env["vdd"], sn=table[sweep], leak_quiet=table["leak_quiet"],
            leak_traffic=table["leak_traffic"], read=table["read"], capacitance=capacitance,
            written_one=min(level for level, _ in one), written_zero=max(level for level, _ in zero),
            boost_one=float(np.mean([boost for _, boost in one])),
            boost_zero=float(np.mean([boost for _, boost in zero])),
            split_levels=np.array(runs[0]["split_levels"]),
            split_one_side=np.array(runs[0]["splits"]),
            split_zero_side=np.array(runs[1]["splits"]))
    return curves


def mismatch(env, temp, read_gate, one_level, folder, seed=1):
    """Samples of the read current at read_gate and of a 1's leakage with its WBL at 0 V."""
    log = spice.run(mismatch_deck(env, temp, read_gate, one_level, seed), "cell_mismatch", folder)
    names = [f"{kind}_{index}" for index in range(MISMATCH_CELLS) for kind in ("read", "leak")]
    values = spice.figures(log, names)
    read = np.array([values[f"read_{index}"] for index in range(MISMATCH_CELLS)])
    leak = np.array([values[f"leak_{index}"] for index in range(MISMATCH_CELLS)])
    return read, leak
