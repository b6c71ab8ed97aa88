import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, PAD, Drawing, microns, read_circuit, um  # noqa: E402

DEVICES = read_circuit("output_stage")


def nodes(name):
    return DEVICES[name]["nodes"][:2]


def size(name):
    found = DEVICES[name]["size"]
    return microns(found["w"]), microns(found["l"])


# ARRANGEMENT
# Rows of the pair from the bottom, left then right transistor, with a dummy at each row end.
# The columns read ABBA and BAAB, so the right column is the left one with A and B exchanged
# and every route on the right is the mirror image of its partner's on the left.
ROWS = ["AB", "BA", "BA", "AB"]
PINS = {
    "A": {"name": "QP", "collector": "OUTN", "base": "BP", "emitter": "EP"},
    "B": {"name": "QN", "collector": "OUTP", "base": "BN", "emitter": "EN"},
}
PARTNER = {"OUTP": "OUTN", "BP": "BN", "EP": "EN"}
PARTNER.update({second: first for first, second in list(PARTNER.items())})

# Metal4 buses over the left column, from the outside in. The right column carries each net's
# partner at the mirrored place, so every net has one bus on each side. A collector bus lies next
# to the emitter that swings with it, and the two collectors sit far apart, to keep the pair's
# Miller coupling small.
BUSES = {"OUTP": -6.1, "EP": -5.2, "BP": -4.3, "BN": -3.4, "EN": -2.5, "OUTN": -1.6}

# Metal3 joins between a net's two buses, emitters and collectors below the array, bases above
JOINS = {"OUTP": -14.8, "EP": -15.6, "EN": -16.4, "OUTN": -17.2, "BP": 14.8, "BN": 16.4}

# Left-half passives as (body centre x, lower end of the body); the right half is mirrored
PLACES = {
    "RSP": (-17.0, 21.28),
    "RMP": (-17.1, -19.0),
    "RBP": (-15.1, -19.0),
    "REP": (-3.35, -22.0),
    "RLP": (-10.05, -25.0),
    "RCM": (0.0, -30.36),
}
MIRRORED = {"RSP": "RSN", "RMP": "RMN", "RBP": "RBN", "REP": "REN", "RLP": "RLN", "CP": "CN"}

# WIRING CHECKS

for letter, pins in PINS.items():
    found = [device for name, device in DEVICES.items() if name.startswith(pins["name"])]
    assert len(found) == 4 and all(device["size"].get("nx") == 1 for device in found), pins["name"]
    assert all(device["nodes"] == [pins["collector"], pins["base"], pins["emitter"], "VSS"] for device in found)
    assert sum(row.count(letter) for row in ROWS) == 4
assert all(row[1] == {"A": "B", "B": "A"}[row[0]] for row in ROWS)
assert len([device for device in DEVICES.values() if device["model"].lower() == "npn13g2"]) == 8

WIRING = {
    "RSP": ["VDDA", "SUMP"], "RSN": ["VDDA", "SUMN"], "RMP": ["SUMP", "SUMCM"], "RMN": ["SUMN", "SUMCM"],
    "RBP": ["SUMCM", "BP"], "RBN": ["SUMCM", "BN"], "CP": ["BP", "SUMP"], "CN": ["BN", "SUMN"],
    "REP": ["EP", "TAIL"], "REN": ["EN", "TAIL"], "RLP": ["CMO", "OUTP"], "RLN": ["CMO", "OUTN"],
    "RCM": ["VDDA", "CMO"],
}
for name, ends in WIRING.items():
    assert nodes(name) == ends, name
for left, right in MIRRORED.items():
    assert size(left) == size(right), left + " and " + right + " differ"
assert DEVICES["MT"]["nodes"] == ["TAIL", "VGT", "VSS", "VSS"]
assert DEVICES["CP"]["model"] == "cap_cmim" and DEVICES["MT"]["model"] == "sg13_hv_nmos"

