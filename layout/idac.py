import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(kit))
sys.path += [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib

COUNTS = [3, 3, 4, 5, 6, 6, 8, 9, 11, 13, 15, 18, 21, 25, 29]
REFERENCE, BASE = 12, 16
HALF = 102
DUMMY_ROWS = 2
PITCH = 0.64
# A unit's active is 40.68 um long, more than twice the 20 um that LU.b allows to a substrate tie, so ties on its
# two ends can't reach its middle. Tie rows cross the column instead: below and above it, and past these
# offsets on both sides of the centre row, so that no part of a unit is more than 17.5 um from one. Both breaks lie
# past offset 23 and short of 71, so the two outer members of each far triple lie beyond the same breaks, the near
# triples lie inside them, and no centroid moves.
BREAKS = (24, 64)
# a dummy row's active to the next one's across a tie row: 0.45 um to the centre of the gate contacts, 0.38 um
# more to the poly's end, 0.3 um to the tie, the tie's 0.78 um, and the same back
TIE_GAP = 3.04
TIE_X = (-1.2, 40.68)
POLY = (0.34, 40.34)
BUS_X, BUS_PITCH = 41.6, 0.7
SWITCH_X = 55.0
TAP_X = 57.5
STACK_X = 59.5
RESISTOR_X = 62.0
CAP_X, CAP_PITCH = 64.0, 31.0
ROW_PITCH = 28.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("idac")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0),
    "thickgateox": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1_pin": (8, 2), "metal1_text": (8, 25), "metal2_pin": (10, 2), "metal2_text": (10, 25)}.items()}


def box(layer, left, bottom, right, top_edge):
    top.shapes(LAYERS[layer]).insert(pya.DBox(left, bottom, right, top_edge))


