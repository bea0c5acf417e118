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
    for purpose in ("pin", "text"):
        top.shapes(layer(f"{metal}.{purpose}")).insert(pya.DText(net, pya.DTrans(x, y)))


# metal2 buses and metal1 ties by net, joined later by the metal3 straps
buses = {}
ties = {}
fingers = []


def bus(net, x, y):
    span = buses.setdefault((net, snap(y, 0.005)), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


# a PCell whose fingers may carry different gates; the outer fingers of a matched row are dummies
def mos(kind, length, finger, gates, strips):
    assert len(strips) == len(gates) + 1
    return {"kind": kind, "length": length, "finger": finger, "gates": gates, "strips": strips}


def device(unit):
    count = len(unit["gates"])
    return pcell(unit["kind"], w=f"{unit['finger'] * count:g}u", l=f"{unit['length']:g}u", ng=str(count))


def width(unit):
    return shapes(device(unit), "Activ")[-1].right


def strips_of(x, unit):
    return [item.moved(x, 0) for item in shapes(device(unit), "Metal1") if item.height() > 0.9 * unit["finger"]]


def gates_of(x, unit):
    return [item.moved(x, 0) for item in shapes(device(unit), "GatPoly")]


# A row of PCells whose gate side lies on one line (edge), with the gate bars beyond it (facing is
# +1 when the bars are above the devices). Depths are measured from that line into the devices, and
# a bus deeper than a device's finger is reached by running its strips out past the far edge.
# Each run of fingers on one gate gets its own poly bar, and a strip on the bar's net inside the run
# or at the PCell's end runs straight into it (diodes and dummies).
def row(edge, facing, placed, levels, gate_line, sources):
    heights = {net: edge - facing * depth for net, depth in levels.items()}
    heights[gate_line] = edge + facing * 0.35

    def y(depth):
        return edge - facing * depth

    def wire(name, x1, depth1, x2, depth2):
        box(name, x1, y(depth1), x2, y(depth2))

    for x, unit in placed:
        finger, nets = unit["finger"], unit["gates"]
        place(device(unit), x, edge - finger if facing > 0 else edge + finger, facing < 0)
        strips, gates = strips_of(x, unit), gates_of(x, unit)
        assert len(strips) == len(unit["strips"]) and len(gates) == len(nets)

        for index, item in enumerate(gates):
            drains = {unit["strips"][index], unit["strips"][index + 1]} - sources
            if drains:
                fingers.append((item.center().x, nets[index], drains.pop()))

        runs = []
        for index, net in enumerate(nets):
            if runs and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        for net, first, last in runs:
            left, right = gates[first].left, gates[last].right
            wire("GatPoly", left, -0.1, right, -0.6)
            for item in gates[first:last + 1]:
                middle = item.center().x
                wire("Cont", middle - 0.08, -0.27, middle + 0.08, -0.43)
            owned = [index for index in range(first, last + 2)
                     if unit["strips"][index] == net and (first < index <= last or index in (0, len(nets)))]
            for index in owned:
                strip = strips[index]
                wire("Metal1", strip.left, 0, strip.right, -0.49)
                left, right = min(left, strip.left), max(right, strip.right)
            wire("Metal1", left, -0.21, right, -0.49)
            if net == gate_line:
                for item in (gates[first], gates[last]):
                    via1(item.center().x, y(-0.35))
                    bus(net, item.center().x, y(-0.35))
            elif not owned:
                middle = gates[first].center().x
                wire("Metal1", middle - 0.1, levels[net], middle + 0.1, -0.3)
                via1(middle, y(levels[net]))
                bus(net, middle, y(levels[net]))

        for strip, net in zip(strips, unit["strips"]):
            if net in levels:
                if levels[net] > finger:
                    wire("Metal1", strip.left, finger, strip.right, levels[net] + 0.15)
                via1(strip.center().x, y(levels[net]))
                bus(net, strip.center().x, y(levels[net]))

    # one implant over a pmos row, so the gaps between its PCells hold no pSD notch
    if placed[0][1]["kind"] == "pmosHV":
        deepest = max(unit["finger"] for _, unit in placed)
        right = placed[-1][0] + width(placed[-1][1])
        wire("pSD", placed[0][0] - 0.18, -0.4, right + 0.18, deepest + 0.4)
    return heights


def tie(net, x1, x2, y):
    box("Activ", x1, y - 0.25, x2, y + 0.25)
    contacts(x1, x2, y)
    box("Metal1", x1, y - 0.15, x2, y + 0.15)
    ties.setdefault(net, []).append((y, x1, x2))
    return y


# p+ substrate ring around a box, its metal1 the tie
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


def centroid(gate, drain, among=None):
    xs = [x for x, g, d in (among or fingers) if (g, d) == (gate, drain)]
    return sum(xs) / len(xs), len(xs)


# Two odd finger counts can't share a centroid in one diffusion, so such a row is two halves,
# the right one the left one mirrored with the drains swapped, and their spacing is solved.
def split(left, first, second, source):
    swapped = [{first: second, second: first}.get(net, net) for net in reversed(left["strips"])]
    right = dict(left, strips=swapped, gates=list(reversed(left["gates"])))

    def offset(space):
        placed = spread([left, right], [space])
        trial = []
        for x, unit in placed:
            for index, item in enumerate(gates_of(x, unit)):
                nets = {unit["strips"][index], unit["strips"][index + 1]} - {source}
                if nets:
                    trial.append((item.center().x, unit["gates"][index], nets.pop()))
        gate = left["gates"][-1]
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


# load, bias pair and null source share one gate line; 12.5 um fingers give the master and the
# replica an even count of drain strips, so one diffusion holds both with a common centroid
load = mos(pmos, 5, 12.5, ["vdd"] + ["ibias"] * 32 + ["vdd"], ["vdd"] + alternate(32, "vdd", ["out"] * 16) + ["vdd"])
bias = ["vdd"]
for net in "abbabaab":
    bias += [{"a": "ibias", "b": "itest"}[net], "vdd"]
bias = mos(pmos, 5, 12.5, ["vdd"] + ["ibias"] * 16 + ["vdd"], ["vdd"] + bias + ["vdd"])
null_source = mos(pmos, 5, 10.0, ["ibias"] * 5, alternate(5, "vdd", ["zgate"] * 2) + ["zgate"])
top_row = spread([load, bias, null_source], [GAP, GAP])

# tails, drains from the outer dummy in: a is tail1, b is tail2
half = ["vdd", "vdd"]
for net in "abababab" "babba":
    half += [{"a": "tail1", "b": "tail2"}[net], "vdd"]
half = mos(pmos, 5, 10.0, ["vdd"] + ["ibias"] * 25, half[:-1])
tail_row = split(half, "tail1", "tail2", "vdd")


# Each mirror device has its own source resistor, so a group of one device shares no strip with
# the next group; the groups run A B B A at the unit level and the row is symmetric about x = 0.
def group(drain, source, count, dummy=""):
    strips = alternate(count, source, [drain] * (count // 2))
    gates = ["mirror"] * count
    if dummy == "left":
        return mos(nmos, 10, 12.5, [source] + gates, [source] + strips)
    if dummy == "right":
        return mos(nmos, 10, 12.5, gates + [source], strips + [source])
    return mos(nmos, 10, 12.5, gates, strips)


# The end dummies share the outer source strip, so gate, source and drain are all msrc and LVS
# drops them.
mirror_units = [group("mirror", "msrc", 2, "left")]
for index in range(5):
    mirror_units.append(group("x", "xsrc", 4) if index % 2 == 0 else group("mirror", "msrc", 4))
mirror_units.append(group("mirror", "msrc", 2, "right"))
mirror_row = spread(mirror_units, [GAP] * 6)


# input quad, one well a tail, one diffusion a well with a dummy finger at each end, ABBA in
# two-finger units; the second well is the first mirrored about the quad's centre
def quad(tail, first, second, first_drain, second_drain):
    gates, strips = [tail], [tail, tail]
    for unit in "abbaabbaabbaabbaabba":
        gate, drain = (first, first_drain) if unit == "a" else (second, second_drain)
        gates += [gate, gate]
        strips += [drain, tail]
    return spread([mos(pmos, 5, 10.0, gates + [tail], strips + [tail])], [])


# vdd well: load and bias facing down over the tails, one n-well tie between them
tails = row(10.0, 1, tail_row, {"vdd": 8.0, "tail1": 5.0, "tail2": 2.0}, "ibias", {"vdd"})
loads = row(12.3, -1, top_row, {"vdd": 4.0, "itest": 8.0, "zgate": 10.5, "out": 14.0}, "ibias", {"vdd"})
vdd_left = min(top_row[0][0], tail_row[0][0])
vdd_right = max(top_row[-1][0] + width(top_row[-1][1]), tail_row[-1][0] + width(tail_row[-1][1]))
vdd_tie = tie("vdd", vdd_left, vdd_right, 11.15)
box("NWell", vdd_left - WELL, -WELL, vdd_right + WELL, 12.3 + 12.5 + WELL)

# quad wells, tied to their own tails, inside the first ring
quad_top, quad_bottom = quad("tail1", "inp", "fbp", "x", "mirror"), quad("tail2", "inn", "fbn", "mirror", "x")
quad_left = quad_top[0][0]
quad_right = quad_top[-1][0] + width(quad_top[-1][1])
inputs = row(-5.4, 1, quad_top, {"tail1": 8.5, "mirror": 6.5, "x": 4.5, "fbp": 2.0}, "inp", {"tail1"})
tail1_tie = tie("tail1", quad_left, quad_right, -5.4 + 1.15)
box("NWell", quad_left - WELL, -15.4 - WELL, quad_right + WELL, -15.4 + 11.4 + WELL)
returns = row(-28.8, -1, quad_bottom, {"tail2": 8.5, "x": 6.5, "mirror": 4.5, "fbn": 2.0}, "inn", {"tail2"})
tail2_tie = tie("tail2", quad_left, quad_right, -28.8 - 1.15)
box("NWell", quad_left - WELL, -18.8 - 11.4 - WELL, quad_right + WELL, -18.8 + WELL)
ring(quad_left - WELL - 1.0, -18.8 - 11.4 - WELL - 1.0, quad_right + WELL + 1.0, -15.4 + 11.4 + WELL + 1.0)

# nmos mirror under the quad, gate bars below
mirrors = row(-47.4, -1, mirror_row, {"msrc": 10.5, "x": 6.5, "xsrc": 2.5}, "mirror", {"msrc", "xsrc"})

# second ring round the mirror, Cc, the stage and the degeneration resistors
cap_width = 203.0
resistor_span = 101.0
ring_width = 1.0 + cap_width + resistor_span + 2.0
ring_left, ring_right = -ring_width / 2, ring_width / 2
ring_top = -33.6
cap_top = -54.0
ring_bottom = cap_top - 51.6
ring(ring_left, ring_bottom, ring_right, ring_top)
quad_floor = -18.8 - 11.4 - WELL - 1.0 - RING
box("Metal1", -1.0, ring_top + RING - 0.3, 1.0, quad_floor + 0.3)
box("pSD", quad_left - WELL - 1.0 - RING - 0.15, ring_top + RING, quad_right + WELL + 1.0 + RING + 0.15, quad_floor)

# degeneration pair, dummy A B dummy from the mirror down, lying on their side with the vss heads
# at the right; a metal1 frame on vss joins the dummies' heads and shields the pair above and below
resistor = pcell("rhigh", w="5u", l="90.5u", b="0")
cap_right = ring_left + 1.0 + cap_width
res_right = cap_right + resistor_span
res_head = res_right - 90.78
res_bottoms = {}
for index, net in enumerate(["dummy", "msrc", "xsrc", "dummy"]):
    res_bottoms[net] = cap_top - 5.0 - 6.0 * index
    place(resistor, res_right, res_bottoms[net], rotation=1)
frame_top = cap_top + 0.5
frame_bottom = cap_top - 6.0 * 3 - 5.0 - 0.5
box("Metal1", res_head - 0.13, frame_top, res_right + 0.41, frame_top + 0.3)
box("Metal1", res_head - 0.13, frame_bottom - 0.3, res_right + 0.41, frame_bottom)
box("Metal1", res_right + 0.15, frame_bottom - 0.3, res_right + 0.41, frame_top + 0.3)
box("Metal1", res_head - 0.13, cap_top - 4.98, res_head + 0.13, frame_top + 0.3)
box("Metal1", res_head - 0.13, frame_bottom - 0.3, res_head + 0.13, frame_bottom + 1.0)
for net in ("msrc", "xsrc"):
    y = res_bottoms[net] + 2.5
    via1(res_head, y)
    bus(net, res_head, y)

# second stage and nulling branch right of Cc, gates barred on top at yt, close enough to the
# ring's bottom side for the latch-up rule
yt = ring_bottom + 18.0
drive = mos(nmos, 2, 8.0, ["x"] * 6, alternate(6, "vss", ["out"] * 3))
null = mos(nmos, 4, 8.0, ["zgate"], ["x", "xc"])
null_top = mos(nmos, 4, 2.0, ["zgate"], ["zgate", "zsource"])
null_bottom = mos(nmos, 2, 6.0, ["zsource"], ["zsource", "vss"])
x = cap_right + 3.0
stage = []
for unit in (drive, null, null_top, null_bottom):
    stage.append((snap(x), unit))
    x += width(unit) + GAP
for x, unit in stage:
    place(device(unit), x, yt - unit["finger"])


def strip_of(x, unit, index):
    return strips_of(x, unit)[index]


def bar(x1, x2, poly_x1, poly_x2, gate_centres):
    box("GatPoly", poly_x1, yt + 0.1, poly_x2, yt + 0.6)
    for middle in gate_centres:
        box("Cont", middle - 0.08, yt + 0.27, middle + 0.08, yt + 0.43)
    box("Metal1", x1, yt + 0.21, x2, yt + 0.49)


# device vss bus under the stage
vss_y = yt - 11.5

# drive: sources down to the vss bus, out on metal2 towards Cc
(drive_x, _), (null_x, _), (top_x, _), (bottom_x, _) = stage
poly = gates_of(drive_x, drive)
bar(poly[0].left, poly[-1].right, poly[0].left, poly[-1].right, [item.center().x for item in poly])
out_y = yt - 4.0
for index, net in enumerate(drive["strips"]):
    strip = strip_of(drive_x, drive, index)
    if net == "vss":
        box("Metal1", strip.left, vss_y, strip.right, yt - 8.0)
        via1(strip.center().x, vss_y)
        bus("vss", strip.center().x, vss_y)
    else:
        via1(strip.center().x, out_y)
        bus("out", strip.center().x, out_y)

# x: the drive's bar to the null's drain on metal2
x_strip = strip_of(null_x, null, 0)
drive_gate = poly[0].center().x
via1(drive_gate, yt + 0.35)
bus("x", drive_gate, yt + 0.35)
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
via1(zgate_strip.center().x, yt + 0.35)
zgate_y = frame_bottom - 1.2
box("Metal2", zgate_strip.center().x - 0.2, yt + 0.15, zgate_strip.center().x + 0.2, zgate_y)
bus("zgate", zgate_strip.center().x, zgate_y)

# zsource: null_top's source across to null_bottom's diode
zsource_strip = strip_of(top_x, null_top, 1)
bottom_poly = gates_of(bottom_x, null_bottom)
bottom_strip = strip_of(bottom_x, null_bottom, 0)
box("Metal1", zsource_strip.left, yt - 1.3, bottom_strip.right, yt - 1.0)
bar(bottom_strip.left, bottom_poly[0].right, bottom_poly[0].left, bottom_poly[0].right, [bottom_poly[0].center().x])
box("Metal1", bottom_strip.left, yt, bottom_strip.right, yt + 0.49)
vss_strip = strip_of(bottom_x, null_bottom, 1)
box("Metal1", vss_strip.left, vss_y, vss_strip.right, yt - 6.0)
via1(vss_strip.center().x, vss_y)
bus("vss", vss_strip.center().x, vss_y)

# resistor frame down to the vss bus, across the zgate line on metal1
box("Metal1", res_right + 0.15, vss_y, res_right + 0.41, frame_bottom)
via1(res_right + 0.28, vss_y)
bus("vss", res_right + 0.28, vss_y)

# compensation capacitor, two MIMs turned on their side, bottom plates on out and top plates on xc
capacitor = pcell("cmim", w="50u", l="100u")
for index in range(2):
    right = cap_right - index * 103.0
    place(capacitor, right, cap_top - 50.0, rotation=1)
box("Metal5", cap_right - 102.9, cap_top - 30.0, cap_right - 100.1, cap_top - 20.0)
box("TopMetal1", cap_right - 103.5, cap_top - 30.0, cap_right - 99.5, cap_top - 20.0)

# out: drive bus to the right-hand bottom plate
stack("Metal2", "Metal5", cap_right + 1.2, out_y)
bus("out", cap_right + 1.2, out_y)
box("Metal5", cap_right - 0.6, out_y - 0.6, cap_right + 1.5, out_y + 0.6)

# out: the load comes down the left edge onto the left-hand bottom plate
out_x = ring_left + 1.0
out_landing = cap_top + 1.2
stack("Metal3", "Metal5", out_x, out_landing)
box("Metal5", out_x - 0.35, cap_top + 0.3, out_x + 0.35, out_landing)

# xc: the null's source down to a stack and across to the top plate
xc_strip = strip_of(null_x, null, 1)
xc_y = yt - 8.0 - 1.5
box("Metal1", xc_strip.left, xc_y, xc_strip.right, yt - 8.0)
stack("Metal1", "TopMetal1", xc_strip.center().x, xc_y)
box("TopMetal1", cap_right - 3.0, xc_y - 1.0, xc_strip.center().x + 0.82, xc_y + 1.0)

# the vss pin: the device bus and the ring's bottom side meet in this metal2 piece and nowhere else
pin_x = res_right + 0.28
pin_y = ring_bottom - RING / 2
box("Metal2", pin_x - 0.4, pin_y - 0.2, pin_x + 0.4, vss_y)
for offset in (-0.25, 0.25):
    box("Via1", pin_x + offset - 0.095, pin_y - 0.095, pin_x + offset + 0.095, pin_y + 0.095)

# thick oxide over every device
everything = top.dbbox()
box("ThickGateOx", everything.left - 0.3, everything.bottom - 0.3, everything.right + 0.3, everything.top + 0.3)

# Straps on metal3, each joining the buses and ties of its net at the heights listed and reaching
# on to the heights in its last list without a via. x and out are apart by the width of Cc, with a
# device vss strap between x and the plates; zgate comes down the right edge beside the rings.
shield_x = cap_right + 2.2
zgate_x = ring_right - 1.0
straps = [("tail1", -100.0, [tails["tail1"], tail1_tie, inputs["tail1"]], []),
          ("tail2", -98.0, [tails["tail2"], returns["tail2"], tail2_tie], []),
          ("vdd", -20.0, [loads["vdd"], vdd_tie, tails["vdd"]], []),
          ("ibias", 20.0, [loads["ibias"], tails["ibias"]], []),
          ("mirror", -60.0, [inputs["mirror"], returns["mirror"], mirrors["mirror"]], []),
          ("x", drive_gate, [inputs["x"], returns["x"], mirrors["x"], yt + 0.35], []),
          ("msrc", res_head + 1.2, [mirrors["msrc"], res_bottoms["msrc"] + 2.5], []),
          ("xsrc", res_head + 2.7, [mirrors["xsrc"], res_bottoms["xsrc"] + 2.5], []),
          ("out", out_x, [loads["out"]], [out_landing]),
          ("zgate", zgate_x, [loads["zgate"], zgate_y], []),
          ("vss", shield_x, [vss_y], [cap_top + 1.2])]
extensions = {}
for net, x, heights, reach in straps:
    for y in heights:
        y = snap(y, 0.005)
        if (net, y) in buses:
            span = buses[(net, y)]
            extensions[net] = max(extensions.get(net, 0.0), span[0] - x, x - span[1])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        else:
            assert any(abs(y - level) < 0.01 and x1 < x < x2 for level, x1, x2 in ties[net]), (net, y)
            via1(x, y)
            box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        via2(x, y)
    box("Metal3", x - STRAP / 2, min(heights + reach) - 0.3, x + STRAP / 2, max(heights + reach) + 0.3)
for (net, y), (x1, x2) in buses.items():
    box("Metal2", x1 - 0.3, y - BUS / 2, x2 + 0.3, y + BUS / 2)
print("bus extensions to a strap over 1 um:", ", ".join(f"{net} {length:.1f} um" for net, length in extensions.items() if length > 1.0))

# ports
for net, y in (("vdd", loads["vdd"]), ("ibias", loads["ibias"]), ("itest", loads["itest"]),
               ("inp", inputs["inp"]), ("fbp", inputs["fbp"]), ("inn", returns["inn"]),
               ("fbn", returns["fbn"]), ("out", loads["out"])):
    x1, _ = buses[(net, snap(y, 0.005))]
    label(net, x1, y)
label("vss", pin_x, pin_y)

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
