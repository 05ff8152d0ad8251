#!/usr/bin/env python3
"""KOKSA two-pass bench"""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The first passes find the state with a coarser shunt and tolerances, because from zero Newton's
# gmin stepping drains the servo's integrator, which only tens of pA hold, and rails out. The
# coarse shunt moves out by about 0.1 V, too far for Newton to follow in one jump to the bench's
# own shunt, so the shunt then rises toward it in steps that Newton alone can follow, each
# from the last one's state. Where stepping fails from one start of ctl, the next is tried.
FIRST_SHUNT = 1e12
FINER_SHUNTS = (1e13, 1e14)
BENCH_SHUNT = 1e14
FIRST_PASS_TOLERANCES = "reltol=1e-3 abstol=1e-10"
CTL_BELOW_VDD = (1.0, 0.6, 1.4)

# No pass may fall back on a transient operating point, and from a state Newton runs alone.
NO_FALLBACK = "optran 1 1 1 0 1 0"
NEWTON_ONLY = "optran 1 0 0 0 1 0"
NO_OPERATING_POINT = "The operating point could not be simulated"
SMALLEST_STEP = 1.5
STARTS = 3


class BenchError(Exception):
    pass


class NoOperatingPoint(BenchError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def netlist_cells(netlist):
    """Names of the subcircuits that signoff's netlist defines."""
    names = set()
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def resolve(path, including_dir):
    for base in (including_dir, ROOT):
        candidate = os.path.join(base, path)
        if os.path.isfile(candidate):
            return candidate
    raise BenchError(f"cannot find the included file {path}")


def flatten(path, cells, depth=0):
    """The deck's lines with every include expanded and every cell of the netlist left out."""
    if depth > 10:
        raise BenchError(f"includes nest too deep at {path}")
    lines = []
    skipping = None
    with open(path) as handle:
        text = handle.read().splitlines()
    for line in text:
        words = line.split()
        keyword = words[0].lower() if words else ""

        # drop the deck's own copy of a cell
        if skipping:
            if keyword == ".ends":
                skipping = None
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            skipping = words[1]
            continue

        if keyword == ".include" and len(words) > 1:
            included = resolve(words[1].strip("'\""), os.path.dirname(path))
            lines.extend(flatten(included, cells, depth + 1))
            continue
        lines.append(line)
    return lines


def deck_body(deck, cells):
    """Title and body of a bench deck, without its final .end."""
    lines = flatten(os.path.join(ROOT, deck), cells)
    title, body = lines[0], lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return title, body


def without_control(body):
    """The netlist alone, keeping only the shell commands of the control blocks (the logic's build)."""
    lines = []
    inside = False
    for line in body:
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            inside = True
            continue
        if keyword.startswith(".endc"):
            inside = False
            continue
        if not inside or keyword.startswith("shell "):
            if inside:
                lines.append(".control")
                lines.append(line)
                lines.append(".endc")
            else:
                lines.append(line)
    return lines


def logic_supply_held(lines):
    """The lines with the logic supply's source made behavioural, which source stepping leaves whole.

    Source stepping scales every independent source together. With dvdd below the threshold of a
    level shifter's pull-down and vdd still up, the shifter's latch flips, and the step stalls at
    that fold, so the first pass keeps dvdd at its full value throughout.
    """
    held = []
    for line in lines:
        match = re.match(r"^(v\S*)\s+dvdd\s+0\s+(?:dc\s+)?(\{[^}]*\}|[^\s{}]+)\s*$", line, flags=re.IGNORECASE)
        if match:
            held.append(f"b{match.group(1)[1:]} dvdd 0 v={match.group(2)}")
        else:
            held.append(line)
    return held


def ctl_node(body):
    """The servo's integrator node: inside the whole preamplifier, or at the top of a bench that joins its blocks."""
    top = []
    depth = 0
    for line in body:
        words = [word.lower() for word in line.split()]
        if words and words[0] == ".subckt":
            depth += 1
        elif words and words[0] == ".ends":
            depth -= 1
        elif words and depth == 0:
            top.append(words)
    if any(words[0] == "xdut" and words[-1] == "koksa" for words in top):
        return "xdut.ctl"
    if any(words[0][0] in "xmrc" and "ctl" in words[1:] for words in top):
        return "ctl"
    return None


def header_params(header):
    """The corner's and the row's parameters, repeated after the deck so that they override its defaults."""
    with open(header) as handle:
        return [line.rstrip("\n") for line in handle if line.lower().startswith(".param")]


def write_deck(path, title, header, netlist, lines):
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n")
        handle.write("\n".join(lines))
        handle.write("\n.end\n")


def simulate(run_dir, deck, log_name):
    environment_vars = dict(os.environ, ROOT=ROOT)
    log_path = os.path.join(run_dir, log_name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, env=environment_vars)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"two_pass: {os.path.basename(deck)} took {seconds:.1f} s of CPU", file=sys.stderr, flush=True)
    with open(log_path) as handle:
        text = handle.read()
    return result.returncode, text


