#!/usr/bin/env python3
"""KOKSA run cost"""

import os
import re
import sys

CPU_LINE = re.compile(r"^(?:two_pass|function): \S+ took ([0-9.]+) s of CPU$", re.MULTILINE)
TRANSIENT_OP = "Transient op started"
NEWTON_FAILED = "The operating point could not be simulated"


class CostError(Exception):
    pass


def run_folders(out_dir):
    """Every run folder under a signoff output folder: BENCH/RUN holding a command or deck log."""
    spec = os.path.join(out_dir, "spec")
    if not os.path.isdir(spec):
        raise CostError(f"{spec} is not a folder")
    folders = []
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue
        for run in sorted(os.listdir(bench_dir)):
            folder = os.path.join(bench_dir, run)
            if os.path.isdir(folder):
                folders.append((bench, run, folder))
    if not folders:
        raise CostError(f"{spec} holds no run")
    return folders


def read(path):
    with open(path, errors="replace") as handle:
        return handle.read()


def run_cost(folder):
    """Seconds of the run, how they were taken, and its count of transient operating points."""
    command = os.path.join(folder, "command.log")
    deck = os.path.join(folder, "run.log")
    if os.path.isfile(command):
        log, started = command, command + ".cmd"
    elif os.path.isfile(deck):
        log, started = deck, deck + ".cmd"
    else:
        raise CostError(f"{folder} holds neither command.log nor run.log")

    # every log of the run counts for transient operating points
    transient_ops = 0
    newton_failed = 0
    for name in os.listdir(folder):
        if name.endswith(".log"):
            text = read(os.path.join(folder, name))
            transient_ops += text.count(TRANSIENT_OP)
            newton_failed += text.count(NEWTON_FAILED)

    # the passes' own CPU time, else the folder's wall time
    cpu = [float(value) for value in CPU_LINE.findall(read(log))]
    if cpu:
        return sum(cpu), "cpu", transient_ops, newton_failed
    if not os.path.isfile(started):
        raise CostError(f"{folder} has no start record {os.path.basename(started)}")
    return os.path.getmtime(log) - os.path.getmtime(started), "wall", transient_ops, newton_failed


def main(argv):
    if len(argv) < 2:
        print("usage: run_cost.py SIGNOFF_OUT_DIR [COUNT]", file=sys.stderr)
        return 2
    count = int(argv[2]) if len(argv) > 2 else 10
    try:
        rows = []
        for bench, run, folder in run_folders(argv[1]):
            seconds, kind, transient_ops, newton_failed = run_cost(folder)
            rows.append((seconds, kind, bench, run, transient_ops, newton_failed))
    except (CostError, OSError, ValueError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1

    # longest runs first
    rows.sort(key=lambda row: -row[0])
    print(f"{'seconds':>8} {'kind':4} {'transient ops':>13}  bench/run")
    for seconds, kind, bench, run, transient_ops, _ in rows[:count]:
        print(f"{seconds:8.1f} {kind:4} {transient_ops:13d}  {bench}/{run}")
    total = sum(row[0] for row in rows)
    print(f"runs: {len(rows)}, seconds in all: {total:.0f}, "
          f"transient operating points: {sum(row[4] for row in rows)} "
          f"in {sum(1 for row in rows if row[4])} runs, "
          f"failed operating points: {sum(row[5] for row in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
