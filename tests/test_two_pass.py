"""Two-pass bench helpers and the run-cost listing against known cases"""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, CASES)

import make_cases  # noqa: E402
import run_cost  # noqa: E402
import two_pass  # noqa: E402


def copy_case(name, tmp_path):
    target = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), target)
    return target


def test_state_keeps_every_node_voltage_to_full_precision(tmp_path):
    raw = make_cases.raw_state(str(tmp_path))
    path = two_pass.nodeset_from(raw)
    with open(path) as handle:
        lines = handle.read().splitlines()

    # the model's internal node and the branch current are left out
    assert lines == [
        ".nodeset v(vdd)=2.8",
        ".nodeset v(out)=1.198604321987654",
        ".nodeset v(xdut.ctl)=1.666481234567891",
    ]


def test_garbled_state_fails(tmp_path):
    raw = make_cases.raw_state(str(tmp_path), garble=True)
    with pytest.raises(two_pass.BenchError):
        two_pass.nodeset_from(raw)


def test_missing_state_fails(tmp_path):
    with pytest.raises(OSError):
        two_pass.nodeset_from(str(tmp_path / "op.raw"))


def test_control_blocks_leave_only_their_shell_commands():
    body = [
        "vsupply vdd 0 {vdd}",
        ".control",
        "shell iverilog -o logic.vvp logic.sv",
        "op",
        "echo \"gain_db = 20\"",
        ".endc",
        "rload out 0 1k",
    ]
    assert two_pass.without_control(body) == [
        "vsupply vdd 0 {vdd}",
        ".control",
        "shell iverilog -o logic.vvp logic.sv",
        ".endc",
        "rload out 0 1k",
    ]


def test_integrator_node_inside_the_preamplifier_or_at_the_top():
    whole = [".subckt koksa vdd vss", "xota vdd vss ctl koksa_ota", ".ends koksa",
             "xdut vdd 0 vref mic out aux dvdd koksa"]
    joined = [".subckt koksa vdd vss", "xdut vdd vss ctl koksa_ota", ".ends koksa",
              "xota vdd 0 vref out mic ctl itail iboost koksa_ota"]
    neither = [".subckt koksa vdd vss", "xota vdd vss ctl koksa_ota", ".ends koksa", "vdd vdd 0 1"]
    assert two_pass.ctl_node(whole) == "xdut.ctl"
    assert two_pass.ctl_node(joined) == "ctl"
    assert two_pass.ctl_node(neither) is None


def test_netlist_cells_win_over_the_deck_copies(tmp_path):
    block = tmp_path / "block.spice"
    block.write_text(".subckt koksa_ota vdd vss\nr1 vdd vss 1k\n.ends koksa_ota\n"
                     ".subckt koksa_top vdd vss\nxota vdd vss koksa_ota\n.ends koksa_top\n")
    deck = tmp_path / "deck.spice"
    deck.write_text(f"Title\n.include {block}\nxtop vdd 0 koksa_top\n.end\n")
    title, body = two_pass.deck_body(str(deck), {"koksa_ota"})
    assert title == "Title"
    assert body == [".subckt koksa_top vdd vss", "xota vdd vss koksa_ota", ".ends koksa_top",
                    "xtop vdd 0 koksa_top"]


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("Title\n.include benches/no_such_file.spice\n.end\n")
    with pytest.raises(two_pass.BenchError):
        two_pass.deck_body(str(deck), set())


def test_run_costs_longest_first_with_transient_operating_points(tmp_path, capsys):
    out = copy_case("run_cost", tmp_path)
    assert run_cost.main(["run_cost.py", str(out), "2"]) == 0
    lines = capsys.readouterr().out.splitlines()

    # treble's 304 s first, then servo's 90 s with its two transient operating points
    assert lines[1].split()[:3] == ["304.0", "cpu", "0"]
    assert lines[1].endswith("treble/tt")
    assert lines[2].split()[:3] == ["90.0", "cpu", "2"]
    assert lines[2].endswith("servo/ff_hot")
    assert len(lines) == 4
    assert "runs: 3," in lines[3]
    assert "transient operating points: 2 in 1 runs" in lines[3]


def test_deck_run_takes_its_wall_time(tmp_path):
    folder = tmp_path / "spec" / "function" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd . && true\n")
    (folder / "run.log").write_text("gain_db = 20\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1212.5, 1212.5))
    assert run_cost.run_cost(str(folder)) == (212.5, "wall", 0, 0)


def test_run_without_a_log_fails(tmp_path):
    (tmp_path / "spec" / "dc" / "tt").mkdir(parents=True)
    assert run_cost.main(["run_cost.py", str(tmp_path)]) == 1
