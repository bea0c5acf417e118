import os
import sys

import pya

kit = os.environ["KLAYOUT_PATH"]
sys.path += [f"{kit}/python", f"{kit}/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
FINGER = 10.0
GAP = 0.5
BUS = 0.4
STRAP = 0.5
WELL = 0.7
RING = 0.6

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("dda")
cells = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value, grid=0.01):
    return round(value / grid) * grid


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value, 0.005) for value in (x1, y1, x2, y2))
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y, mirror=False, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))


def shapes(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer(name))
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return sorted(found, key=lambda item: item.left)


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.125, y - 0.15, x + 0.125, y + 0.15)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(bottom, top_layer, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=2, vn_rows=2,
                vt1_columns=1, vt1_rows=1), x, y)


def contacts(x1, x2, y):
    count = int((x2 - x1 - 0.3) / 0.36) + 1
    start = snap((x1 + x2) / 2 - (count - 1) * 0.18, 0.005)
    for index in range(count):
        box("Cont", start + 0.36 * index - 0.08, y - 0.08, start + 0.36 * index + 0.08, y + 0.08)


def label(net, x, y, metal="Metal2"):
    box(f"{metal}.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer(f"{metal}.text")).insert(pya.DText(net, pya.DTrans(x, y)))


# metal2 buses and metal1 ties by net, joined later by the metal3 straps
buses = {}
ties = {}
fingers = []


def bus(net, x, y):
    span = buses.setdefault((net, snap(y, 0.005)), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def mos(kind, length, count, strips, gate, finger=FINGER):
    assert len(strips) == count + 1
    return {"kind": kind, "length": length, "count": count, "strips": strips, "gate": gate, "finger": finger}


def width(unit):
    return shapes(device(unit), "Activ")[-1].right


def device(unit):
    return pcell(unit["kind"], w=f"{unit['finger'] * unit['count']:g}u", l=f"{unit['length']:g}u",
                 ng=str(unit["count"]))


# a row of PCells whose gates are barred on the far side (u above the finger) and whose strips
# reach metal2 buses drawn over the devices; a strip on its own gate's net is run into the bar
def row(y0, facing, placed, levels, gate_line, source, rail=None):
    heights = {net: y0 + facing * level for net, level in levels.items()}
    heights[gate_line] = y0 + facing * (placed[0][1]["finger"] + 0.35)

    def y(u):
        return y0 + facing * u

    def wire(name, x1, u1, x2, u2):
        box(name, x1, y(u1), x2, y(u2))

    for x, unit in placed:
        cell = device(unit)
        place(cell, x, y0, facing < 0)
        strips = [item.moved(x, 0) for item in shapes(cell, "Metal1") if item.height() > 0.9 * unit["finger"]]
        gates = [item.moved(x, 0) for item in shapes(cell, "GatPoly")]
        finger, gate = unit["finger"], unit["gate"]
        assert len(strips) == len(unit["strips"]) and len(gates) == unit["count"]

        for index, item in enumerate(gates):
            drains = {unit["strips"][index], unit["strips"][index + 1]} - {source}
            if drains:
                fingers.append((item.center().x, gate, drains.pop()))

        left, right = gates[0].left, gates[-1].right
        for strip, net in zip(strips, unit["strips"]):
            if net == gate:
                wire("Metal1", strip.left, finger, strip.right, finger + 0.49)
                left, right = min(left, strip.left), max(right, strip.right)
            if net == rail:
                wire("Metal1", strip.left, -1.6, strip.right, 0)
            if net in levels:
                via1(strip.center().x, y(levels[net]))
                bus(net, strip.center().x, y(levels[net]))

        wire("GatPoly", gates[0].left, finger + 0.1, gates[-1].right, finger + 0.6)
        for item in gates:
            middle = item.center().x
            wire("Cont", middle - 0.08, finger + 0.27, middle + 0.08, finger + 0.43)
        wire("Metal1", left, finger + 0.21, right, finger + 0.49)
        middle = gates[0].center().x
        if gate == gate_line:
            for item in (gates[0], gates[-1]):
                via1(item.center().x, y(finger + 0.35))
                bus(gate, item.center().x, y(finger + 0.35))
        elif gate in levels:
            wire("Metal1", middle - 0.1, levels[gate], middle + 0.1, finger + 0.3)
            via1(middle, y(levels[gate]))
            bus(gate, middle, y(levels[gate]))

    # one implant over a pmos row, so the gaps between its PCells hold no pSD notch
    if placed[0][1]["kind"] == "pmosHV":
        right = placed[-1][0] + width(placed[-1][1])
        wire("pSD", placed[0][0] - 0.18, -0.4, right + 0.18, placed[0][1]["finger"] + 0.4)
    return heights


def tie(net, x1, x2, y):
    box("Activ", x1, y - 0.25, x2, y + 0.25)
    contacts(x1, x2, y)
    box("Metal1", x1, y - 0.15, x2, y + 0.15)
    ties.setdefault(net, []).append((y, x1, x2))
    return y


# p+ substrate ring on vss around a box
def ring(x1, y1, x2, y2):
    outer = pya.DBox(x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    for name, grow in (("Activ", 0.0), ("pSD", 0.15)):
        frame = pya.Region(outer.enlarged(grow, grow).to_itype(layout.dbu))
        frame -= pya.Region(pya.DBox(x1, y1, x2, y2).enlarged(-grow, -grow).to_itype(layout.dbu))
        top.shapes(layer(name)).insert(frame)
    frame = pya.Region(outer.enlarged(-0.1, -0.1).to_itype(layout.dbu))
    frame -= pya.Region(pya.DBox(x1, y1, x2, y2).enlarged(0.1, 0.1).to_itype(layout.dbu))
    top.shapes(layer("Metal1")).insert(frame)
    middle = RING / 2
    for y in (y1 - middle, y2 + middle):
        contacts(x1 - RING + 0.1, x2 + RING - 0.1, y)
    for x in (x1 - middle, x2 + middle):
        count = int((y2 - y1 - 0.6) / 0.36) + 1
        start = snap((y1 + y2) / 2 - (count - 1) * 0.18, 0.005)
        for index in range(count):
            y = start + 0.36 * index
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# x positions of a row of units, left to right, centred on x = 0
def spread(units, gaps):
    widths = [width(unit) for unit in units]
    x = -(sum(widths) + sum(gaps)) / 2
    placed = []
    for index, unit in enumerate(units):
        placed.append((snap(x), unit))
        x += widths[index] + (gaps[index] if index < len(gaps) else 0)
    return placed


def swap(strips, first, second):
    return [{first: second, second: first}.get(net, net) for net in reversed(strips)]


def centroid(gate, drain, among=None):
    xs = [x for x, g, d in (among or fingers) if (g, d) == (gate, drain)]
    return sum(xs) / len(xs), len(xs)


# Two odd finger counts can't share a centroid in one diffusion, so such a row is two halves,
# the right one the left one mirrored with the devices swapped, and their spacing is solved.
def split(left, first, second, kind, length, gate, source):
    half = mos(kind, length, len(left) - 1, left, gate)
    other = mos(kind, length, len(left) - 1, swap(left, first, second), gate)
    ends = mos(kind, length, 1, [source, source], source)

    def offset(space):
        placed = spread([ends, half, other, ends], [GAP, space, GAP])
        trial = []
        for x, unit in placed[1:3]:
            poly = shapes(device(unit), "GatPoly")
            for index, item in enumerate(poly):
                nets = {unit["strips"][index], unit["strips"][index + 1]} - {source}
                trial.append((x + item.center().x, gate, nets.pop()))
        return centroid(gate, first, trial)[0] - centroid(gate, second, trial)[0], placed

    base, _ = offset(1.0)
    slope = offset(2.0)[0] - base
    space = snap(1.0 - base / slope, 0.02)
    error, placed = offset(space)
    assert space >= 0.3 and abs(error) < 0.01, (space, error)
    return placed


pmos, nmos = "pmosHV", "nmosHV"


def alternate(count, source, drains):
    strips = [source]
    for index in range(count // 2):
        strips += [drains[index], source]
    return strips


# load halves about the bias pair, master and replica alternating with the master at both ends
load = mos(pmos, 5, 20, alternate(20, "vdd", ["out"] * 10), "ibias")
bias = ["ibias"]
for index in range(10):
    bias += ["vdd", "itest" if index % 2 == 0 else "ibias"]
top_row = spread([load, mos(pmos, 5, 1, ["vdd", "vdd"], "vdd"), mos(pmos, 5, 20, bias, "ibias"),
                  mos(pmos, 5, 1, ["vdd", "vdd"], "vdd"), load], [GAP] * 4)

# tails, drains from the outer end in: a is tail1, b is tail2
half = ["vdd"]
for net in "abababab" "babba":
    half += [{"a": "tail1", "b": "tail2"}[net], "vdd"]
half = half[:-1]
tail_row = split(half, "tail1", "tail2", pmos, 5, "ibias", "vdd")

# mirror, drains from the outer end in: a is mirror, b is mirrorout
half = []
for net in "babababa":
    half += [{"a": "mirror", "b": "x"}[net], "vss"]
mirror_row = split(half, "mirror", "x", nmos, 10, "mirror", "vss")


# input quad, one well a tail, the second well mirrored about the quad's centre
def quad(tail, first, second, first_drain, second_drain):
    units = [mos(pmos, 5, 2, [tail] * 3, tail)]
    for unit in "abbaabbaabbaabbaabba":
        gate, drain = (first, first_drain) if unit == "a" else (second, second_drain)
        units.append(mos(pmos, 5, 2, [tail, drain, tail], gate))
    units.append(mos(pmos, 5, 2, [tail] * 3, tail))
    return spread(units, [GAP] * (len(units) - 1))


# vdd well: load and bias facing down over the tails, one n-well tie between them
tails = row(0.0, 1, tail_row, {"vdd": 2.0, "tail1": 5.0, "tail2": 8.0}, "ibias", "vdd")
loads = row(22.3, -1, top_row, {"vdd": 2.0, "out": 5.0, "itest": 8.0}, "ibias", "vdd")
vdd_left = min(top_row[0][0], tail_row[0][0])
vdd_right = max(top_row[-1][0] + width(top_row[-1][1]), tail_row[-1][0] + width(tail_row[-1][1]))
vdd_tie = tie("vdd", vdd_left, vdd_right, 11.15)
box("NWell", vdd_left - WELL, -WELL, vdd_right + WELL, 22.3 + WELL)

# quad wells, tied to their own tails, inside the first ring
quad_top, quad_bottom = quad("tail1", "inp", "fbp", "x", "mirror"), quad("tail2", "inn", "fbn", "mirror", "x")
quad_left = quad_top[0][0]
quad_right = quad_top[-1][0] + width(quad_top[-1][1])
inputs = row(-15.4, 1, quad_top, {"tail1": 1.5, "mirror": 3.5, "x": 5.5, "fbp": 8.0}, "inp", "tail1")
tail1_tie = tie("tail1", quad_left, quad_right, -15.4 + 11.15)
box("NWell", quad_left - WELL, -15.4 - WELL, quad_right + WELL, -15.4 + 11.4 + WELL)
returns = row(-18.8, -1, quad_bottom, {"tail2": 1.5, "x": 3.5, "mirror": 5.5, "fbn": 8.0}, "inn", "tail2")
tail2_tie = tie("tail2", quad_left, quad_right, -18.8 - 11.15)
box("NWell", quad_left - WELL, -18.8 - 11.4 - WELL, quad_right + WELL, -18.8 + WELL)
ring(quad_left - WELL - 1.0, -18.8 - 11.4 - WELL - 1.0, quad_right + WELL + 1.0, -15.4 + 11.4 + WELL + 1.0)

# nmos mirror under the quad, its sources run straight into the second ring
mirrors = row(-34.9, -1, mirror_row, {"x": 5.0}, "mirror", "vss", rail="vss")
mirror_left = mirror_row[0][0]
mirror_right = mirror_row[-1][0] + width(mirror_row[-1][1])
ring_left, ring_right, ring_top, ring_bottom = mirror_left - 1.0, mirror_right + 1.0, -33.6, -98.7
ring(ring_left, ring_bottom, ring_right, ring_top)
quad_floor = -18.8 - 11.4 - WELL - 1.0 - RING
box("Metal1", -1.0, ring_top + RING - 0.3, 1.0, quad_floor + 0.3)
box("pSD", quad_left - WELL - 1.0 - RING - 0.15, ring_top + RING, quad_right + WELL + 1.0 + RING + 0.15, quad_floor)

# second stage and nulling branch, gates barred on top at yt
yt = -85.0
drive = mos(nmos, 2, 6, alternate(6, "vss", ["out"] * 3), "x", finger=8.0)
null = mos(nmos, 4, 1, ["x", "xc"], "zgate", finger=8.0)
null_top = mos(nmos, 4, 1, ["zgate", "zsource"], "zgate", finger=2.0)
null_bottom = mos(nmos, 2, 1, ["zsource", "vss"], "zsource", finger=6.0)
null_source = mos(pmos, 5, 5, alternate(5, "vdd", ["zgate"] * 2) + ["zgate"], "ibias")
cap_right = ring_left + 1.0 + 203.0
x = cap_right + 3.0
stage = []
for unit in (drive, null, null_top, null_bottom):
    stage.append((snap(x), unit))
    x += width(unit) + GAP
source_left = snap(x + 2.0 + WELL)
source_right = source_left + width(null_source)
for x, unit in stage:
    place(device(unit), x, yt - unit["finger"])
place(device(null_source), source_left, yt - FINGER)


def strip_of(x, unit, index):
    item = [s for s in shapes(device(unit), "Metal1") if s.height() > 0.9 * unit["finger"]][index]
    return item.moved(x, 0)


def gates_of(x, unit):
    return [item.moved(x, 0) for item in shapes(device(unit), "GatPoly")]


def bar(x1, x2, poly_x1, poly_x2, gate_centres):
    box("GatPoly", poly_x1, yt + 0.1, poly_x2, yt + 0.6)
    for middle in gate_centres:
        box("Cont", middle - 0.08, yt + 0.27, middle + 0.08, yt + 0.43)
    box("Metal1", x1, yt + 0.21, x2, yt + 0.49)


# drive: sources to the ring, out on metal2 towards Cc
(drive_x, _), (null_x, _), (top_x, _), (bottom_x, _) = stage
poly = gates_of(drive_x, drive)
bar(poly[0].left, poly[-1].right, poly[0].left, poly[-1].right, [item.center().x for item in poly])
out_y = yt - 4.0
for index, net in enumerate(drive["strips"]):
    strip = strip_of(drive_x, drive, index)
    if net == "vss":
        box("Metal1", strip.left, ring_bottom - 0.3, strip.right, yt - 8.0)
    else:
        via1(strip.center().x, out_y)
        bus("out", strip.center().x, out_y)

# x: the drive's bar to the null's drain on metal2
x_strip = strip_of(null_x, null, 0)
via1(poly[0].center().x, yt + 0.35)
bus("x", poly[0].center().x, yt + 0.35)
bus("x", x_strip.center().x, yt + 0.35)
box("Metal2", x_strip.center().x - 0.2, yt - 1.2, x_strip.center().x + 0.2, yt + 0.35)
via1(x_strip.center().x, yt - 1.0)

# zgate bar over null and null_top, null_top's drain into it
null_poly, top_poly = gates_of(null_x, null), gates_of(top_x, null_top)
zgate_strip = strip_of(top_x, null_top, 0)
box("GatPoly", null_poly[0].left, yt + 0.1, null_poly[0].right, yt + 0.6)
box("GatPoly", top_poly[0].left, yt + 0.1, top_poly[0].right, yt + 0.6)
for item in (null_poly[0], top_poly[0]):
    middle = item.center().x
    box("Cont", middle - 0.08, yt + 0.27, middle + 0.08, yt + 0.43)
box("Metal1", null_poly[0].left, yt + 0.21, top_poly[0].right, yt + 0.49)
box("Metal1", zgate_strip.left, yt, zgate_strip.right, yt + 0.49)

# zsource: null_top's source across to null_bottom's diode
zsource_strip = strip_of(top_x, null_top, 1)
bottom_poly = gates_of(bottom_x, null_bottom)
bottom_strip = strip_of(bottom_x, null_bottom, 0)
box("Metal1", zsource_strip.left, yt - 1.3, bottom_strip.right, yt - 1.0)
bar(bottom_strip.left, bottom_poly[0].right, bottom_poly[0].left, bottom_poly[0].right, [bottom_poly[0].center().x])
box("Metal1", bottom_strip.left, yt, bottom_strip.right, yt + 0.49)
vss_strip = strip_of(bottom_x, null_bottom, 1)
box("Metal1", vss_strip.left, ring_bottom - 0.3, vss_strip.right, yt - 6.0)

# null source in its own well beside the stage
source_poly = gates_of(source_left, null_source)
bar(source_poly[0].left, source_poly[-1].right, source_poly[0].left, source_poly[-1].right,
    [item.center().x for item in source_poly])
via1(source_poly[0].center().x, yt + 0.35)
bus("ibias", source_poly[0].center().x, yt + 0.35)
zgate_y, vdd_y = yt - 7.0, yt - 3.0
for index, net in enumerate(null_source["strips"]):
    strip = strip_of(source_left, null_source, index)
    level = zgate_y if net == "zgate" else vdd_y
    via1(strip.center().x, level)
    bus(net, strip.center().x, level)
source_tie = tie("vdd", source_left, source_right, yt + 1.15)
box("NWell", source_left - WELL, yt - FINGER - WELL, source_right + WELL, yt + 1.4 + WELL)

# zgate from the source's drains up to the bar
via1(zgate_strip.center().x, yt + 0.35)
box("Metal2", zgate_strip.center().x - 0.2, yt + 0.15,
    bottom_x + width(null_bottom) + 0.5, yt + 0.55)
box("Metal2", bottom_x + width(null_bottom) + 0.1, zgate_y - 0.2, bottom_x + width(null_bottom) + 0.5, yt + 0.55)
bus("zgate", bottom_x + width(null_bottom) + 0.3, zgate_y)

# compensation capacitor, two MIMs turned on their side, bottom plates on out and top plates on xc
capacitor = pcell("cmim", w="50u", l="100u")
cap_top = -47.1
for index in range(2):
    right = cap_right - index * 103.0
    place(capacitor, right, cap_top - 50.0, rotation=1)
box("Metal5", cap_right - 102.9, cap_top - 30.0, cap_right - 100.1, cap_top - 20.0)
box("TopMetal1", cap_right - 103.5, cap_top - 30.0, cap_right - 99.5, cap_top - 20.0)

# out: drive bus to the bottom plate
stack("Metal2", "Metal5", cap_right + 1.2, out_y)
bus("out", cap_right + 1.2, out_y)
box("Metal5", cap_right - 0.6, out_y - 0.6, cap_right + 1.5, out_y + 0.6)

# xc: the null's source down to a stack and across to the top plate
xc_strip = strip_of(null_x, null, 1)
xc_y = yt - 8.0 - 1.5
box("Metal1", xc_strip.left, xc_y, xc_strip.right, yt - 8.0)
stack("Metal1", "TopMetal1", xc_strip.center().x, xc_y)
box("TopMetal1", cap_right - 3.0, xc_y - 1.0, xc_strip.center().x + 0.82, xc_y + 1.0)

# thick oxide over every device
everything = top.dbbox()
box("ThickGateOx", everything.left - 0.3, everything.bottom - 0.3, everything.right + 0.3, everything.top + 0.3)

# straps on metal3, each joining the buses and ties of its net at the heights listed
source_gate = gates_of(source_left, null_source)[0].center().x
source_vdd = strip_of(source_left, null_source, 4).center().x
drive_gate = gates_of(drive_x, drive)[0].center().x
straps = [("tail1", -100.0, [tails["tail1"], tail1_tie, inputs["tail1"]]),
          ("tail2", -98.0, [tails["tail2"], returns["tail2"], tail2_tie]),
          ("mirror", -60.0, [inputs["mirror"], returns["mirror"], mirrors["mirror"]]),
          ("x", drive_gate, [inputs["x"], returns["x"], mirrors["x"], yt + 0.35]),
          ("out", drive_gate + 2.38, [loads["out"], out_y]),
          ("ibias", source_gate, [loads["ibias"], tails["ibias"], yt + 0.35]),
          ("vdd", source_vdd, [loads["vdd"], vdd_tie, tails["vdd"], vdd_y, source_tie])]
longest = 0.0
for net, x, heights in straps:
    for y in heights:
        y = snap(y, 0.005)
        if (net, y) in buses:
            span = buses[(net, y)]
            longest = max(longest, span[0] - x, x - span[1])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        else:
            assert any(abs(y - level) < 0.01 and x1 < x < x2 for level, x1, x2 in ties[net]), (net, y)
            via1(x, y)
            box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        via2(x, y)
    box("Metal3", x - STRAP / 2, min(heights) - 0.3, x + STRAP / 2, max(heights) + 0.3)
for (net, y), (x1, x2) in buses.items():
    box("Metal2", x1 - 0.3, y - BUS / 2, x2 + 0.3, y + BUS / 2)
print(f"longest bus extension to a strap {longest:.1f} um")

# ports
for net, y in (("vdd", loads["vdd"]), ("ibias", loads["ibias"]), ("itest", loads["itest"]),
               ("inp", inputs["inp"]), ("fbp", inputs["fbp"]), ("inn", returns["inn"]),
               ("fbn", returns["fbn"]), ("out", out_y)):
    x1, _ = buses[(net, snap(y, 0.005))]
    label(net, x1, y)
label("vss", ring_left - RING / 2, (ring_top + ring_bottom) / 2, "Metal1")

# centroids of the matched devices
names = {"Xtail1": ("ibias", "tail1"), "Xtail2": ("ibias", "tail2"), "Xmaster": ("ibias", "ibias"),
         "Xreplica": ("ibias", "itest"), "Xload": ("ibias", "out"), "Xinp": ("inp", "x"),
         "Xfbp": ("fbp", "mirror"), "Xinn": ("inn", "mirror"), "Xfbn": ("fbn", "x"),
         "Xmirror": ("mirror", "mirror"), "Xmirrorout": ("mirror", "x")}
for name, key in names.items():
    where, count = centroid(*key)
    print(f"{name:11s} {count:2d} fingers, centroid at x = {where:+.3f} um")

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
area = top.dbbox()
print(f"wrote {sys.argv[1]}, {area.width():.1f} x {area.height():.1f} um")
