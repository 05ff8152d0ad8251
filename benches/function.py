#!/usr/bin/env python3
"""KOKSA function bench"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import two_pass  # noqa: E402

DECK = "benches/function.spice"
RUNS = (("cold", 0), ("warm", 1))


def main():
    try:
        run_dir = two_pass.environment("SIGNOFF_DIR")
        header = two_pass.environment("SIGNOFF_HEADER")
        netlist = two_pass.environment("SIGNOFF_NETLIST")
        title, body = two_pass.deck_body(DECK, two_pass.netlist_cells(netlist))
    except (two_pass.BenchError, OSError) as error:
        print(f"function: {error.args[0]}", file=sys.stderr)
        return 1

    # Run the cold and the warm start apart, because d_cosim's Icarus run serves one transient.
    # Both start from the supply ramp at 0 V, so neither needs the two passes' operating point.
    for name, warm in RUNS:
        print(f"function: {name} start", flush=True)
        lines = list(body) + two_pass.header_params(header) + [f".param warm={warm}"]
        deck = os.path.join(run_dir, f"{name}.sp")
        two_pass.write_deck(deck, title, header, netlist, lines)
        status, log = two_pass.simulate(run_dir, deck, f"{name}.log")
        sys.stdout.write(log)
        failure = two_pass.ngspice_failure(log)
        if status != 0 or failure:
            print(f"function: the {name} start failed: {failure or f'exit status {status}'}", file=sys.stderr)
            return 1

    # measure the two records
    return subprocess.run([sys.executable, "tools/koksa_measure.py", "function", run_dir],
                          cwd=two_pass.ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
