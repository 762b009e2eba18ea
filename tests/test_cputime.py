"""CPU sampler of the CI run."""

import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / ".ci"))
import cputime  # noqa: E402

SCRIPT = Path(cputime.__file__).resolve()
TICK = os.sysconf("SC_CLK_TCK")

# burns CPU until its own clock shows the seconds asked, writes that clock, then idles
BURNER = """
import sys, time
target = float(sys.argv[1])
while time.process_time() < target:
    pass
open(sys.argv[2], "w").write(str(time.process_time()))
time.sleep(float(sys.argv[3]))
"""


def stat_line(pid, command="ngspice", parent=1, user=0, system=0, start=100, state="R"):
    fields = [state, parent] + [0] * 9 + [user, system] + [0] * 6 + [start] + [0] * 10
    return f"{pid} ({command}) " + " ".join(map(str, fields)) + "\n"


def fake_process(proc, pid, folder, **stat):
    entry = proc / str(pid)
    entry.mkdir(parents=True, exist_ok=True)
    (entry / "stat").write_text(stat_line(pid, **stat))
    (entry / "environ").write_bytes(b"PATH=/usr/bin\0")
    (entry / "cwd").unlink(missing_ok=True)
    (entry / "cwd").symlink_to(folder)
    return entry


def run_folder(root, config, bench, point):
    folder = root / "build" / "signoff" / config / "spec" / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def burn(folder, seconds, idle, record):
    return subprocess.Popen([sys.executable, "-c", BURNER, str(seconds), str(record), str(idle)], cwd=folder)


def test_a_known_burn_is_measured(tmp_path):
    root = tmp_path / "project"
    folders = [run_folder(root, "fendram", "march", "tt"), run_folder(root, "fendram", "split", "ss")]
    record = tmp_path / "cputime.jsonl"
    watcher = subprocess.Popen([sys.executable, str(SCRIPT), "watch", str(os.getpid()), str(record), "--interval", "0.2"])
    time.sleep(0.5)

    # burn 1.5 s and 0.6 s, each left idle long enough for the last poll to see it
    print("burning 1.5 s and 0.6 s of CPU in two run folders", flush=True)
    burners = [burn(folder, seconds, 1.0, tmp_path / f"own{index}") for index, (folder, seconds) in enumerate(zip(folders, (1.5, 0.6)))]
    for burner in burners:
        assert burner.wait(timeout=60) == 0
    watcher.send_signal(signal.SIGTERM)
    assert watcher.wait(timeout=30) == 0

    entries = cputime.load(record)
    by_folder = {cputime.run_folder(entry["folder"], root): entry["seconds"] for entry in entries}
    own = [float((tmp_path / f"own{index}").read_text()) for index in range(2)]
    assert by_folder[("fendram/spec/march/tt", "fendram/spec/march")] == pytest.approx(own[0], abs=0.1)
    assert by_folder[("fendram/spec/split/ss", "fendram/spec/split")] == pytest.approx(own[1], abs=0.1)
    assert own[0] >= 1.5 and own[1] >= 0.6


def test_the_largest_reading_of_a_process_is_kept(tmp_path):
    proc, folder = tmp_path / "proc", run_folder(tmp_path, "fendram", "march", "tt")
    for readings in ((300, 500), (500, 300)):
        sampler = cputime.Sampler(ancestor=1, proc=proc)
        for user in readings:
            fake_process(proc, 40, folder, user=user, system=TICK)
            sampler.poll()
        assert [entry["seconds"] for entry in sampler.processes.values()] == [pytest.approx(500 / TICK + 1)]


def test_a_reused_pid_is_a_new_process(tmp_path):
    proc, folder = tmp_path / "proc", run_folder(tmp_path, "fendram", "march", "tt")
    sampler = cputime.Sampler(ancestor=1, proc=proc)
    fake_process(proc, 40, folder, user=3 * TICK, start=100)
    sampler.poll()
    fake_process(proc, 40, folder, user=2 * TICK, start=900)
    sampler.poll()
    assert sorted(entry["seconds"] for entry in sampler.processes.values()) == [2, 3]