TAIL_W, TAIL_L = size("MT")
TAIL_FINGERS = int(DEVICES["MT"]["size"]["ng"])
assert TAIL_FINGERS % 2 == 0, "the tail is drawn as two halves, so it needs an even ng"
TAIL_W, TAIL_FINGERS = TAIL_W / 2, TAIL_FINGERS // 2

# GEOMETRY, UM

NPN_PITCH = 6.7
ROW_PITCH = 7.11                                # rows abut, so their substrate rings merge
ROW_Y = [(index - 1.5) * ROW_PITCH for index in range(len(ROWS))]
COLUMN_X = NPN_PITCH / 2
DUMMY_X = 3 * NPN_PITCH / 2
COLLECTOR, BASE = 1.13, -1.14                   # pin rows of the kit cell, from its emitter

CONTACT = 0.28                                  # from a resistor body's end to its contact row
LANDING = PLACES["REP"][1] + size("REP")[1] + CONTACT
TAIL_LINE = PLACES["REP"][1] - CONTACT
COMMON_LINE = PLACES["RLP"][1] - CONTACT
SUPPLY_LINE = PLACES["RSP"][1] + size("RSP")[1] + CONTACT
SUM_LINE = PLACES["RSP"][1] - CONTACT
BIAS_LINE = PLACES["RBP"][1] - CONTACT
FEED = PLACES["RBP"][1] + size("RBP")[1] + CONTACT
assert abs(LANDING - (PLACES["RLP"][1] + size("RLP")[1] + CONTACT)) < 0.001
assert abs(COMMON_LINE - (PLACES["RCM"][1] + size("RCM")[1] + CONTACT)) < 0.001
assert abs(BIAS_LINE - (PLACES["RMP"][1] - CONTACT)) < 0.001

CAP_W, CAP_L = size("CP")
CAP_EDGE = 19.4                                 # bottom plate's inner edge from the axis
SUM_TAP = CAP_EDGE + 1.0

TAIL_RIGHT = 0.6                                # left end of the right half
TAIL_BOTTOM = -38.38
TAIL_RISER = 4.9
VGT_X = -24.5

RING_X = CAP_EDGE + CAP_W + 0.6 + 1.4
RING_TOP = SUPPLY_LINE + 1.95
RING_BOTTOM = TAIL_BOTTOM - 1.62


def bus_x(net, side):
    return BUSES[net] if side < 0 else -BUSES[PARTNER[net]]


# DRAWING

drawing = Drawing("output_stage")
box, square, wire, place = drawing.box, drawing.square, drawing.wire, drawing.place
via, stack, label, pcell = drawing.via, drawing.stack, drawing.label, drawing.pcell
npn_cell, npn_dummy = drawing.npn, drawing.npn_dummy
bus_ends = {}


def reach(net, side, y):
    # extend a bus over y and drop a Via3 there
    x = bus_x(net, side)
    low, high = bus_ends.get((net, side), (y, y))
    bus_ends[(net, side)] = (min(low, y), max(high, y))
    square("Via3", x, y, CUT)
    return x


# TRANSISTORS

def stub(x, y, net, side, reach_left=0.3, reach_right=0.3):
    end = reach(net, side, y)
    wire("Metal3", min(x - reach_left, end), y, max(x + reach_right, end), y)


def transistor(x, y, letter, side):
    pins = PINS[letter]
    for offset in (COLLECTOR, BASE):
        square("Via1", x, y + offset, CUT)
        square("Via2", x, y + offset, CUT)
    box("Metal2", x - 0.3, y + COLLECTOR - 0.105, x + 0.3, y + COLLECTOR + 0.195)
    box("Metal2", x - 0.3, y + BASE - 0.195, x + 0.3, y + BASE + 0.105)
    stub(x, y + COLLECTOR, pins["collector"], side)
    stub(x, y + BASE, pins["base"], side)
    for offset in (-0.45, 0.0, 0.45):
        square("Via2", x + offset, y, CUT)
    stub(x, y, pins["emitter"], side, 0.45, 0.45)


