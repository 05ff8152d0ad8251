#!/usr/bin/env python3
"""Wide-line spacing check on SG13G2"""

import argparse
import os
import sys
from xml.etree import ElementTree

import klayout.db as db

# kit rule, layer, least space, width and parallel run that a line must exceed (um)
RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal2", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal2", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal3", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal3", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal4", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal4", 0.60, 10.0, 10.0),
    ("Mn.e", "Metal5", 0.24, 0.39, 1.0),
    ("Mn.f", "Metal5", 0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class CheckError(Exception):
    pass


def kit_layers(names):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the PDK layer table {path}: {error}")

    # map names to layer and datatype
    found = {}
    for node in tree.iter("properties"):
        name = node.findtext("name")
        source = node.findtext("source")
        if name in names and source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))

    missing = sorted(set(names) - set(found))
    if missing:
        raise CheckError(f"the PDK layer table {path} lacks {', '.join(missing)}")
    return found


def load_top_cell(path, top_name):
    # read the file
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")

    # pick the top cell
    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def edge_key(edge):
    return (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)


def check(path, top_name):
    # look up the metals in the PDK
    layer_names = sorted({f"{layer}.drawing" for _, layer, _, _, _ in RULES})
    layers = kit_layers(layer_names)

    # read the top cell
    print(f"reading {path}")
    layout, top = load_top_cell(path, top_name)
    dbu = layout.dbu
    print(f"top cell {top.name}, database unit {dbu} um, checked flat")

    # collect the drawn metals
    metals = {}
    for name in layer_names:
        layer, datatype = layers[name]
        region = flat_region(layout, top, layer, datatype)
        short = name.split(".")[0]
        if region.is_empty():
            print(f"{short} ({layer}/{datatype}): not drawn")
        else:
            print(f"{short} ({layer}/{datatype}): {region.count()} merged shapes")
            metals[short] = region
    if not metals:
        raise CheckError(f"{path} has no shape on any checked metal ({', '.join(layer_names)})")

    # run each rule on each drawn metal
    violations = 0
    for rule, layer, space, width, run in RULES:
        if layer not in metals:
            continue
        metal = metals[layer]

        # Open by half the width, so that a line exactly at the width vanishes and only wider parts stay.
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            print(f"{rule} {layer}: no line wider than {width} um")
            continue

        # Count only runs strictly above the limit, hence one database unit more. Turn shielding off,
        # because the wide part lies on its own line's edge and would hide the gap between two wide lines.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)

        # report each gap once, even when both sides are wide
        seen = set()
        found = 0
        for pair in pairs.each():
            key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
            if key in seen:
                continue
            seen.add(key)
            found += 1
            centre = pair.bbox().center()
            print(f"violation {rule} {layer}: space {pair.distance() * dbu:.3f} um < {space} um beside a line "
                  f"wider than {width} um, at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um")
        print(f"{rule} {layer}: {wide.count()} wide parts, {found} violations")
        violations += found

    return top.name, violations


def main():
    parser = argparse.ArgumentParser(description="Check the SG13G2 wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args()

    try:
        cell, violations = check(args.gds, args.top)
    except CheckError as error:
        print(f"wide-line spacing: not checked, {error}")
        return 2

    print(f"wide-line spacing: {violations} violations in {cell}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
