"""Layout rule checks on drawn cases"""

import math
import os
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = os.path.join(ROOT, "tools")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        print(f"  draw {layer}/{datatype} from ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um")
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(script, path):
    result = subprocess.run([sys.executable, os.path.join(TOOLS, script), str(path)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def violations(result):
    match = re.search(r": (\d+) violations in ", result.stdout.strip().splitlines()[-1])
    assert match, "no summary line"
    return int(match.group(1))


# LU.b: a 1 um tie at the origin and N+ placed at a given distance

@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_in_line(tmp_path, distance, expected):
    print(f"N+ ends {distance} um right of the tie")
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (ACTIV, (5, 0, 1 + distance, 1))]
    result = run("check_lu_b.py", draw(tmp_path / "case.gds", shapes))
    assert violations(result) == expected
    assert (result.returncode == 0) == (expected == 0)


@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_diagonal(tmp_path, distance, expected):
    print(f"N+ corner {distance} um from the tie corner at 45 degrees")
    far = 1 + distance / math.sqrt(2)
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (ACTIV, (far - 0.5, far - 0.5, far, far))]
    result = run("check_lu_b.py", draw(tmp_path / "case.gds", shapes))
    assert violations(result) == expected


@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_tie_in_a_placed_cell(tmp_path, distance, expected):
    print(f"tie drawn in a child cell placed at x = 100 um, N+ in the top cell {distance} um left of it")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("TIE")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    child.shapes(layout.layer(*PSD)).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 0))))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(100 - distance, 0, 95, 1))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    result = run("check_lu_b.py", path)
    assert violations(result) == expected


def test_lu_b_ignores_nplus_in_a_well(tmp_path):
    print("N+ inside an NWell, 30 um from the tie")
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (ACTIV, (30, 0, 31, 1)), (NWELL, (29, -1, 32, 2))]
    result = run("check_lu_b.py", draw(tmp_path / "case.gds", shapes))
    assert violations(result) == 0
    assert result.returncode == 0


def test_lu_b_p_plus_in_a_well_is_no_tie(tmp_path):
    print("the only P+ sits in an NWell, N+ 5 um away")
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2)), (ACTIV, (6, 0, 7, 1))]
    result = run("check_lu_b.py", draw(tmp_path / "case.gds", shapes))
    assert violations(result) == 1
    assert result.returncode == 1


# wide-line spacing: a wide line and a neighbour at a given space, centred along it

WIDE_CASES = [
    ("M1 0.31 wide at 0.21", METAL1, 0.31, 5, 0.2, 5, 0.21, 1),
    ("M1 0.31 wide at 0.23", METAL1, 0.31, 5, 0.2, 5, 0.23, 0),
    ("M1 0.29 narrow at 0.21", METAL1, 0.29, 5, 0.2, 5, 0.21, 0),
    ("M1 0.31 wide at 0.21 over a 0.9 run", METAL1, 0.31, 5, 0.2, 0.9, 0.21, 0),
    ("M2 0.40 wide at 0.23", METAL2, 0.40, 5, 0.2, 5, 0.23, 1),
    ("M2 0.40 wide at 0.25", METAL2, 0.40, 5, 0.2, 5, 0.25, 0),
    ("M1 10.5 wide over a 12 run at 0.59", METAL1, 10.5, 12, 0.2, 12, 0.59, 1),
    ("M1 10.5 wide over a 12 run at 0.61", METAL1, 10.5, 12, 0.2, 12, 0.61, 0),
    ("TM2 5.5 wide over a 60 run at 4.9", TOPMETAL2, 5.5, 60, 2.0, 60, 4.9, 1),
    ("TM2 5.5 wide over a 60 run at 5.1", TOPMETAL2, 5.5, 60, 2.0, 60, 5.1, 0),
]


@pytest.mark.parametrize("name, layer, width, length, neighbour, run_length, space, expected",
                         WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
def test_wide_spacing(tmp_path, name, layer, width, length, neighbour, run_length, space, expected):
    print(name)
    start = (length - run_length) / 2
    shapes = [(layer, (0, 0, length, width)),
              (layer, (start, width + space, start + run_length, width + space + neighbour))]
    result = run("check_wide_spacing.py", draw(tmp_path / "case.gds", shapes))
    assert violations(result) == expected
    assert (result.returncode == 0) == (expected == 0)


def test_wide_spacing_reports_a_gap_between_two_wide_lines_once(tmp_path):
    print("two 0.5 um Metal2 lines at 0.2 um")
    shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 5, 1.2))]
    result = run("check_wide_spacing.py", draw(tmp_path / "case.gds", shapes))
    assert violations(result) == 1


# inputs that must fail

@pytest.mark.parametrize("script", ["check_lu_b.py", "check_wide_spacing.py"])
def test_missing_file_fails(tmp_path, script):
    print("a path with no file")
    result = run(script, tmp_path / "absent.gds")
    assert result.returncode not in (0, 1)
    assert "not checked" in result.stdout


@pytest.mark.parametrize("script", ["check_lu_b.py", "check_wide_spacing.py"])
@pytest.mark.parametrize("garble", ["truncated", "random"])
def test_garbled_file_fails(tmp_path, script, garble):
    path = draw(tmp_path / "case.gds", [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (METAL1, (0, 0, 5, 0.31))])
    data = path.read_bytes()
    if garble == "truncated":
        print("the same GDS cut at half its length")
        data = data[: len(data) // 2]
    else:
        print("2 kB of seeded random bytes")
        data = random.Random(7).randbytes(2048)
    path.write_bytes(data)
    result = run(script, path)
    assert result.returncode not in (0, 1)
    assert "not checked" in result.stdout


@pytest.mark.parametrize("script, layer", [("check_lu_b.py", METAL1), ("check_wide_spacing.py", ACTIV)])
def test_gds_without_the_layers_fails(tmp_path, script, layer):
    print(f"a GDS with only {layer[0]}/{layer[1]}")
    result = run(script, draw(tmp_path / "case.gds", [(layer, (0, 0, 5, 1))]))
    assert result.returncode not in (0, 1)
    assert "no shape on" in result.stdout
