#!/usr/bin/env python3
"""CPU time of the bench runs."""

import argparse
import json
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
BUDGET_MINUTES = 200
EXIT_POLLS, EXIT_WAIT = 5, 0.05


class SampleError(Exception):
    pass


class Stop(Exception):
    pass


def read_stat(proc, pid):
    """(command, state, parent, CPU seconds, start tick) of one process, or None once it has exited."""
    try:
        text = (proc / pid / "stat").read_text()
    except FileNotFoundError:
        if (proc / pid).exists():
            raise SampleError(f"{proc / pid} has no stat entry") from None
        return None
    except ProcessLookupError:
        return None
    except OSError as error:
        raise SampleError(f"{proc / pid}/stat: {error}") from None

    # take the command from between the outer parentheses, since it may hold spaces
    match = re.fullmatch(r"(\d+) \((.*)\) (.*)", text.strip(), re.S)
    if not match or match[1] != pid:
        raise SampleError(f"{proc / pid}/stat is garbled: {text[:80]!r}")
    fields = match[3].split()
    try:
        state, parent = fields[0], int(fields[1])
        user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
    except (IndexError, ValueError):
        raise SampleError(f"{proc / pid}/stat is garbled: {text[:80]!r}") from None
    return match[2], state, parent, (user + system) / TICK, start


def folder_of(proc, pid, state):
    """The working directory, or the SIGNOFF_DIR of a command bench run from the project's root."""
    if state == "Z":
        return None
    try:
        folder = os.readlink(proc / pid / "cwd")
        if "/spec/" in folder:
            return folder
        environment = (proc / pid / "environ").read_bytes().split(b"\0")
    except (FileNotFoundError, ProcessLookupError):
        # A process that is exiting loses its folder before its stat entry shows it as a zombie,
        # so give it a few polls to finish before calling the folder missing.
        for _ in range(EXIT_POLLS):
            found = read_stat(proc, pid)
            if found is None or found[1] in ("Z", "X"):
                return None
            time.sleep(EXIT_WAIT)
        raise SampleError(f"{proc / pid} has no working directory") from None
    except OSError as error:
        raise SampleError(f"{proc / pid}: {error}") from None
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry.split(b"=", 1)[1].decode(errors="replace")
    return folder


class Sampler:
    def __init__(self, ancestor, proc=Path("/proc"), exclude=()):
        self.ancestor, self.proc, self.exclude = ancestor, Path(proc), set(exclude)
        self.processes = {}

    def poll(self):
        stats = {}
        for entry in os.listdir(self.proc):
            if entry.isdigit():
                found = read_stat(self.proc, entry)
                if found:
                    stats[int(entry)] = found

        # follow each process up to the ancestor
        parents = {pid: found[2] for pid, found in stats.items()}
        for pid, (command, state, _, seconds, start) in stats.items():
            key = (pid, start)
            if pid in self.exclude or pid == self.ancestor:
                continue
            if key not in self.processes and not self.descends(pid, parents):
                continue
            known = self.processes.get(key)
            folder = folder_of(self.proc, str(pid), state)
            if known is None:
                self.processes[key] = {"pid": pid, "start": start, "command": command, "seconds": seconds, "folder": folder}
            else:
                known["seconds"] = max(known["seconds"], seconds)
                known["folder"] = folder or known["folder"]

    def descends(self, pid, parents):
        seen = set()
        while pid in parents and pid not in seen:
            seen.add(pid)
            pid = parents[pid]
            if pid == self.ancestor:
                return True
        return False

    def save(self, record):
        record = Path(record)
        spare = record.with_name(record.name + ".new")
        spare.write_text("".join(json.dumps(entry) + "\n" for entry in self.processes.values()))
        os.replace(spare, record)


def watch(arguments):
    sampler = Sampler(arguments.ancestor, arguments.proc, exclude={os.getpid()})

    def stop(number, frame):
        raise Stop

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    print(f"cputime: sampling the processes under {arguments.ancestor} every {arguments.interval:g} s", flush=True)
    try:
        while Path(arguments.proc, str(arguments.ancestor)).exists():
            sampler.poll()
            sampler.save(arguments.record)
            time.sleep(arguments.interval)
    except Stop:
        pass

    # poll once more, since the last interval may hold a run's end
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    sampler.poll()
    sampler.save(arguments.record)
    print(f"cputime: {len(sampler.processes)} processes recorded in {arguments.record}", flush=True)