def ngspice_failure(text):
    """The first line that shows an error or a transient operating point, if any."""
    for line in text.splitlines():
        if re.match(r"\s*Error\b", line) or "error:" in line or "Transient op" in line:
            return line.strip()
    return None


def first_pass(run_dir, stem, title, header, netlist, body, known=None, first_start=0,
               first_shunt=FIRST_SHUNT):
    """Find the state in steps of the shunt; every state reached, the nearest to the bench's first.

    A known state of the same circuit from another deck is tried alone, by Newton. The starts of
    ctl are tried from first_start on, and the index after the one that was used comes back with
    the states.
    """
    node = ctl_node(body)
    netlist_body = logic_supply_held(without_control(body))
    if known:
        state = operating_point(run_dir, stem, "known", title, header, netlist, netlist_body,
                                BENCH_SHUNT, known, NEWTON_ONLY)
        return ([state] if state else []), 0

    # from zero with every aid but the transient, from one start of ctl after another
    attempt = 0
    state = None
    next_start = first_start
    for below in CTL_BELOW_VDD[first_start:] if node else (None,):
        attempt += 1
        next_start += 1
        start = [f".nodeset v({node})={{vdd - {below}}}"] if node else []
        state = operating_point(run_dir, stem, attempt, title, header, netlist, start + netlist_body,
                                first_shunt, None, NO_FALLBACK)
        if state:
            break
    if state is None:
        raise BenchError(f"no operating point with rshunt {first_shunt:g}, see {stem}_first{attempt}.log")
    states = [state]

    # raise the shunt to the bench's own, halving a step that Newton cannot follow
    shunt = first_shunt
    while shunt < BENCH_SHUNT:
        target = BENCH_SHUNT
        while True:
            attempt += 1
            reached = operating_point(run_dir, stem, attempt, title, header, netlist, netlist_body,
                                      target, state, NEWTON_ONLY)
            if reached:
                shunt, state = target, reached
                states.insert(0, state)
                break
            target = (shunt*target) ** 0.5
            if target/shunt < SMALLEST_STEP:
                print(f"two_pass: {stem}, Newton stops at rshunt {shunt:g}", file=sys.stderr, flush=True)
                return states, next_start
    return states, next_start


def operating_point(run_dir, stem, attempt, title, header, netlist, lines, shunt, state, fallback):
    """One operating point at a shunt, from a state if given; its nodes as a .nodeset file, or None."""
    lines = list(lines) + header_params(header)
    lines.append(f".options rshunt={shunt:g} {FIRST_PASS_TOLERANCES}")
    if state:
        lines.append(f".include {os.path.basename(state)}")
    written = f"{stem}_state{attempt}.raw"
    lines.extend([".control", fallback, "op", "set filetype=ascii", f"write {written}", "quit 0", ".endc"])
    deck = os.path.join(run_dir, f"{stem}_first{attempt}.sp")
    write_deck(deck, title, header, netlist, lines)

    print(f"two_pass: {stem}, operating point with rshunt {shunt:g}", file=sys.stderr, flush=True)
    code, text = simulate(run_dir, deck, f"{stem}_first{attempt}.log")
    written = os.path.join(run_dir, written)
    if code != 0 or ngspice_failure(text) or not os.path.isfile(written):
        return None
    return nodeset_from(written)


