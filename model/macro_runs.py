"""Whole-macro runs of the standby model."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
from spice import RunError  # noqa: E402,F401
from stimulus import EDGE, PERIOD, edge_time, idle, refresh, write  # noqa: E402

# upper levels, which signoff's netlist leaves out
UPPER_FILES = tuple(ROOT / "ip" / name for name in
                    ("fendram.spice", "fendram_control.spice", "fendram_replica.spice", "fendram_bitline.spice",
                     "fendram_sense.spice", "fendram_wires.spice"))
HARNESS = ROOT / "benches" / "harness.inc"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_PREFIX = "sky130_fd_sc_hd__"
DEVICE_PREFIX = "sky130_fd_pr__"  # the kit's devices, which the header's models define

# sleep run: a write, then SLEEP with the clock running, then SLEEP with the clock held low
SLEEP_WORD = (5, 0x5A3C)
SLEEP_SETTLE = 2
SLEEP_WINDOW = 4
STILL_SETTLE = 1
STILL_WINDOW = 2

# refresh run: a word of ones, which discharges the most read bitlines
REFRESH_WORD = (3, 0xFFFF)

# write traffic: back-to-back writes of 0x0000 to a row of the top half
TRAFFIC_WORD = (0, 0x0000)
TRAFFIC_WRITES = 3




def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{what} {path} is missing")
    return path.read_text()


def statements(text):
    """Lines of a SPICE text with continuations joined and comments dropped, each with the index of its first line."""
    joined = []
    for index, line in enumerate(text.split("\n")):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise RunError(f"line {index + 1}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((index, stripped))
    return joined


def subcircuits(text, source="netlist"):
    """Top-level .subckt blocks of a SPICE text, by lower-case name, each as the text from .subckt to .ends."""
    lines = text.split("\n")
    blocks, depth, start, name = {}, 0, None, None
    for index, statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise RunError(f"{source}:{index + 1}: .subckt without a name")
            if depth == 0:
                start, name = index, words[1].lower()
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise RunError(f"{source}:{index + 1}: .ends without .subckt")
            depth -= 1
            if depth == 0:
                blocks.setdefault(name, "\n".join(lines[start:index + 1]))
    if depth:
        raise RunError(f"{source}: .subckt {name} has no .ends")
    return blocks


def instantiated(text):
    """Lower-case names of the subcircuits that the X lines of a SPICE text call, the kit's devices left out."""
    names = set()
    for _, statement in statements(text):
        if statement[0].lower() != "x":
            continue
        words = [word for word in statement.split() if "=" not in word]
        if len(words) < 2:
            raise RunError(f"instance without a subcircuit: {statement}")
        if not words[-1].lower().startswith(DEVICE_PREFIX):
            names.add(words[-1].lower())
    return names


def kit_cells(environment=os.environ):
    root = environment.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    return Path(root) / KIT_CELLS


def kit_blocks(calls, defined, kit=None):
    """Definitions of the kit's standard cells among calls that are not in defined, by name."""
    wanted = sorted(name for name in calls - defined if name.startswith(KIT_PREFIX))
    if not wanted:
        return {}
    kit = Path(kit) if kit else kit_cells()
    library = subcircuits(read_text(kit, "kit cell library"), str(kit))
    cells = {}
    for name in wanted:
        if name not in library:
            raise RunError(f"{name} is neither in the netlist nor in {kit}")
        cells[name] = library[name]
    return cells


