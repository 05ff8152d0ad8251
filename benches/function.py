#!/usr/bin/env python3
"""KOKSA function bench"""

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import two_pass  # noqa: E402

DECK = "benches/function.spice"
RUNS = (("cold", 0), ("warm", 1))


def start(folder, deck, log_path):
    """Start ngspice on a deck in its own folder, its output to a log in the run's folder."""
    log = open(log_path, "w")
    environment = dict(os.environ, ROOT=two_pass.ROOT)
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=environment)


def main():
    try:
        run_dir = two_pass.environment("SIGNOFF_DIR")
        header = two_pass.environment("SIGNOFF_HEADER")
        netlist = two_pass.environment("SIGNOFF_NETLIST")
        title, body = two_pass.deck_body(DECK, two_pass.netlist_cells(netlist))
    except (two_pass.BenchError, OSError) as error:
        print(f"function: {error.args[0]}", file=sys.stderr)
        return 1

    # Run the cold and the warm start apart and at once, each in a folder of its own, because
    # d_cosim's Icarus run serves one transient. Both start from the supply ramp at 0 V, so
    # neither needs the two passes' operating point.
    runs = []
    for name, warm in RUNS:
        folder = os.path.join(run_dir, name)
        os.makedirs(folder, exist_ok=True)
        lines = list(body) + two_pass.header_params(header) + [f".param warm={warm}"]
        deck = os.path.join(folder, f"{name}.sp")
        two_pass.write_deck(deck, title, header, netlist, lines)
        print(f"function: {name} start", flush=True)
        runs.append((name, folder, start(folder, deck, os.path.join(run_dir, f"{name}.log"))))

    failed = False
    for name, folder, process in runs:
        _, status, usage = os.wait4(process.pid, 0)
        status = os.waitstatus_to_exitcode(status)
        print(f"function: {name}.sp took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr, flush=True)
        with open(os.path.join(run_dir, f"{name}.log")) as handle:
            log = handle.read()
        sys.stdout.write(log)
        failure = two_pass.ngspice_failure(log)
        if status != 0 or failure:
            print(f"function: the {name} start failed: {failure or f'exit status {status}'}", file=sys.stderr)
            failed = True
        else:
            shutil.copy(os.path.join(folder, f"{name}.txt"), run_dir)
    if failed:
        return 1

    # measure the two records
    return subprocess.run([sys.executable, "tools/koksa_measure.py", "function", run_dir],
                          cwd=two_pass.ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