def nodeset_from(raw):
    """Every node voltage of an operating point's ASCII raw file as a .nodeset, to full precision.

    wrnodev rounds to six digits, and from a state rounded so, Newton fails on the loop benches.
    """
    with open(raw) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[names_at + index].split()[1] for index in range(count)]
        values = [float(lines[values_at].split()[1])]
        values += [float(lines[values_at + index].split()[0]) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{os.path.basename(raw)} is not an operating point's ASCII raw file") from None

    # node voltages only, without the models' internal nodes
    path = os.path.splitext(raw)[0] + ".nodeset"
    written = 0
    with open(path, "w") as target:
        for name, value in zip(names, values):
            if name.startswith("v(") and "#" not in name:
                target.write(f".nodeset {name}={value!r}\n")
                written += 1
    if written == 0:
        raise BenchError(f"{os.path.basename(raw)} holds no node voltage")
    return path


def second_pass(run_dir, stem, title, header, netlist, body, state):
    """Run the deck itself from a state, and return its log."""
    lines = [".control", NEWTON_ONLY, ".endc"]
    lines.extend(body)
    lines.extend(header_params(header))
    lines.append(f".include {os.path.basename(state)}")
    deck = os.path.join(run_dir, f"{stem}.sp")
    write_deck(deck, title, header, netlist, lines)

    print(f"two_pass: {stem}, running the deck from {os.path.basename(state)}", file=sys.stderr, flush=True)
    code, text = simulate(run_dir, deck, f"{stem}.log")
    if NO_OPERATING_POINT in text:
        raise NoOperatingPoint(f"{stem}: Newton failed from {os.path.basename(state)}, see {stem}.log", text)
    failure = ngspice_failure(text)
    if code != 0 or failure:
        raise BenchError(f"{stem} failed ({failure or f'exit {code}'}), see {stem}.log", text)
    return text


def run(run_dir, stem, title, body, header, netlist, known=None):
    """Run a deck's body in two passes under the corner's header and netlist; its log and state.

    Newton lands or circles by chance near this circuit's point, so a deck that fails from one
    state is run again from the next, up to STARTS states.
    """
    failure = None
    next_start = 0
    for start in ([known, None] if known else [None]):
        try:
            states, next_start = first_pass(run_dir, stem, title, header, netlist, body, start)
        except BenchError as error:
            failure, states, next_start = error, [], len(CTL_BELOW_VDD)
        for state in states[:STARTS]:
            try:
                return second_pass(run_dir, stem, title, header, netlist, body, state), state
            except NoOperatingPoint as error:
                failure = error

    # Where the bench fails from every state of one start of ctl, the states of the next start
    # are tried, because Newton's stepping can end on a shunt that the bench cannot leave.
    while ctl_node(body) and 0 < next_start < len(CTL_BELOW_VDD):
        try:
            states, next_start = first_pass(run_dir, f"{stem}_start{next_start}", title, header,
                                            netlist, body, None, next_start)
        except BenchError as error:
            failure = error
            break
        for state in states[:STARTS]:
            try:
                return second_pass(run_dir, stem, title, header, netlist, body, state), state
            except NoOperatingPoint as error:
                failure = error

    # Where the coarse shunt finds no point, or moves out too far for Newton to come back, as
    # without a microphone and with aux off vref, the first pass starts again at a finer shunt.
    for first_shunt in FINER_SHUNTS if failure else ():
        try:
            states, _ = first_pass(run_dir, f"{stem}_shunt{first_shunt:g}", title, header, netlist,
                                   body, None, 0, first_shunt)
        except BenchError as error:
            failure = error
            continue
        for state in states[:STARTS]:
            try:
                return second_pass(run_dir, stem, title, header, netlist, body, state), state
            except NoOperatingPoint as error:
                failure = error
    raise failure or BenchError(f"{stem}: no state to start from")


def main(argv):
    if len(argv) < 2:
        print("usage: two_pass.py DECK [POST COMMAND ...]", file=sys.stderr)
        return 2
    deck, post = argv[1], argv[2:]
    try:
        run_dir = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        title, body = deck_body(deck, netlist_cells(netlist))
        log, _ = run(run_dir, "run", title, body, header, netlist)
    except BenchError as error:
        # show the bench's own words, a void among them, before the reason
        if len(error.args) > 1:
            sys.stdout.write(error.args[1])
        print(f"two_pass: {error.args[0]}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"two_pass: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(log)
    sys.stdout.flush()

    # measure the records that the bench wrote
    if post:
        return subprocess.run(post, cwd=ROOT).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
