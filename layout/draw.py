# KOKSA layout primitives

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "M1": (8, 0), "Via1": (19, 0), "M2": (10, 0), "Via2": (29, 0),
    "M3": (30, 0), "Via3": (49, 0), "M4": (50, 0), "Via4": (66, 0), "M5": (67, 0),
    "TopVia1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Metal pads of 0.4 um meet the 0.144 um2 least area of Metal2 to Metal5.
VIA = 0.19
VIA_PAD = 0.4
TOP_VIA = 0.42
TOP_VIA_PADS = (0.62, 1.8)


def snap(value):
    return round(value * 200) / 200


def dbu(value):
    return int(round(snap(value) * 1000))


def layer(cell, name):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell, name)).insert(
        pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, name, x1, y1, x2, y2, width):
    if abs(y1 - y2) < 1e-9:
        box(cell, name, min(x1, x2) - width / 2, y1 - width / 2, max(x1, x2) + width / 2, y1 + width / 2)
    elif abs(x1 - x2) < 1e-9:
        box(cell, name, x1 - width / 2, min(y1, y2) - width / 2, x1 + width / 2, max(y1, y2) + width / 2)
    else:
        raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def via_stack(cell, x, y, bottom, top):
    for index in range(METALS.index(bottom), METALS.index(top)):
        lower, upper, cut = METALS[index], METALS[index + 1], CUTS[index]
        if cut == "TopVia1":
            square(cell, cut, x, y, TOP_VIA)
            square(cell, lower, x, y, TOP_VIA_PADS[0])
            square(cell, upper, x, y, TOP_VIA_PADS[1])
        else:
            square(cell, cut, x, y, VIA)
            square(cell, lower, x, y, VIA_PAD)
            square(cell, upper, x, y, VIA_PAD)


def label(cell, metal, x, y, text):
    number, _ = LAYERS[metal]
    cell.shapes(cell.layout().layer(number, 25)).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))
