"""Trim bench script tests, with stand-in iverilog and vvp."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/trim_bench"
SCRIPT = ROOT / "tb/run_trim_bench.py"
sys.path.insert(0, str(ROOT / "tb"))
import run_trim_bench  # noqa: E402


def test_known_summary():
    figures = run_trim_bench.parse((CASES / "known.log").read_text())
    assert figures == {"cases": 3, "failures": 1, "cycles": 1052296}


@pytest.mark.parametrize("name, message", [
    ("no_summary.log", "no summary line"),
    ("garbled_case.log", "not a case result"),
    ("garbled_summary.log", "not a summary"),
    ("disagreeing.log", "the case lines 2 and 1"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(run_trim_bench.BenchError, match=message):
        run_trim_bench.parse((CASES / name).read_text())


def test_empty_output_fails():
    with pytest.raises(run_trim_bench.BenchError, match="no summary line"):
        run_trim_bench.parse("")


def stand_in(folder, name, output=None, code=0):
    """A tool that prints a case file and exits with code."""
    folder.mkdir(exist_ok=True)
    tool = folder / name
    text = "#!/bin/sh\n"
    if output is not None:
        text += f"cat '{CASES / output}'\n"
    tool.write_text(text + f"exit {code}\n")
    tool.chmod(0o755)


def run_script(tmp_path, path, signoff_dir=True):
    environment = {"PATH": path, "HOME": str(tmp_path)}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(tmp_path / "run")
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def tools(tmp_path, vvp_output, iverilog_code=0, vvp_code=0):
    folder = tmp_path / "bin"
    stand_in(folder, "iverilog", code=iverilog_code)
    stand_in(folder, "vvp", vvp_output, vvp_code)
    return f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin"


def test_script_prints_figures(tmp_path):
    result = run_script(tmp_path, tools(tmp_path, "known.log"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "cases = 3" in lines
    assert "failures = 1" in lines
    assert "cycles = 1052296" in lines
    assert "case weak_dummy_1: FAIL" in result.stdout


def test_script_fails_without_summary(tmp_path):
    result = run_script(tmp_path, tools(tmp_path, "no_summary.log"))
    assert result.returncode != 0
    assert "no summary line" in result.stderr
    assert "failures =" not in result.stdout


def test_script_fails_when_vvp_fails(tmp_path):
    result = run_script(tmp_path, tools(tmp_path, "known.log", vvp_code=2))
    assert result.returncode != 0
    assert "vvp failed with exit code 2" in result.stderr


def test_script_fails_when_compilation_fails(tmp_path):
    result = run_script(tmp_path, tools(tmp_path, "known.log", iverilog_code=1))
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


def test_script_fails_without_iverilog(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_script(tmp_path, str(empty))
    assert result.returncode != 0
    assert "iverilog is not on the PATH" in result.stderr


def test_script_fails_without_signoff_dir(tmp_path):
    result = run_script(tmp_path, tools(tmp_path, "known.log"), signoff_dir=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