def assemble(title, header, netlist, sources, control, upper_files=None, harness=None, kit=None):
    """Text of a whole-macro deck around signoff's header and netlist."""
    upper_files = UPPER_FILES if upper_files is None else upper_files
    harness = HARNESS if harness is None else harness
    netlist_text = read_text(netlist, "netlist")
    read_text(header, "header")
    harness_text = read_text(harness, "harness")
    defined = set(subcircuits(netlist_text, str(netlist)))

    # copy only the upper levels that the netlist lacks
    upper = {}
    for path in upper_files:
        for name, block in subcircuits(read_text(path, "upper level"), str(path)).items():
            if name not in defined and name not in upper:
                upper[name] = block

    # take the harness's kit cells that the netlist lacks from the kit
    calls = instantiated(harness_text)
    for block in upper.values():
        calls |= instantiated(block)
    cells = kit_blocks(calls, defined | set(upper), kit)

    # check that every call has a definition
    unknown = sorted(calls - defined - set(upper) - set(cells))
    if unknown:
        raise RunError(f"no definition of {', '.join(unknown)}: is every leaf cell in the bench's cell list?")

    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", "",
             "* upper levels of ip/"]
    lines += list(upper.values())
    if cells:
        lines += ["", "* kit cells of the harness"] + list(cells.values())
    lines += ["", f".include {Path(harness).resolve()}", "", *sources, "", ".ic v(xdut.act)=0", "",
              ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def sources(cycles, clock_edges=None):
    """PWL sources of the harness inputs; the clock stops low after its first clock_edges rising edges."""
    return stimulus.input_sources(cycles, clock_edges)


FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"\berror\b|\baborted\b|timestep too small|no such vector|stepping failed", re.IGNORECASE)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def parse_figures(text, names):
    """Figures printed as 'name = number' in an ngspice log; every name must be there once, as a finite number."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if ERROR.search(line):
            raise RunError(f"ngspice: {line.strip()}")
        # a singular first Newton step of the operating point is only a failure if no stepping
        # method recovers it
        if SINGULAR.search(line) and not any(RECOVERED.search(later) for later in lines[index + 1:index + 6]):
            raise RunError(f"ngspice: {line.strip()}")
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"garbled figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise RunError(f"figure is not a number: {line.strip()}")
        if name in figures:
            raise RunError(f"{name} is printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"no figure {', '.join(missing)} in the log")
    return figures


def run(folder, name, sources_lines, control, names, header=None, netlist=None):
    """Write a deck into folder, run ngspice on it and return its figures and CPU seconds."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run from a signoff command bench)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(assemble(f"fendram {name} run", header, netlist, sources_lines, control))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode:
        raise RunError(f"ngspice exited with {result.returncode} on {deck}; see {name}.log")
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return parse_figures(log, names), cpu


def window(first, count):
    """Start and end of count whole periods, from the start of the clock fall before edge first."""
    start = edge_time(first) - PERIOD / 2
    return start, start + count * PERIOD


def sleep_schedule():
    """Cycles of the sleep run, the number of clock edges, the clocked and the still windows."""
    addr, word = SLEEP_WORD
    running = SLEEP_SETTLE + SLEEP_WINDOW
    cycles = [idle(), write(addr, word)] + [idle(sleep=1)] * (running + STILL_SETTLE + STILL_WINDOW)
    return cycles, 2 + running, window(2 + SLEEP_SETTLE, SLEEP_WINDOW), window(2 + running + STILL_SETTLE, STILL_WINDOW)


def refresh_schedule():
    """Cycles of the refresh run, the window of the REF cycle and the idle cycle after it, and an idle window."""
    addr, word = REFRESH_WORD
    cycles = [idle(), write(addr, word), idle(), refresh(addr), idle(), idle()]
    return cycles, window(3, 2), window(5, 1)


def sleep_power(folder, header=None, netlist=None):
    """Supply power of the sleeping macro with the clock running (sleep_uw) and held (leakage_uw), in uW."""
    cycles, clock_edges, (clock_start, clock_end), (still_start, still_end) = sleep_schedule()
    stop = edge_time(len(cycles))

    # average the macro's own VDD only, since vbench feeds the input buffers and Q loads
    control = [
        "save vdd i(vdd)",
        f"tran 100p {stop:.6g} 0 2n uic",
        f"meas tran i_clocked avg i(vdd) from={clock_start:.6g} to={clock_end:.6g}",
        f"meas tran i_still avg i(vdd) from={still_start:.6g} to={still_end:.6g}",
        "let sleep_uw = -i_clocked * vecmax(v(vdd)) * 1e6",
        "let leakage_uw = -i_still * vecmax(v(vdd)) * 1e6",
        "print sleep_uw",
        "print leakage_uw",
    ]
    figures, cpu = run(folder, "sleep", sources(cycles, clock_edges), control, ("sleep_uw", "leakage_uw"),
                       header, netlist)
    if figures["sleep_uw"] <= 0 or figures["leakage_uw"] <= 0:
        raise RunError(f"sleep power is not positive: {figures}")
    return figures, cpu