def array():
    for row, y in zip(ROWS, ROW_Y):
        for side in (-1, 1):
            npn_cell(side * DUMMY_X, y)
            npn_dummy(side * DUMMY_X, y)
            npn_cell(side * COLUMN_X, y)
            transistor(side * COLUMN_X, y, row[0] if side < 0 else row[1], side)


# PASSIVES

def resistor(name, side=-1):
    # name is the left-half device, whose mirror image is drawn for side 1
    x, bottom = PLACES[name]
    w, l = size(name)
    x = -side * x
    place(pcell("rppd", w=um(w), l=um(l)), x - w / 2, bottom)
    return x


def capacitor(side):
    # The top plate leaves the inner edge on a TopMetal1 tab over a Metal5 island, and the
    # bottom plate (the summing node) leaves its upper edge towards the summing resistor.
    edge = side * CAP_EDGE
    place(pcell("cmim", w=um(CAP_W), l=um(CAP_L)), edge + side * 0.6 - (CAP_W if side < 0 else 0), -CAP_L / 2)
    island = edge - side * 1.2
    box("TopMetal1", edge + side * 1.0, FEED - 1.0, edge - side * 1.9, FEED + 1.0)
    drawing.island(island, FEED)
    square("Via3", island, FEED, CUT)
    square("Metal3", island, FEED, PAD)

    tap = side * SUM_TAP
    box("Metal5", tap - 0.5, CAP_L / 2 + 0.4, tap + 0.5, SUM_LINE + 0.3)
    return island, tap


def summing(side):
    island, tap = capacitor(side)
    supply = resistor("RSP", side)
    common = resistor("RMP", side)
    bias = resistor("RBP", side)
    top = PLACES["RMP"][1] + size("RMP")[1] + CONTACT

    # summing node: bottom plate, summing resistor and common-mode resistor
    stack("Metal1", "Metal5", tap, SUM_LINE)
    wire("Metal1", common, top, common, SUM_LINE)

    # base feed from the top plate and the bias resistor to the base bus
    stack("Metal1", "Metal3", bias, FEED)
    net = "BP" if side < 0 else "BN"
    end = reach(net, side, FEED)
    wire("Metal3", island, FEED, end, FEED)
    return supply, common


def tail_half(left):
    # sources down to the VSS bar, drains up to the drain bar
    finger = TAIL_W / TAIL_FINGERS
    drain = TAIL_BOTTOM + finger / 2
    return drawing.strapped_nmos(TAIL_W, TAIL_L, TAIL_FINGERS, left, TAIL_BOTTOM, drain), finger


def tail():
    span = 2 * pcell("nmosHV", w=um(TAIL_W), l=um(TAIL_L), ng=str(TAIL_FINGERS)).dbbox().center().x
    right, finger = tail_half(TAIL_RIGHT)
    left, _ = tail_half(-TAIL_RIGHT - span)
    assert all(abs(a + b) < 0.001 for a, b in zip(left, reversed(right))), "tail halves not mirrored"

    drain = TAIL_BOTTOM + finger / 2
    gate = TAIL_BOTTOM + finger + 0.38
    box("Metal2", left[1] - 0.2, drain - 0.2, right[-2] + 0.2, drain + 0.2)
    box("Metal1", left[0] + 0.19, gate - 0.13, -left[0] - 0.19, gate + 0.13)
    box("Metal1", VGT_X, gate - 0.13, left[0] + 0.2, gate + 0.13)
    via("Metal1", VGT_X, gate)
    box("Metal1", -RING_X, TAIL_BOTTOM - 0.3, RING_X, TAIL_BOTTOM - 0.655)
    box("ThickGateOx", left[0] - 0.42, TAIL_BOTTOM - 0.52, right[-1] + 0.42, gate + 0.7)

    # tail node from the degeneration resistors down to the drains
    for side in (-1, 1):
        square("Via1", side * TAIL_RISER, TAIL_LINE, CUT)
        wire("Metal2", side * TAIL_RISER, TAIL_LINE, side * TAIL_RISER, drain)
    return gate


