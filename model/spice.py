"""ngspice runs of the model's block decks."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def environment():
    """Header, netlist, folder and corner that signoff hands a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR",
             "corner": "SIGNOFF_CORNER", "process": "SIGNOFF_PROCESS", "vdd": "SIGNOFF_VDD",
             "temp": "SIGNOFF_TEMP"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    found = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("header", "netlist"):
        if not Path(found[key]).is_file():
            raise RunError(f"{found[key]} is missing")
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return found


def run(deck_text, name, folder, timeout=1800):
    """Write the deck, run ngspice in batch and return its log; an error or a crash raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"ngspice {deck.name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck.name} ran past {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise RunError(f"{deck.name} failed with exit code {result.returncode}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise RunError(f"{deck.name}: {line.strip()}")
    return text


def figures(text, names):
    """Values printed as 'name = number'; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"garbled figure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"figures missing from the log: {', '.join(missing)}")
    return found


def load_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise RunError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise RunError(f"{path}:{number}: {len(row)} values for {len(names)} names")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}
