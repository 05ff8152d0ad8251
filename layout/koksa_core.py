# KOKSA core layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, dbu, label, snap, square, via_stack, wire  # noqa: E402

OUTPUT = "build/layout/koksa_core.gds"
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.4

layout = pya.Layout()
layout.technology_name = "sg13g2"


def um(value):
    return value / 1000.0


def shapes_of(cell, number):
    index = layout.find_layer(number, 0)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name} for {params}")
    return cell


def place(target, cell, x, y, rotation=0):
    trans = pya.Trans(rotation, False, dbu(x), dbu(y))
    target.insert(pya.CellInstArray(cell.cell_index(), trans))
    return trans


class Mos:
    # The PCell's w is the total width, so w / ng is one finger.
    def __init__(self, kind, w, l, ng, drain, gate, source):
        self.kind = kind
        self.nets = {"D": drain, "G": gate, "S": source}
        self.cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
        active = max(shapes_of(self.cell, 1), key=lambda shape: shape.area())
        self.active_width, self.height = um(active.width()), um(active.height())
        self.width = self.active_width + 2.6

    def draw(self, cell, x, y):
        left = x + 1.3
        right = left + self.active_width
        place(cell, self.cell, left, y)
        columns = sorted(shapes_of(self.cell, 8), key=lambda shape: shape.left)
        fingers = sorted(shapes_of(self.cell, 5), key=lambda shape: shape.left)
        terminals = []

        # join the sources below the channel
        sources = columns[0::2]
        for column in sources:
            box(cell, "M1", left + um(column.left), y - 0.7, left + um(column.right), y + 0.1)
        box(cell, "M1", left - 0.9, y - 0.7, left + um(sources[-1].right), y - 0.3)
        terminals.append((self.nets["S"], left - 0.7, y - 0.5, "M1"))

        # strap the drains on Metal2
        drains = columns[1::2]
        middle = y + self.height / 2
        strap = 0.6 if self.height >= 2 else 0.4
        box(cell, "M2", left + um(drains[0].left) - 0.1, middle - strap / 2,
            left + um(drains[-1].right) + 0.1, middle + strap / 2)
        for column in drains:
            via_stack(cell, left + um(column.center().x), middle, "M1", "M2")
        terminals.append((self.nets["D"], left + um(drains[0].center().x), middle, "M2"))

        # tie the gates with a contacted poly bar
        bar = y + self.height + 0.48
        for finger in fingers:
            box(cell, "GatPoly", left + um(finger.left), y + self.height, left + um(finger.right), bar + 0.18)
            square(cell, "Cont", left + um(finger.center().x), bar, 0.16)
        box(cell, "GatPoly", left + um(fingers[0].left), bar - 0.18, left + um(fingers[-1].right), bar + 0.18)
        box(cell, "M1", left + um(fingers[0].left), bar - 0.2, right + 0.7, bar + 0.2)
        terminals.append((self.nets["G"], right + 0.5, bar, "M1"))

        # keep the contacted poly of a PMOS inside pSD
        if self.kind == "p":
            box(cell, "pSD", left - 0.18, y - 0.4, right + 0.18, bar + 0.5)
        return terminals, y + self.height + 0.7


class Resistor:
    # Draw every resistor straight (b=0), so that LVS reads the PCell's own l.
    def __init__(self, model, w, l, end_a, end_b, upright=False):
        self.nets = (end_a, end_b)
        self.upright = upright
        self.cell = pcell(model, w=f"{w}u", l=f"{l}u", b=0, ps="0.18u")
        self.rotation = 0 if upright else 1
        self.outline = self.cell.bbox().transformed(pya.Trans(self.rotation, False, 0, 0))
        self.width = um(self.outline.width()) + 2.0
        self.height = um(self.outline.height())

    def draw(self, cell, x, y):
        trans = place(cell, self.cell, x + 1.0 - um(self.outline.left), y - um(self.outline.bottom), self.rotation)
        ends = sorted((shape.transformed(trans) for shape in shapes_of(self.cell, 8)),
                      key=lambda shape: (shape.left, shape.bottom))
        terminals = []

        # step each end aside, so its stub clears the other end
        for end, net, side in zip(ends, self.nets, (-1, 1)):
            cx, cy = um(end.center().x), um(end.center().y)
            if self.upright:
                reach = um(end.left) - 0.5 if side < 0 else um(end.right) + 0.5
            else:
                reach = cx + 0.6 * side
            box(cell, "M1", min(cx, reach), cy - 0.15, max(cx, reach), cy + 0.15)
            terminals.append((net, reach, cy, "M1"))
        return terminals, y + self.height