def loads(side):
    resistor("REP", side)
    load = resistor("RLP", side)

    # emitter bus down to the degeneration resistor, collector bus over to the load
    net = "EP" if side < 0 else "EN"
    x = reach(net, side, LANDING)
    stack("Metal1", "Metal4", x, LANDING)
    net = "OUTP" if side < 0 else "OUTN"
    x = reach(net, side, LANDING)
    wire("Metal3", x, LANDING, load, LANDING)
    stack("Metal1", "Metal3", load, LANDING)
    return load


# DRAW

array()
sums = {side: summing(side) for side in (-1, 1)}
outputs = {side: loads(side) for side in (-1, 1)}
resistor("RCM")
gate = tail()

# bus joins across the axis, then the buses themselves
for net, y in JOINS.items():
    start, end = reach(net, -1, y), reach(net, 1, y)
    wire("Metal3", start, y, end, y)
for (net, side), (low, high) in bus_ends.items():
    x = bus_x(net, side)
    wire("Metal4", x, low, x, high)

# common-mode line, tail line and the summing bias line
reach_x = size("RLP")[0] / 2 - 0.02
wire("Metal1", outputs[-1] - reach_x, COMMON_LINE, outputs[1] + reach_x, COMMON_LINE)
reach_x = size("REP")[0] / 2 - 0.02
wire("Metal1", PLACES["REP"][0] - reach_x, TAIL_LINE, -PLACES["REP"][0] + reach_x, TAIL_LINE)
wire("Metal1", sums[-1][1], BIAS_LINE, sums[1][1], BIAS_LINE)

# supply rail over the summing resistors, down the axis on TopMetal1 to the common drop
reach_x = size("RSP")[0] / 2 - 0.02
wire("Metal1", sums[-1][0] - reach_x, SUPPLY_LINE, sums[1][0] + reach_x, SUPPLY_LINE)
wire("Metal2", sums[-1][0] - reach_x, SUPPLY_LINE, sums[1][0] + reach_x, SUPPLY_LINE, 0.8)
for side in (-1, 1):
    for index in range(int(2 * reach_x / 0.5)):
        square("Via1", sums[side][0] - reach_x + 0.3 + index * 0.5, SUPPLY_LINE, CUT)
supply_bottom = PLACES["RCM"][1] - CONTACT
for y in (SUPPLY_LINE, supply_bottom):
    stack("Metal1", "Metal5", 0.0, y)
    square("Metal5", 0.0, y, 1.0)
    square("TopVia1", 0.0, y, 0.42)
box("TopMetal1", -1.0, supply_bottom - 1.0, 1.0, SUPPLY_LINE + 1.0)

drawing.guard_ring(RING_X, RING_BOTTOM, RING_TOP)

# PORTS

for side, (net, out) in ((-1, ("SUMP", "OUTP")), (1, ("SUMN", "OUTN"))):
    x, y = side * SUM_TAP, SUM_LINE
    label(net, "Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    x = side * (DUMMY_X - 2.0)
    label(out, "Metal3", x - 0.15, LANDING - 0.15, x + 0.15, LANDING + 0.15)
label("VGT", "Metal2", VGT_X - 0.15, gate - 0.15, VGT_X + 0.15, gate + 0.15)
label("VDDA", "Metal2", -10.0, SUPPLY_LINE - 0.3, -9.0, SUPPLY_LINE + 0.3)
label("VSS", "Metal2", RING_X - 0.22, -2.0, RING_X + 0.22, -1.0)

drawing.write()
