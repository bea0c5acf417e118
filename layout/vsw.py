import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(kit))
sys.path += [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib

FINGER = 17.0
PAIR = 2 * FINGER + 3.88
# The upper rail is 0.5 um wide, so it stays 0.23 um below the next pair's tie metal, past the 0.22 um of M1.e.
RAILS = (1.2, 2 * FINGER + 3.49)
BAR = FINGER + 2.33
DEVICE = 104.1
COLUMNS = (0.0, 105.0)
PAIRS = (4, 2)
BUS_X = {"tie": -3.0, "vss": -2.0, "vsw": -1.0}
LINE_LEFT = -3.3
TAP_LEFT = -3.5
UNITS = 60
UNIT_LENGTH = 96.0
UNIT_PITCH = 0.9
STRING_X, STRING_Y = 106.5, 78.0
MIM_X = (-2.9, 68.9, 140.7)
MIM_Y = (0.6, 77.3)
MIM_W, MIM_L = 68.5, 74.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vsw")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "extblock": (111, 0), "thickgateox": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal2_pin": (10, 2), "metal2_text": (10, 25)}.items()}


def box(layer, left, bottom, right, top_edge):
    top.shapes(LAYERS[layer]).insert(pya.DBox(left, bottom, right, top_edge))


def via(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, x, y, half=0.2):
    box("metal2_pin", x - half, y - half, x + half, y + half)
    for layer in ("metal2_pin", "metal2_text"):
        top.shapes(LAYERS[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def stack(x, y, island=False):
    for name in ("via1", "via2", "via3", "via4"):
        via(name, x, y)
    for metal in ("metal2", "metal3", "metal4"):
        box(metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if island:
        box("metal5", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def right_edge(*pairs):
    return max(column for column, count in zip(COLUMNS, PAIRS) if any(0 <= pair < count for pair in pairs)) + DEVICE


# gate capacitors: pairs of rows facing one gate bar, a substrate tie under every pair and above the last
gate = pcell("nmosHV", w=f"{10 * FINGER:g}u", l="10u", ng=10)
for pair in range(max(PAIRS) + 1):
    base = pair * PAIR
    tap = pcell("ptap1", w=f"{right_edge(pair - 1, pair) + 0.5 - TAP_LEFT:.2f}u", l="0.78u")
    place(tap, TAP_LEFT, base)
    via("via1", BUS_X["tie"], base + 0.39)
    if pair == max(PAIRS):
        break

    right = right_edge(pair)
    lower, upper = base + 1.9, base + FINGER + 2.76
    bar = base + BAR
    rails = [base + rail for rail in RAILS]
    for x in (column for column, count in zip(COLUMNS, PAIRS) if pair < count):
        place(gate, x, lower)
        place(gate, x, upper + FINGER, mirror=True)

        # source and drain strips out to the rails
        for strip in range(11):
            left = x + 0.07 + 10.38 * strip
            box("metal1", left, rails[0], left + 0.16, lower)
            box("metal1", left, upper + FINGER, left + 0.16, rails[1])
        box("poly", x + 0.34, bar - 0.25, x + DEVICE - 0.34, bar + 0.25)
        contact = x + 0.6
        while contact < x + DEVICE - 0.6:
            via("cont", contact, bar, 0.16)
            contact += 0.5

    # rails, gate line and the thick oxide over both rows
    for rail in rails:
        box("metal1", LINE_LEFT, rail - 0.25, right, rail + 0.25)
        via("via1", BUS_X["vss"], rail)
    box("metal1", LINE_LEFT, bar - 0.15, right, bar + 0.15)
    via("via1", BUS_X["vsw"], bar)
    box("thickgateox", -0.27, lower - 0.52, right + 0.27, upper + FINGER + 0.52)

# buses down to the pins, where device vss and the tie strap meet
height = max(PAIRS) * PAIR + 0.78
for x in BUS_X.values():
    box("metal2", x - 0.25, -2.5, x + 0.25, height - 0.2)
box("metal2", BUS_X["tie"] - 0.25, -2.5, BUS_X["vss"] + 0.25, -2.0)
label("vss", (BUS_X["tie"] + BUS_X["vss"]) / 2, -2.25)
label("vsw", BUS_X["vsw"], -2.25)

# rhigh string above the short column, folded at alternate ends
unit = pcell("rhigh", w="0.5u", l=f"{UNIT_LENGTH:g}u", b=0)
for index in range(UNITS):
    y = STRING_Y + index * UNIT_PITCH
    place(unit, STRING_X, y + 0.5, 3)
    if index < UNITS - 1:
        x = STRING_X + UNIT_LENGTH + 0.15 if index % 2 == 0 else STRING_X - 0.41
        box("metal1", x, y + 0.02, x + 0.26, y + UNIT_PITCH + 0.48)

# The units abut, and their heads' implants are narrower than their bodies', so one block covers them
# all to avoid notches of 40 nm between the heads (pSD.b, EXTB.b).
for name in ("nsd", "psd", "extblock"):
    box(name, STRING_X - 0.61, STRING_Y - 0.2, STRING_X + UNIT_LENGTH + 0.61, STRING_Y + (UNITS - 1) * UNIT_PITCH + 0.7)

# string ends: vsw down to the short column's upper gate line, vdd up to the top edge
head = STRING_X - 0.28
top_pair = PAIRS[1] - 1
box("metal2", head - 0.25, top_pair * PAIR + BAR - 0.25, head + 0.25, STRING_Y + 0.5)
via("via1", head, STRING_Y + 0.25)
via("via1", head, top_pair * PAIR + BAR)
last = STRING_Y + (UNITS - 1) * UNIT_PITCH
box("metal2", head - 0.25, last, head + 0.25, height - 0.2)
via("via1", head, last + 0.25)
label("vdd", head, height - 0.45)

# mim above everything, bottom plates on vss, top plates on vsw
mim = pcell("cmim", w=f"{MIM_W:g}u", l=f"{MIM_L:g}u")
for x in MIM_X:
    for y in MIM_Y:
        place(mim, x, y)

# bottom plates joined across the gaps and dropped onto the rails below them
for x in MIM_X:
    box("metal5", x + 20.0, MIM_Y[0] + MIM_L, x + 24.0, MIM_Y[1])
for left, right in zip(MIM_X, MIM_X[1:]):
    for y in (MIM_Y[0] + 30.0, MIM_Y[1] + 45.0):
        box("metal5", left + MIM_W, y, right, y + 4.0)
for x, pair in ((30.0, 0), (120.0, 0), (170.0, 0), (30.0, 2), (90.0, 2)):
    stack(x, pair * PAIR + RAILS[1])

# top plates joined across the gaps and dropped through islands in them onto the gate lines
for x in MIM_X:
    box("topmetal1", x + 40.0, MIM_Y[0] + MIM_L - 1.0, x + 43.0, MIM_Y[1] + 1.0)
for x, pair in ((MIM_X[1] - 1.65, 1), (MIM_X[1] - 1.65, 2), (MIM_X[2] - 1.65, 1)):
    y = pair * PAIR + BAR
    stack(x, y, island=True)
    via("topvia1", x, y, 0.42)
    box("topmetal1", x - 3.0, y - 1.0, x + 3.0, y + 1.0)

output = Path(sys.argv[1])
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
print(f"wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
