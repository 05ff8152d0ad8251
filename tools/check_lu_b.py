#!/usr/bin/env python3
"""Substrate tie reach check (LU.b) on SG13G2"""

import argparse
import os
import sys
from xml.etree import ElementTree

import klayout.db as db

REACH_UM = 20.0
CIRCLE_POINTS = 256

LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]
REQUIRED = ["Activ.drawing", "pSD.drawing"]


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


def check(path, top_name):
    # look up the layers in the PDK
    layers = kit_layers(LAYERS)

    # read the top cell
    print(f"reading {path}")
    layout, top = load_top_cell(path, top_name)
    dbu = layout.dbu
    print(f"top cell {top.name}, database unit {dbu} um, checked flat")

    # collect the drawn layers
    drawn = {}
    for name in LAYERS:
        layer, datatype = layers[name]
        drawn[name] = flat_region(layout, top, layer, datatype)
        print(f"{name} ({layer}/{datatype}): {drawn[name].count()} merged shapes")
    missing = [name for name in REQUIRED if drawn[name].is_empty()]
    if missing:
        raise CheckError(f"{path} has no shape on {', '.join(missing)}")

    # derive substrate, N+ and ties
    # The substrate is whatever no NWell or PWell block covers. N+ is Activ without pSD or an nSD block.
    substrate = db.Region(top.bbox()) - drawn["PWell.block"] - drawn["NWell.drawing"]
    activ = drawn["Activ.drawing"]
    nplus = (activ - drawn["pSD.drawing"] - drawn["nSD.block"]) & substrate
    ties = activ & drawn["pSD.drawing"] & substrate
    print(f"N+ outside a well: {nplus.count()} areas, substrate ties: {ties.count()}")

    # grow the ties by the reach
    # A 256-point circle on the 1 nm grid keeps the reach within 2 nm of the true distance.
    radius = round(REACH_UM / dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    reach.merge()

    # report N+ beyond the reach
    beyond = nplus - reach
    violations = 0
    for polygon in beyond.each_merged():
        box = polygon.bbox()
        violations += 1
        print(f"violation LU.b: N+ beyond {REACH_UM:g} um of a substrate tie, "
              f"{polygon.area() * dbu * dbu:.3f} um2 within ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
              f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")

    return top.name, violations


def main():
    parser = argparse.ArgumentParser(description="Check the SG13G2 LU.b rule on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args()

    try:
        cell, violations = check(args.gds, args.top)
    except CheckError as error:
        print(f"LU.b: not checked, {error}")
        return 2

    print(f"LU.b: {violations} violations in {cell}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