def test_only_descendants_of_the_ancestor_count(tmp_path):
    proc, folder = tmp_path / "proc", run_folder(tmp_path, "fendram", "march", "tt")
    fake_process(proc, 10, folder, command="make", parent=1)
    fake_process(proc, 20, folder, command="signoff", parent=10)
    fake_process(proc, 30, folder, parent=20, user=7 * TICK)
    fake_process(proc, 50, folder, parent=1, user=9 * TICK)
    sampler = cputime.Sampler(ancestor=10, proc=proc)
    sampler.poll()
    assert sorted(entry["pid"] for entry in sampler.processes.values()) == [20, 30]


def test_a_command_with_spaces_and_parentheses_is_read(tmp_path):
    proc, folder = tmp_path / "proc", run_folder(tmp_path, "fendram", "march", "tt")
    fake_process(proc, 40, folder, command="a (b) c", user=4 * TICK, system=TICK)
    assert cputime.read_stat(proc, "40") == ("a (b) c", "R", 1, 5, 100)


@pytest.mark.parametrize("text", ["", "40 ngspice R 1 0\n", "40 (ngspice) R 1 0 0\n", stat_line(40, user="1.5"),
                                  stat_line(41)])
def test_a_garbled_stat_entry_fails(tmp_path, text):
    proc = tmp_path / "proc"
    (proc / "40").mkdir(parents=True)
    (proc / "40" / "stat").write_text(text)
    sampler = cputime.Sampler(ancestor=1, proc=proc)
    with pytest.raises(cputime.SampleError):
        sampler.poll()


def test_a_missing_stat_entry_fails(tmp_path):
    proc = tmp_path / "proc"
    (proc / "40").mkdir(parents=True)
    with pytest.raises(cputime.SampleError):
        cputime.Sampler(ancestor=1, proc=proc).poll()


def test_a_process_that_has_gone_is_skipped(tmp_path):
    proc = tmp_path / "proc"
    proc.mkdir()
    assert cputime.read_stat(proc, "40") is None


def test_a_missing_working_directory_fails(tmp_path):
    proc, folder = tmp_path / "proc", run_folder(tmp_path, "fendram", "march", "tt")
    entry = fake_process(proc, 40, folder)
    (entry / "cwd").unlink()
    with pytest.raises(cputime.SampleError):
        cputime.Sampler(ancestor=1, proc=proc).poll()


@pytest.mark.parametrize("alive, gone", [(False, True), (True, False)])
def test_a_process_that_ends_while_its_folder_is_read(tmp_path, monkeypatch, alive, gone):
    print("reading /proc/40/environ raises ESRCH; the process is", "still there" if alive else "gone")
    proc = tmp_path / "proc"
    fake_process(proc, 40, tmp_path)

    def vanished(self):
        raise ProcessLookupError(3, "No such process")

    monkeypatch.setattr(Path, "read_bytes", vanished)
    monkeypatch.setattr(cputime, "read_stat", lambda proc, pid: ("ngspice", "R", 1, 1.0, 100) if alive else None)
    if gone:
        assert cputime.folder_of(proc, "40", "R") is None
    else:
        with pytest.raises(cputime.SampleError):
            cputime.folder_of(proc, "40", "R")


def test_a_process_that_loses_its_folder_while_exiting_is_skipped(tmp_path, monkeypatch):
    print("/proc/40/cwd is gone while stat still says R, and says Z at the next poll")
    proc, folder = tmp_path / "proc", run_folder(tmp_path, "fendram", "march", "tt")
    entry = fake_process(proc, 40, folder)
    (entry / "cwd").unlink()
    states = iter(["R", "Z"])
    monkeypatch.setattr(cputime, "read_stat", lambda proc, pid: ("ngspice", next(states), 1, 1.0, 100))
    assert cputime.folder_of(proc, "40", "R") is None