class Capacitor:
    # cap_cmim's first terminal is the top plate (MIM, reached on TopMetal1), the second the Metal5 bottom plate.
    def __init__(self, w, top_plate, bottom_plate):
        self.side = w
        self.nets = (top_plate, bottom_plate)
        self.cell = pcell("cmim", w=f"{w}u", l=f"{w}u")
        self.width = w + 2.2

    def draw(self, cell, x, y):
        left, bottom = x + 1.1, y + 0.6
        place(cell, self.cell, left, bottom)
        edge = bottom + self.side + 0.6
        tab = edge + 2.0

        # bring the top plate out on TopMetal1
        top_x = snap(left + self.side * 0.3)
        box(cell, "TM1", top_x - 1.0, edge - 3.0, top_x + 1.0, tab + 0.9)
        via_stack(cell, top_x, tab, "M3", "TM1")

        # bring the bottom plate out on Metal5
        bottom_x = snap(left + self.side * 0.7)
        box(cell, "M5", bottom_x - 0.5, edge - 0.5, bottom_x + 0.5, tab + 0.2)
        via_stack(cell, bottom_x, tab, "M3", "M5")
        return [(self.nets[0], top_x, tab, "M3"), (self.nets[1], bottom_x, tab, "M3")], tab + 1.0


class Block:
    def __init__(self, cell, pins, nets):
        self.cell, self.pins, self.nets = cell, pins, nets
        self.outline = cell.bbox()
        self.width = um(self.outline.width()) + 1.0

    def draw(self, cell, x, y):
        dx, dy = x + 0.5 - um(self.outline.left), y - um(self.outline.bottom)
        place(cell, self.cell, dx, dy)
        terminals = [(self.nets[pin], px + dx, py + dy, "M3") for pin, (px, py) in self.pins.items()]
        return terminals, y + um(self.outline.height())


class Row:
    def __init__(self, parts, tap=None, well=None, order=(), shield=None, gap=0.5):
        self.parts, self.tap, self.well = parts, tap, well
        self.order, self.shield, self.gap = order, shield, gap


def tap_stripe(cell, kind, x1, x2, y):
    # Keep every tie stripe 1 um tall. The ntap1 PCell draws nBuLay over it, whose least width is 1 um (NBL.a).
    stripe = pcell("ntap1" if kind == "n" else "ptap1", w=f"{snap(x2 - x1)}u", l="1u")
    place(cell, stripe, x1, y)