def load(record):
    record = Path(record)
    if not record.is_file():
        raise SampleError(f"{record} is missing, so the sampler never wrote it")
    entries = []
    for number, line in enumerate(record.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            seconds = float(entry["seconds"])
            int(entry["pid"]), str(entry["command"])
        except (ValueError, KeyError, TypeError):
            raise SampleError(f"{record}:{number}: not a process entry") from None
        if not seconds >= 0:
            raise SampleError(f"{record}:{number}: {seconds} CPU seconds")
        entries.append(entry)
    if not entries:
        raise SampleError(f"{record} holds no process")
    return entries


def run_folder(folder, root):
    """(run folder, bench) under build/signoff, or None for a process that ran elsewhere."""
    if not folder:
        return None
    try:
        parts = Path(folder).resolve().relative_to(Path(root).resolve() / "build" / "signoff").parts
    except ValueError:
        return None
    spec = [index for index, part in enumerate(parts) if part == "spec" and index + 2 < len(parts)]
    if not spec:
        return "/".join(parts), "/".join(parts)
    index = spec[-1]
    return "/".join(parts[:index + 3]), "/".join(parts[:index + 2])


def parse_times(text):
    """User and system seconds of the children from the second line of bash's times."""
    lines = [line for line in text.split("\n") if line.strip()]
    pattern = r"(\d+)m([\d.]+)s"
    match = re.fullmatch(rf"\s*{pattern}\s+{pattern}\s*", lines[1]) if len(lines) == 2 else None
    if not match:
        raise SampleError(f"not the output of bash's times: {text[:120]!r}")
    return int(match[1]) * 60 + float(match[2]), int(match[3]) * 60 + float(match[4])


def on_disk(root):
    """Run folders that left a log."""
    base = Path(root) / "build" / "signoff"
    logs = [*base.glob("**/spec/*/*/run.log"), *base.glob("**/spec/*/*/command.log")]
    return {run_folder(log.parent, root)[0] for log in logs}


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}es" if noun.endswith("s") else f"{number} {noun}s"


def report(arguments):
    entries = load(arguments.record)
    runs, benches, others = defaultdict(float), defaultdict(float), defaultdict(lambda: [0, 0.0])
    counts = defaultdict(set)
    for entry in entries:
        found = run_folder(entry["folder"], arguments.root)
        if found:
            runs[found[0]] += entry["seconds"]
            benches[found[1]] += entry["seconds"]
            counts[found[1]].add(found[0])
        else:
            others[entry["command"]][0] += 1
            others[entry["command"]][1] += entry["seconds"]

    print(f"== CPU time of each bench run, sampled from /proc every {arguments.interval:g} s")
    for name in sorted(runs):
        print(f"{runs[name]:9.1f} s  {name}")
    for name in sorted(on_disk(arguments.root) - set(runs)):
        print(f"{'unseen':>11}  {name}")

    print("== CPU time of each bench")
    for name in sorted(benches):
        print(f"{benches[name] / 60:9.2f} min  {name} ({counted(len(counts[name]), 'run')})")

    print("== CPU time of the other processes")
    for command in sorted(others, key=lambda command: -others[command][1]):
        count, seconds = others[command]
        print(f"{seconds:9.1f} s  {command} ({counted(count, 'process')})")

    bench_total, other_total = sum(runs.values()), sum(seconds for _, seconds in others.values())
    total = (bench_total + other_total) / 60
    print(f"total sampled: {total:.1f} CPU-minutes ({bench_total / 60:.1f} in bench runs, {other_total / 60:.1f} in other processes)"
          f" against a budget of {BUDGET_MINUTES}")
    if total > BUDGET_MINUTES:
        print(f"total sampled is over the budget of {BUDGET_MINUTES} CPU-minutes")
    if arguments.times:
        user, system = parse_times(Path(arguments.times).read_text())
        print(f"make test and all its children, from bash's times: {(user + system) / 60:.1f} CPU-minutes"
              f" (user {user:.1f} s, system {system:.1f} s)")
    print(f"Note that the sampler misses up to {arguments.interval:g} s of each process, the time after its last poll,"
          " and every process that ends within one interval.")


def main():
    parser = argparse.ArgumentParser(prog="cputime.py")
    commands = parser.add_subparsers(dest="action", required=True)
    watcher = commands.add_parser("watch")
    watcher.add_argument("ancestor", type=int)
    watcher.add_argument("record")
    watcher.add_argument("--interval", type=float, default=1.0)
    watcher.add_argument("--proc", default="/proc")
    reporter = commands.add_parser("report")
    reporter.add_argument("record")
    reporter.add_argument("--root", default=".")
    reporter.add_argument("--times")
    reporter.add_argument("--interval", type=float, default=1.0)
    arguments = parser.parse_args()
    try:
        (watch if arguments.action == "watch" else report)(arguments)
    except SampleError as error:
        sys.exit(f"cputime: {error}")


if __name__ == "__main__":
    main()