def test_a_command_bench_is_placed_by_its_signoff_dir(tmp_path):
    proc, folder = tmp_path / "proc", run_folder(tmp_path, "fendram", "model", "ff_85")
    entry = fake_process(proc, 40, tmp_path)
    (entry / "environ").write_bytes(b"PATH=/usr/bin\0SIGNOFF_DIR=" + bytes(folder) + b"\0")
    sampler = cputime.Sampler(ancestor=1, proc=proc)
    sampler.poll()
    assert [entry["folder"] for entry in sampler.processes.values()] == [str(folder)]


def write_record(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def report(tmp_path, record, times=None):
    argv = [sys.executable, str(SCRIPT), "report", str(record), "--root", str(tmp_path)]
    if times:
        argv += ["--times", str(times)]
    return subprocess.run(argv, capture_output=True, text=True)


def test_the_report_adds_runs_by_bench(tmp_path):
    march, fault = run_folder(tmp_path, "fendram", "march", "tt"), run_folder(tmp_path, "fendram/faults/clear/run", "split", "ss")
    entries = [{"pid": 1, "start": 1, "command": "ngspice", "seconds": 600.0, "folder": str(march)},
               {"pid": 2, "start": 1, "command": "python3", "seconds": 6.0, "folder": str(march)},
               {"pid": 3, "start": 1, "command": "ngspice", "seconds": 300.0, "folder": str(fault)},
               {"pid": 4, "start": 1, "command": "ngspice", "seconds": 54.0, "folder": "/tmp/elsewhere"}]
    record = write_record(tmp_path / "cputime.jsonl", entries)
    times = tmp_path / "times.txt"
    times.write_text("0m0.010s 0m0.020s\n16m0.000s 0m30.000s\n")
    done = report(tmp_path, record, times)
    print(done.stdout, flush=True)
    assert done.returncode == 0, done.stderr
    assert "606.0 s  fendram/spec/march/tt" in done.stdout
    assert "5.00 min  fendram/faults/clear/run/spec/split (1 run)" in done.stdout
    assert "54.0 s  ngspice (1 process)" in done.stdout
    assert "total sampled: 16.0 CPU-minutes" in done.stdout
    assert "from bash's times: 16.5 CPU-minutes" in done.stdout


def test_a_run_folder_without_samples_is_unseen(tmp_path):
    march, split = run_folder(tmp_path, "fendram", "march", "tt"), run_folder(tmp_path, "fendram", "split", "tt")
    (split / "run.log").write_text("")
    record = write_record(tmp_path / "cputime.jsonl", [{"pid": 1, "start": 1, "command": "ngspice", "seconds": 60.0, "folder": str(march)}])
    done = report(tmp_path, record)
    assert done.returncode == 0, done.stderr
    assert "unseen  fendram/spec/split/tt" in done.stdout


@pytest.mark.parametrize("text", [None, "", "not json\n", '{"pid": 1, "start": 1, "command": "ngspice", "folder": "/tmp"}\n',
                                  '{"pid": 1, "start": 1, "command": "ngspice", "seconds": -1, "folder": "/tmp"}\n'])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    record = tmp_path / "cputime.jsonl"
    if text is not None:
        record.write_text(text)
    done = report(tmp_path, record)
    assert done.returncode != 0
    assert "cputime:" in done.stderr


@pytest.mark.parametrize("text", ["", "0m0.010s 0m0.020s\n", "0m0.010s 0m0.020s\n16m x 0m30s\n"])
def test_garbled_times_fail(tmp_path, text):
    record = write_record(tmp_path / "cputime.jsonl", [{"pid": 1, "start": 1, "command": "ngspice", "seconds": 60.0, "folder": "/tmp"}])
    times = tmp_path / "times.txt"
    times.write_text(text)
    done = report(tmp_path, record, times)
    assert done.returncode != 0
    assert "cputime:" in done.stderr