def build(cell, rows, ports, pins_on_trunks=True, edge=(), quiet=()):
    y = 0.0
    tracks = []
    wells = []
    for index, row in enumerate(rows):
        start = y
        mos = row.tap is not None
        following = rows[index + 1] if index + 1 < len(rows) else None
        last_of_group = mos and (following is None or following.well != row.well)
        base = y + (2.2 if mos else 0.5)

        # place the parts left to right
        x, top, terminals = 1.5, base, []
        for part in row.parts:
            found, part_top = part.draw(cell, x, base)
            terminals += found
            top = max(top, part_top)
            x += part.width + row.gap
        right = x + 1.0

        # tie the well or substrate below the row
        if mos:
            tap_stripe(cell, row.tap, 0.0, right, y)
            terminals.append((row.well, 0.5, y + 0.5, "M1"))
            box(cell, "ThickGateOx", -0.6, y - 0.6, right + 0.6, top + 0.6)

        # stack one track a net above the parts
        nets = []
        for net, *_ in terminals:
            if net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: row.order.index(net) if net in row.order else -1)
        first = top + 1.2
        heights = {net: snap(first + step * TRACK_PITCH) for step, net in enumerate(nets)}
        tracks.append((row, heights, terminals))
        y = first + (len(nets) - 1) * TRACK_PITCH + 0.8

        # close the well group with one more tie
        if last_of_group:
            tap_stripe(cell, row.tap, 0.0, right, y)
            terminals.append((row.well, 0.5, y + 0.5, "M1"))
            y += 1.8
        if row.tap == "n":
            if wells and wells[-1][0] == row.well and abs(wells[-1][2] - start) < 1e-6:
                wells[-1][2], wells[-1][3] = y, max(wells[-1][3], right)
            else:
                wells.append([row.well, start, y, right])
        if last_of_group:
            y += 3.0
        print(f"  row {index}: {len(row.parts)} parts, {len(nets)} tracks, top at {y:.1f} um")

    # draw each well group in one piece
    for _, start, end, right in wells:
        box(cell, "NWell", -0.8, start - 0.8, right + 0.8, end - 0.2)

    # find the nets that need a trunk
    spans = {}
    for row, heights, terminals in tracks:
        for net, level in heights.items():
            low, high, count = spans.get(net, (level, level, 0))
            spans[net] = (min(low, level), max(high, level), count + 1)
    top_edge = snap(y + 0.5)
    trunks = {net: span for net, span in spans.items() if span[2] > 1 or (net in ports and pins_on_trunks)}

    # give the quiet trunks the first columns, then leave one empty
    quiet = [net for net in quiet if net in trunks]
    columns, trunk_x = [float("inf")] * (len(quiet) + 1 if quiet else 0), {}
    for net in quiet + sorted((net for net in trunks if net not in quiet), key=lambda net: trunks[net][0]):
        low, high = trunks[net][0], (top_edge if net in ports and pins_on_trunks else trunks[net][1])
        if net in quiet:
            index = quiet.index(net)
        else:
            for index, column_end in enumerate(columns):
                if column_end < low - 1.0:
                    columns[index] = high
                    break
            else:
                index = len(columns)
                columns.append(high)
        trunk_x[net] = snap(-1.5 - index * TRUNK_PITCH)
        wire(cell, "M3", trunk_x[net], low, trunk_x[net], high, TRUNK_WIDTH)

    # run stubs up to the tracks and tracks to the trunks
    left_edge = snap(-1.5 - len(columns) * TRUNK_PITCH)
    for row, heights, terminals in tracks:
        reach = {}
        for net, x, y_from, metal in terminals:
            level = heights[net]
            if metal != "M3":
                via_stack(cell, x, y_from, metal, "M3")
            wire(cell, "M3", x, y_from, x, level, STUB_WIDTH)
            via_stack(cell, x, level, "M2", "M3")
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))
        for net, (low, high) in reach.items():
            if net in trunk_x:
                via_stack(cell, trunk_x[net], heights[net], "M2", "M3")
                low = trunk_x[net]
            if net in edge:
                low = left_edge
            reach[net] = (low, high)
            wire(cell, "M2", low, heights[net], high, heights[net], TRACK_WIDTH)
            if net in ports and not pins_on_trunks:
                label(cell, "M2", low + 0.2, heights[net], net)

        # lay a Metal1 shield under the quiet track, tied to the track beside it
        if row.shield:
            guarded, guard = row.shield
            low, high = reach[guarded]
            box(cell, "M1", low, heights[guard] - 0.3, high + 0.5, heights[guarded] + 0.5)
            first, last = max(low, reach[guard][0]) + 1.0, min(high, reach[guard][1]) - 0.5
            for step in range(max(int((last - first) // 10.0) + 1, 1)):
                via_stack(cell, snap(first + step * 10.0), heights[guard], "M1", "M2")

    # label the pins on the top edge
    pins = {}
    if pins_on_trunks:
        for net in ports:
            pins[net] = (trunk_x[net], top_edge)
            label(cell, "M3", trunk_x[net], top_edge - 0.3, net)
    return pins


def opamp():
    print("drawing koksa_opamp")
    cell = layout.create_cell("koksa_opamp")
    p, n = "p", "n"

    # Tie every terminal of a dummy to the tail, so that LVS drops it.
    def pair(order):
        parts = [Mos(p, 20, 10, 1, "tail", "tail", "tail")]
        for side in order:
            drain, gate = ("drain_p", "inp") if side == "a" else ("drain_n", "inn")
            parts.append(Mos(p, 40, 10, 2, drain, gate, "tail"))
        return parts + [Mos(p, 20, 10, 1, "tail", "tail", "tail")]

    # Split xm_load_top over two rows to keep the block narrow. LVS merges the halves.
    # The pair sits at the top, next to the pins, so that inn and inp stay short.
    rows = [
        Row([Capacitor(66, "comp", "out"), Capacitor(66, "comp", "out"),
             Capacitor(36, "pgate", "vdd"), Capacitor(36, "pgate", "vdd")]),
        Row([Resistor("rhigh", 0.5, 150, "ibias", "pgate"), Resistor("rppd", 1, 30, "drain_p", "comp")], gap=2.0),
        Row([Mos(n, 8, 20, 1, "drain_n", "drain_n", "vss"), Mos(n, 8, 20, 1, "drain_p", "drain_n", "vss"),
             Mos(n, 100, 1, 10, "out", "drain_p", "vss")], tap="p", well="vss"),
        Row([Mos(p, 48, 16, 12, "load_mid", "pgate", "vdd")], tap="n", well="vdd"),
        Row([Mos(p, 52, 16, 13, "load_mid", "pgate", "vdd")], tap="n", well="vdd"),
        Row([Mos(p, 32, 16, 8, "tail_mid", "pgate", "vdd"), Mos(p, 4, 16, 1, "bias_mid", "ibias", "vdd")],
            tap="n", well="vdd"),
        Row([Mos(p, 256, 1, 32, "tail", "pgate", "tail_mid"), Mos(p, 800, 1, 100, "out", "pgate", "load_mid"),
             Mos(p, 32, 1, 4, "ibias", "ibias", "bias_mid")], tap="n", well="vdd"),
        Row(pair("abba"), tap="n", well="tail"),
        Row(pair("baab"), tap="n", well="tail"),
    ]
    pins = build(cell, rows, ["vdd", "vss", "inp", "inn", "out", "ibias"], quiet=("inn", "inp"))
    return cell, pins


def cancel():
    print("drawing koksa_cancel")
    cell = layout.create_cell("koksa_cancel")
    p, n = "p", "n"

    # run ctl last in its row, over a vdd shield
    rows = [
        Row([Capacitor(36, "cascode", "vdd"), Resistor("rhigh", 0.5, 150, "stack_low", "cascode")], gap=2.0),
        Row([Resistor("rppd", 3, 104, "vdd", "deg_mid"), Resistor("rppd", 3, 104, "deg_mid", "source")], gap=2.0),
        Row([Mos(n, 4, 4, 1, "nref", "nref", "vss"), Mos(n, 4, 4, 1, "stack_low", "nref", "vss")],
            tap="p", well="vss"),
        Row([Mos(p, 60, 1.5, 6, "sense", "cascode", "drain"), Mos(p, 4, 10, 4, "ibias", "ibias", "vdd"),
             Mos(p, 1, 10, 1, "nref", "ibias", "vdd"), Mos(p, 1, 5, 1, "stack_mid", "stack_mid", "vdd"),
             Mos(p, 2, 6, 1, "stack_low", "stack_low", "stack_mid")], tap="n", well="vdd"),
        Row([Mos(p, 800, 5, 40, "drain", "ctl", "source")], tap="n", well="vdd",
            order=("vdd", "ctl"), shield=("ctl", "vdd")),
    ]
    pins = build(cell, rows, ["vdd", "vss", "ctl", "sense", "ibias"], quiet=("sense",))
    return cell, pins


def core():
    amp, amp_pins = opamp()
    source, source_pins = cancel()
    print("drawing koksa_core")
    cell = layout.create_cell("koksa_core")

    # lay Rf's segments side by side, out to mic
    segments = [("out", "rf_1"), ("rf_2", "rf_1"), ("rf_2", "rf_3"), ("mic", "rf_3")]
    feedback_resistor = [Resistor("rppd", 1, 193.4, low, high, upright=True) for low, high in segments]

    # set the upper corner with five MIMs, bottom plates on out
    feedback_capacitor = [Capacitor(73, "mic", "out") for _ in range(5)]

    # keep mic and sense off the tracks beside vdd and out
    blocks = Row(feedback_resistor
                 + [Block(source, source_pins, {"vdd": "vdd", "vss": "vss", "ctl": "ctl", "sense": "mic",
                                                "ibias": "icas"}),
                    Block(amp, amp_pins, {"vdd": "vdd_amp", "vss": "vss", "inp": "vref", "inn": "sense",
                                          "out": "out", "ibias": "iop"})],
                 order=("rf_2", "rf_1", "out", "iop", "vref", "sense", "vss", "mic", "rf_3", "icas", "vdd_amp",
                        "vdd", "ctl"),
                 shield=("ctl", "vdd"), gap=1.0)
    build(cell, [blocks, Row(feedback_capacitor)],
          ["vdd", "vss", "vref", "mic", "sense", "out", "ctl", "iop", "icas", "vdd_amp"],
          pins_on_trunks=False, edge=("vdd", "ctl"), quiet=("mic",))
    return cell


top = core()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"wrote {OUTPUT}: {bounds.width():.1f} x {bounds.height():.1f} um")