def via(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, name, x, y, half=0.1):
    box(f"{metal}_pin", x - half, y - half, x + half, y + half)
    for layer in (f"{metal}_pin", f"{metal}_text"):
        top.shapes(LAYERS[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


# unit order: every segment sums to zero row offset about the centre row
segments = [("reference", REFERENCE, "iref"), ("base", BASE, "ibias")]
segments += [(f"segment {k}", count, f"d{k}") for k, count in enumerate(COUNTS)]
offsets = {name: [] for name, _, _ in segments}

# an odd segment takes a triple a, b, -(a + b) and its partner the mirrored triple
odd = [name for name, count, _ in segments if count % 2]
# The first two triples sit far out, because they make up all of segments 0 and 1 and most of segment 3.
# Their mean square offset is about the array's, so a bowed gradient cancels as well as a linear one.
triples = [(72, 1), (71, 3), (6, 8), (7, 10), (11, 12)]
assert len(odd) == 2 * len(triples)
used = set()
for (first, second), (a, b) in zip(zip(odd[::2], odd[1::2]), triples):
    offsets[first] += [a, b, -(a + b)]
    offsets[second] += [-a, -b, a + b]
    used |= {a, b, a + b}

# the other rows go out in mirrored pairs, dealt evenly from the centre outwards
pairs = {name: (count - len(offsets[name])) // 2 for name, count, _ in segments}
free = [magnitude for magnitude in range(1, HALF + 1) if magnitude not in used]
assert sum(pairs.values()) == len(free)
dealt = {name: 0 for name in pairs}
for step, magnitude in enumerate(free, 1):
    name = max(pairs, key=lambda name: pairs[name] * step / len(free) - dealt[name])
    dealt[name] += 1
    offsets[name] += [magnitude, -magnitude]

# Row centres, outwards from the centre row: a unit by its offset, None for a dummy. A tie row has a dummy on
# each side, so every unit sees the same neighbours along its length.
upper, ties, centre_y = [], [], 0.0
for slot in [slot for magnitude in range(1, HALF + 1)
             for slot in ([magnitude, None, "tie", None] if magnitude in BREAKS else [magnitude])] + [None] * DUMMY_ROWS:
    if slot == "tie":
        ties.append(centre_y + (0.3 + TIE_GAP) / 2)
        centre_y += 0.3 + TIE_GAP - PITCH
        continue
    centre_y += PITCH
    upper.append((centre_y, slot))
# the lowest row's bottom at y = 0
centre = upper[-1][0] + 0.15
slots = [(centre - y, -slot if slot else None) for y, slot in reversed(upper)] + [(centre, None)]
slots += [(centre + y, slot) for y, slot in upper]
ties = sorted([centre - y for y in ties] + [centre + y for y in ties])
position = {slot: y for y, slot in slots if slot}
array_top = slots[-1][0] + 0.15

rows = {}
for name, count, net in segments:
    assert len(offsets[name]) == count
    centroid = sum(position[offset] for offset in offsets[name]) / count - centre
    print(f"{name:12s} {count:3d} units, rows {min(offsets[name]):+4d} to {max(offsets[name]):+4d}, "
          f"centroid {round(centroid, 3) + 0.0:+.3f} um from the centre row")
    assert abs(centroid) < 1e-6
    rows.update({offset: net for offset in offsets[name]})
assert len(rows) == 2 * HALF

# unit array, one column; the centre row, the outer rows and the rows beside each tie row are dummies
unit = pcell("nmosHV", w="0.3u", l="40u", ng=1)
# Both bias buses sit left of the drains with vss on either side of ibias, so no switched drain runs beside them.
# ibias on the right would make its unit straps the longest, running beside their neighbours' drain straps.
buses = ["iref", "vss", "ibias", "shield"] + [f"d{k}" for k in range(len(COUNTS))]
bus_x = {net: BUS_X + index * BUS_PITCH for index, net in enumerate(buses)}
for row_centre, slot in slots:
    y = row_centre - 0.15
    place(unit, 0, y)
    net = rows.get(slot, "vss")
    box("metal1", 40.45, y, bus_x[net] + 0.15, y + 0.3)
    via("via1", bus_x[net], y + 0.15)

# The gate is one poly sheet between each pair of tie rows, strapped to iref at both its ends.
low, high = -1.5, array_top + 1.5
ends = [low] + [end for tie in ties for end in (tie - 0.69, tie + 0.69)] + [high]
for bottom, top_end in zip(ends[::2], ends[1::2]):
    box("poly", POLY[0], bottom, POLY[1], top_end)
    for strap in (bottom + 0.38, top_end - 0.38):
        x = 1.0
        while x < POLY[1] - 0.8:
            via("cont", x, strap, 0.16)
            x += 0.5
        box("metal1", 0.6, strap - 0.15, bus_x["iref"] + 0.15, strap + 0.15)
        via("via1", bus_x["iref"], strap)

# sources, substrate ties and the vss return
bottom_rail = -3.0
ptap = pcell("ptap1", w="0.78u", l=f"{array_top:.2f}u")
place(ptap, -2.4, 0)
place(ptap, TAP_X, 0)
# tie rows across the column, under the bottom rail, above the top gate strap and in each break
tie_row = pcell("ptap1", w=f"{TIE_X[1] - TIE_X[0]:.2f}u", l="0.78u")
top_tie = high + 1.5
for tie in [bottom_rail] + ties + [top_tie]:
    place(tie_row, TIE_X[0], tie - 0.39)
box("metal1", -2.3, bottom_rail - 0.3, 0.23, top_tie + 0.3)
box("metal1", -2.3, bottom_rail - 0.3, CAP_X + 3.0, bottom_rail + 0.3)
via("via1", bus_x["vss"], bottom_rail)
via("via1", bus_x["shield"], bottom_rail)

# buses, up past the last switch and the array's top strap
ceiling = max(ROW_PITCH * 4 + 25.5, high + 0.5)
for net, x in bus_x.items():
    floor = bottom_rail if net in ("vss", "shield") else low
    box("metal2", x - 0.15, floor - 0.15, x + 0.15, ceiling)

# switches, gate resistors and slow-edge capacitors, one row each
switch = pcell("nmosHV", w="0.6u", l="0.5u", ng=1)
resistor = pcell("rhigh", w="0.5u", l="98u", b=9)
capacitor = pcell("cmim", w="25.8u", l="25.8u")
protect = pcell("nmosHV", w="1u", l="0.5u", ng=1)
for k in range(len(COUNTS)):
    row, column = divmod(k, 3)
    gate_y = round(ROW_PITCH * row + column * ROW_PITCH / 3 + 6.75, 1)
    y = gate_y - 1.38

    # switch: drain on ibias, source to its segment's bus, gate contact above
    place(switch, SWITCH_X, y)

    # The drain strap runs on Metal4 below the switch, clear of the source strap on Metal3 that crosses the same buses.
    strap_y = y - 0.9
    box("metal4", bus_x["ibias"] - 0.2, strap_y - 0.15, SWITCH_X + 0.3, strap_y + 0.15)
    for x in (bus_x["ibias"], SWITCH_X + 0.1):
        box("metal3", x - 0.2, strap_y - 0.2, x + 0.2, strap_y + 0.2)
        via("via2", x, strap_y)
        via("via3", x, strap_y)
    box("metal2", SWITCH_X - 0.1, strap_y - 0.2, SWITCH_X + 0.3, strap_y + 0.2)
    via("via1", SWITCH_X + 0.1, strap_y)
    box("metal1", SWITCH_X - 0.05, strap_y - 0.2, SWITCH_X + 0.25, y + 0.5)
    box("metal1", SWITCH_X + 0.95, y + 0.1, SWITCH_X + 1.6, y + 0.5)
    box("metal2", SWITCH_X + 1.15, y + 0.1, SWITCH_X + 1.6, y + 0.5)
    via("via1", SWITCH_X + 1.38, y + 0.3)
    via("via2", SWITCH_X + 1.38, y + 0.3)
    box("metal3", bus_x[f"d{k}"] - 0.15, y + 0.15, SWITCH_X + 1.6, y + 0.45)
    via("via2", bus_x[f"d{k}"], y + 0.3)
    box("poly", SWITCH_X + 0.34, y + 0.78, SWITCH_X + 0.84, y + 1.6)
    via("cont", SWITCH_X + 0.59, gate_y, 0.16)
    box("metal1", SWITCH_X + 0.44, gate_y - 0.15, SWITCH_X + 0.74, gate_y + 0.15)
    via("via1", SWITCH_X + 0.59, gate_y)

    # antenna protection: an off NMOS on its side above the gate contact, drain row on the gate, source row on vss
    # Its drain stands in for a dantenna, whose model stops ngspice's transient at a reverse bias of 3 n kT/q.
    protect_y = gate_y + 0.35
    place(protect, SWITCH_X + 1.0, protect_y, 1)
    box("metal1", SWITCH_X + 0.44, gate_y, SWITCH_X + 0.74, protect_y + 0.23)
    box("poly", SWITCH_X + 1.1, protect_y + 0.34, SWITCH_X + 1.6, protect_y + 0.84)
    via("cont", SWITCH_X + 1.38, protect_y + 0.59, 0.16)
    box("metal1", SWITCH_X + 1.25, protect_y + 0.44, SWITCH_X + 1.55, protect_y + 1.2)
    box("metal1", SWITCH_X, protect_y + 0.9, TAP_X + 0.64, protect_y + 1.2)
    # One thick-oxide region covers the switch and its protection device, because their own would be closer than TGO.e.
    box("thickgateox", SWITCH_X - 0.52, y - 0.52, SWITCH_X + 1.52, protect_y + 1.45)

    # gate line to the resistor, with the capacitor's stack on the way
    box("metal2", SWITCH_X + 0.44, gate_y - 0.15, RESISTOR_X - 0.13, gate_y + 0.15)
    place(resistor, RESISTOR_X, gate_y + 0.25, 3)
    box("metal1", RESISTOR_X - 0.45, gate_y - 0.2, RESISTOR_X - 0.11, gate_y + 0.2)
    via("via1", RESISTOR_X - 0.28, gate_y)
    label("metal1", f"t{k}", RESISTOR_X - 0.33, gate_y - 6.12, 0.08)
    box("metal3", STACK_X - 0.2, gate_y - 0.2, STACK_X + 0.2, gate_y + 0.2)
    via("via2", STACK_X, gate_y)
    via("via3", STACK_X, gate_y)

    # capacitor: its top plate drops to metal4 through an island left of the bottom plate
    x = CAP_X + CAP_PITCH * column
    place(capacitor, x, ROW_PITCH * row + 1.0)
    island = x - 0.6 - 0.61
    box("metal4", STACK_X - 0.2, gate_y - 0.15, island + 0.31, gate_y + 0.15)
    box("metal5", island - 0.31, gate_y - 0.31, island + 0.31, gate_y + 0.31)
    via("via4", island, gate_y)
    via("topvia1", island, gate_y, 0.42)
    box("topmetal1", island - 0.73, gate_y - 1.0, x + 1.0, gate_y + 1.0)

# vss column on the right tie, up past the array and the highest protection device
box("metal1", TAP_X + 0.14, bottom_rail - 0.3, TAP_X + 0.64, max(array_top - 0.1, protect_y + 1.2))

# bottom plates joined and returned to vss
for row in range(5):
    for column in range(3):
        x, y = CAP_X + CAP_PITCH * column, ROW_PITCH * row + 1.0
        if column:
            box("metal5", x - 5.0, y + 2.0, x, y + 4.0)
        if row:
            box("metal5", x + 2.0, y - 2.0, x + 6.0, y)
box("metal5", CAP_X + 1.0, bottom_rail - 0.3, CAP_X + 3.0, 1.0)
for name in ("via1", "via2", "via3", "via4"):
    via(name, CAP_X + 2.0, bottom_rail)
for metal in ("metal2", "metal3", "metal4"):
    box(metal, CAP_X + 1.6, bottom_rail - 0.3, CAP_X + 2.4, bottom_rail + 0.3)

# ports
label("metal1", "vss", -1.0, centre)
label("metal2", "iref", bus_x["iref"], high)
label("metal2", "ibias", bus_x["ibias"], high)
for k in range(len(COUNTS)):
    x = 2.0 * k
    box("metal2", x - 0.25, -5.75, x + 0.25, -5.25)
    label("metal2", f"tb{k}", x, -5.5)

output = Path(sys.argv[1])
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
print(f"wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