def refresh_energy(folder, header=None, netlist=None):
    """Supply energy of one REF cycle (refresh_pj) and of one awake idle cycle (idle_pj), in pJ."""
    cycles, (refresh_start, refresh_end), (idle_start, idle_end) = refresh_schedule()
    stop = edge_time(len(cycles))

    # The window holds the REF cycle and the idle cycle after it, so the tail of the cycle (WBL park
    # and precharge) falls inside it, and one awake idle cycle, taken after the tail, is taken off.
    # The REF cycle keeps its own clock and leakage, which the macro pays while it refreshes, and the
    # sleep power over those 20 ns is far below 1% of the figure, so neither is taken off. The window
    # also holds the address registers' return to 0, so the figure errs high by one address change.
    # Charge is meas avg times the window, whose ends are clock breakpoints. meas integ switches to
    # Simpson's rules where steps are equal, which weights the trapezoidal ringing of a supply
    # current unevenly and was 0.1 pJ off on one idle cycle.
    control = [
        "save vdd i(vdd)",
        f"tran 100p {stop:.6g} 0 2n uic",
        f"meas tran i_refresh avg i(vdd) from={refresh_start:.6g} to={refresh_end:.6g}",
        f"meas tran i_idle avg i(vdd) from={idle_start:.6g} to={idle_end:.6g}",
        f"let idle_pj = -i_idle * {idle_end - idle_start:.6g} * vecmax(v(vdd)) * 1e12",
        f"let refresh_pj = -i_refresh * {refresh_end - refresh_start:.6g} * vecmax(v(vdd)) * 1e12 - idle_pj",
        "print refresh_pj",
        "print idle_pj",
    ]
    figures, cpu = run(folder, "refresh", sources(cycles), control, ("refresh_pj", "idle_pj"), header, netlist)
    if figures["refresh_pj"] <= 0 or figures["idle_pj"] <= 0:
        raise RunError(f"refresh energy is not positive: {figures}")
    return figures, cpu


def traffic_duty(folder, temp=None, header=None, netlist=None):
    """Share of a cycle for which back-to-back writes of 0x0000 hold a WBL of the written half low."""
    cycles = [idle()] + [write(TRAFFIC_WORD[0], TRAFFIC_WORD[1])] * TRAFFIC_WRITES + [idle()]
    stop = edge_time(len(cycles))
    edge = edge_time(1 + TRAFFIC_WRITES // 2)
    control = ["save vdd v(xdut.t_wbl0)"]
    if temp is not None:
        control.append(f"option temp={temp:g}")

    # the low pulse of the middle write, between the crossings of mid-rail
    control += [
        f"tran 100p {stop:.6g} 0 2n uic",
        "let half = vecmax(v(vdd)) / 2",
        f"meas tran wbl_fall when v(xdut.t_wbl0)=$&half fall=1 td={edge:.6g}",
        f"meas tran wbl_rise when v(xdut.t_wbl0)=$&half rise=1 td={edge:.6g}",
        f"let traffic_duty = (wbl_rise - wbl_fall) / {PERIOD:.6g}",
        "print traffic_duty",
    ]
    figures, cpu = run(folder, "traffic", sources(cycles), control, ("traffic_duty",), header, netlist)
    if not 0 < figures["traffic_duty"] < 1:
        raise RunError(f"a WBL low for {figures['traffic_duty']} of a cycle")
    return figures["traffic_duty"], cpu
