import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, WIRE, Drawing, microns, read_circuit, um  # noqa: E402

DEVICES = read_circuit("rf_buffer")


def nodes(name):
    return DEVICES[name]["nodes"]


def size(name):
    found = DEVICES[name]["size"]
    return microns(found["w"]), microns(found["l"])


# HALVES
# A is QP and B is QN. Every net of the P half is drawn left of the axis, and the right half is its
# mirror image in position with each net exchanged for its partner.

KINDS = {
    "A": {"prefix": "QP", "collector": "OUTN", "base": "BP", "emitter": "EP"},
    "B": {"prefix": "QN", "collector": "OUTP", "base": "BN", "emitter": "EN"},
}
PARTNER = {"BP": "BN", "OUTP": "OUTN", "EP": "EN", "RFIN_P": "RFIN_N"}
PARTNER.update({net: other for other, net in list(PARTNER.items())})
HALF = {  # left of the axis, with the partners on the right
    "input": "RFIN_P", "coupling": "CP", "bias": "RBP", "degeneration": "REP", "load": "RLP",
    "base": "BP", "collector": "OUTP", "emitter": "EP",
}
RIGHT = {"coupling": "CN", "bias": "RBN", "degeneration": "REN", "load": "RLN"}


def net(role, side):
    return HALF[role] if side < 0 else PARTNER[HALF[role]]


def device(role, side):
    return HALF[role] if side < 0 else RIGHT[role]


# the devices and wiring drawn below, checked against the schematic
drawn = ["CP", "CN", "RBP", "RBN", "REP", "REN", "RLP", "RLN", "RCM", "MT"]
drawn += [kind["prefix"] + str(index) for kind in KINDS.values() for index in range(1, 5)]
assert sorted(DEVICES) == sorted(drawn), "the schematic holds devices that are not drawn"
for kind in KINDS.values():
    found = [DEVICES[name] for name in DEVICES if name.startswith(kind["prefix"])]
    assert len(found) == 4, kind["prefix"] + " should be four devices"
    for transistor in found:
        assert transistor["model"] == "npn13G2" and transistor["size"].get("nx") == 1, kind["prefix"]
        assert transistor["nodes"] == [kind["collector"], kind["base"], kind["emitter"], "VSS"], kind["prefix"]
for side in (-1, 1):
    assert nodes(device("coupling", side))[:2] == [net("base", side), net("input", side)]
    assert nodes(device("bias", side))[:2] == ["VB_RF", net("base", side)]
    assert nodes(device("degeneration", side))[:2] == [net("emitter", side), "TAIL"]
    assert nodes(device("load", side))[:2] == ["CMB", net("collector", side)]
    for role in ("coupling", "bias", "degeneration", "load"):
        assert size(device(role, -1)) == size(device(role, 1)), role + " halves differ"
assert nodes("RCM")[:2] == ["VDDA", "CMB"]
assert nodes("MT") == ["TAIL", "VGT", "VSS", "VSS"] and DEVICES["MT"]["model"] == "sg13_hv_nmos"

# ARRAY
# Columns from the bottom row up, left and right of the axis. Each column reads ABBA or BAAB and
# each row holds one A and one B, so both transistors have their centroid at the centre, and the
# right column is the left one with A and B exchanged. A dummy closes each row at either end.
COLUMNS = {-1: "ABBA", 1: "BAAB"}

# Each row has a pair of tracks for its bases below it, its emitters through it and its collectors
# above it. The two nets of a pair change heights at the axis, so each takes the lower track for
# half its length. Odd rows start the other way round, so P and N alike climb on Metal3 in half
# the rows and bridge on Metal4 in the other half.
TRACKS = {"base": (-2.8, -1.6), "emitter": (-0.4, 0.4), "collector": (1.6, 2.8)}

# Vertical Metal4 spines at both ends of the array gather each net from the four rows. The
# emitters leave downwards to the degeneration, the collectors upwards to the loads and the bases
# outwards to the coupling capacitors, so no spine crosses another.
SPINES = {"emitter": 8.2, "collector": 10.05, "base": 11.9}

# GEOMETRY, UM

NPN_PITCH = 6.7
ROW_PITCH = 7.11                                # rows abut, so their substrate rings merge
ROWS = [(index - 1.5) * ROW_PITCH for index in range(4)]
ACTIVE_X = NPN_PITCH / 2
DUMMY_X = 3 * NPN_PITCH / 2
ARRAY_X = 2 * NPN_PITCH
ARRAY_BOTTOM = ROWS[0] - 3.33
ARRAY_TOP = ROWS[-1] + 3.78
STUB = 0.5                                      # collector taps outward, base taps inward
EMITTER_WIRE = 0.35
SPINE_WIDTH = 0.4
BRIDGE = 0.6

CAP_W, CAP_L = size("CP")
CAP_EDGE = ARRAY_X + 1.2                        # bottom plate's edge nearer the axis
CAP_Y = (ARRAY_BOTTOM + ARRAY_TOP) / 2
CAP_BOTTOM = CAP_Y - CAP_L / 2 - 0.6

BIAS_W, BIAS_L = size("RBP")
BIAS_X = CAP_EDGE + 5.4
BIAS_TOP = CAP_BOTTOM - 1.35                    # top end of the body

DEGENERATION_W, DEGENERATION_L = size("REP")
DEGENERATION_TOP = ARRAY_BOTTOM - 1.8

TAIL_W, TAIL_L = size("MT")
TAIL_FINGERS = int(DEVICES["MT"]["size"]["ng"])
FINGER = TAIL_W / TAIL_FINGERS
TAIL_TOP = DEGENERATION_TOP - DEGENERATION_L - 2.7
TAIL_BOTTOM = TAIL_TOP - FINGER

LOAD_W, LOAD_L = size("RLP")
LOAD_BOTTOM = ARRAY_TOP + 1.25
COMMON_Y = LOAD_BOTTOM + LOAD_L + 0.28
DROP_W, DROP_L = size("RCM")

RING_X = CAP_EDGE + CAP_W + 1.2 + 1.3
RING_BOTTOM = BIAS_TOP - BIAS_L - 0.28 - 1.9
RING_TOP = COMMON_Y + 0.28 + DROP_L + 0.28 + 1.3

TAIL_HALF = TAIL_FINGERS * (TAIL_L + 0.38) / 2 + 0.5
assert SPINES["base"] + 0.5 < ARRAY_X and SPINES["emitter"] - DEGENERATION_W / 2 > 1.0
assert BIAS_X - BIAS_W / 2 > TAIL_HALF + 1.0
assert DROP_W / 2 + 1.0 < SPINES["collector"] - LOAD_W / 2


# DRAWING

drawing = Drawing("rf_buffer")
box, square, wire, place = drawing.box, drawing.square, drawing.wire, drawing.place
via, stack, label, pcell = drawing.via, drawing.stack, drawing.label, drawing.pcell
npn_cell, npn_dummy, island = drawing.npn, drawing.npn_dummy, drawing.island


# TRACKS

class Pair:
    def __init__(self, heights, left, width):
        self.heights = heights                  # low, high
        self.left = left                        # nets on the low and high track left of the axis
        self.width = width

    def y(self, name, x):
        order = self.left if x < 0 else self.left[::-1]
        return self.heights[order.index(name)]

    def draw(self, end):
        # the lower net on the left climbs on Metal3 at the axis, the other bridges it on Metal4
        low, high = self.heights
        wire("Metal3", -end, low, 0.0, low, self.width)
        wire("Metal3", 0.0, low, 0.0, high)
        wire("Metal3", 0.0, high, end, high, self.width)
        wire("Metal3", -end, high, -BRIDGE, high, self.width)
        via("Metal3", -BRIDGE, high)
        wire("Metal4", -BRIDGE, high, -BRIDGE, low)
        wire("Metal4", -BRIDGE, low, BRIDGE, low)
        via("Metal3", BRIDGE, low)
        wire("Metal3", BRIDGE, low, end, low, self.width)


def pairs(row):
    y = ROWS[row]
    found = {}
    for role, (low, high) in TRACKS.items():
        left = (HALF[role], PARTNER[HALF[role]])
        found[role] = Pair((y + low, y + high), left if row % 2 == 0 else left[::-1],
                           EMITTER_WIRE if role == "emitter" else WIRE)
    return found


ROW_PAIRS = [pairs(row) for row in range(len(ROWS))]


# TRANSISTORS

def transistor(letter, side, row):
    x, y = side * ACTIVE_X, ROWS[row]
    kind, tracks = KINDS[letter], ROW_PAIRS[row]

    tap = x + side * STUB
    top = tracks["collector"].heights[1] + 0.15
    square("Via1", tap, y + 1.13, CUT)
    box("Metal2", tap - 0.15, y + 1.025, tap + 0.15, top)
    square("Via2", tap, tracks["collector"].y(kind["collector"], tap), CUT)

    tap = x - side * STUB
    bottom = tracks["base"].heights[0] - 0.15
    square("Via1", tap, y - 1.14, CUT)
    box("Metal2", tap - 0.15, bottom, tap + 0.15, y - 1.035)
    square("Via2", tap, tracks["base"].y(kind["base"], tap), CUT)

    for offset in (-0.45, 0.0, 0.45):
        square("Via2", x + offset, tracks["emitter"].y(kind["emitter"], x), CUT)


def spine(role, side, start, end):
    x = side * SPINES[role]
    heights = [tracks[role].y(net(role, side), x) for tracks in ROW_PAIRS]
    for y in heights:
        via("Metal3", x, y)
    wire("Metal4", x, min(heights + [start, end]), x, max(heights + [start, end]), SPINE_WIDTH)


# PASSIVES

def resistor(name, x, bottom):
    # body centred on x from bottom up; returns the centres of its lower and upper heads
    w, l = size(name)
    place(pcell("rppd", w=um(w), l=um(l)), x - w / 2, bottom)
    return bottom - 0.28, bottom + l + 0.28


def coupling(side):
    # The bottom plate is the input pin, with a Metal5 tab beyond the outer edge. The top plate
    # reaches the base spine and the bias resistor through TopMetal1 tabs.
    cell = pcell("cmim", w=um(CAP_W), l=um(CAP_L))
    inset = cell.dbbox_per_layer(drawing.layer["TopMetal1"]).left
    inner = side * (CAP_EDGE + 0.6)
    left = inner if side > 0 else inner - CAP_W
    place(cell, left, CAP_BOTTOM + 0.6)

    x = side * SPINES["base"]
    plate = inner + side * (inset + 0.5)
    box("TopMetal1", x - side * 0.8, CAP_Y - 1.0, plate, CAP_Y + 1.0)
    island(x, CAP_Y)

    x = side * BIAS_X
    lower, upper = resistor(device("bias", side), x, BIAS_TOP - BIAS_L)
    stack("Metal1", "Metal4", x, upper)
    island(x, upper)
    box("TopMetal1", x - 1.0, upper - 0.8, x + 1.0, CAP_BOTTOM + 0.6 + inset + 0.5)
    stack("Metal1", "Metal3", x, lower)

    outer = side * (CAP_EDGE + CAP_W + 1.2)
    box("Metal5", outer - side * 0.3, CAP_Y - 1.0, outer + side * 0.8, CAP_Y + 1.0)
    return outer, lower


def loads():
    for side in (-1, 1):
        x = side * SPINES["collector"]
        lower, _ = resistor(device("load", side), x, LOAD_BOTTOM)
        stack("Metal1", "Metal4", x, lower)
    wire("Metal1", -(SPINES["collector"] + LOAD_W / 2 - 0.02), COMMON_Y,
         SPINES["collector"] + LOAD_W / 2 - 0.02, COMMON_Y)
    _, supply = resistor("RCM", 0.0, COMMON_Y + 0.28)
    return supply


# TAIL

def tail():
    # one device across the axis, its drains to the degeneration and its sources down to VSS
    cell = pcell("nmosHV", w=um(TAIL_W), l=um(TAIL_L), ng=str(TAIL_FINGERS))
    span = 2 * cell.dbbox().center().x
    left = -span / 2
    place(cell, left, TAIL_BOTTOM)
    pitch = TAIL_L + 0.38
    strips = [left + 0.15 + index * pitch for index in range(TAIL_FINGERS + 1)]
    first, right = strips[0] - 0.08, strips[-1] + 0.08

    # gate strap beyond the fingers, under the gate line
    gate = TAIL_TOP + 0.38
    poly = left + 0.34, left + 0.34 + (TAIL_FINGERS - 1) * pitch + TAIL_L
    box("GatPoly", poly[0], TAIL_TOP + 0.18, poly[1], TAIL_TOP + 0.58)
    for index in range(TAIL_FINGERS):
        square("Cont", poly[0] + TAIL_L / 2 + index * pitch, gate, 0.16)
    box("Metal1", poly[0], gate - 0.13, poly[1], gate + 0.13)
    box("ThickGateOx", left - 0.27, TAIL_BOTTOM - 0.52, right + 0.34, gate + 0.7)

    drain = TAIL_BOTTOM + FINGER / 2
    drawing.mos_strips(strips, TAIL_BOTTOM, drain)
    box("Metal2", strips[1] - 0.2, drain - 0.2, strips[-2] + 0.2, drain + 0.2)
    box("Metal1", first, TAIL_BOTTOM - 0.3, right, TAIL_BOTTOM - 0.655)
    return right, gate, drain


def degeneration(side, drain):
    x = side * SPINES["emitter"]
    lower, upper = resistor(device("degeneration", side), x, DEGENERATION_TOP - DEGENERATION_L)
    stack("Metal1", "Metal4", x, upper)
    square("Via1", x, lower, CUT)
    wire("Metal2", x, lower, x, drain)
    return upper


# DRAW

for side, column in COLUMNS.items():
    for row, letter in enumerate(column):
        npn_cell(side * ACTIVE_X, ROWS[row])
        npn_cell(side * DUMMY_X, ROWS[row])
        npn_dummy(side * DUMMY_X, ROWS[row])
        transistor(letter, side, row)

for tracks in ROW_PAIRS:
    for role, pair in tracks.items():
        pair.draw(SPINES[role] + 0.35)

sources_end, gate, drain = tail()
supply = loads()
pins = {}
for side in (-1, 1):
    upper = degeneration(side, drain)
    spine("emitter", side, upper, upper)
    spine("collector", side, LOAD_BOTTOM - 0.28, LOAD_BOTTOM - 0.28)
    spine("base", side, CAP_Y, CAP_Y)
    pins[side], bias_y = coupling(side)

# VSS straps from the array's outer columns to the top of the ring, and the tail's sources down
for side in (-1, 1):
    box("Metal1", side * ARRAY_X, ROWS[0] - 3.1, side * (ARRAY_X - 0.62), RING_TOP)
    box("Metal1", side * sources_end, TAIL_BOTTOM - 0.3, side * (sources_end + 0.44), RING_BOTTOM)

# VB_RF along the bottom between the two bias resistors
wire("Metal3", -BIAS_X, bias_y, BIAS_X, bias_y)
drawing.guard_ring(RING_X, RING_BOTTOM, RING_TOP)

# PORTS

for side in (-1, 1):
    x0, x1 = sorted((pins[side], pins[side] + side * 0.8))
    label(net("input", side), "Metal5", x0, CAP_Y - 0.5, x1, CAP_Y + 0.5)
    end = side * (SPINES["collector"] + 0.35)
    y = ROW_PAIRS[-1]["collector"].y(net("collector", side), end)
    x0, x1 = sorted((end, end - side * 0.6))
    label(net("collector", side), "Metal3", x0, y - 0.15, x1, y + 0.15)
via("Metal1", 0.0, supply)
label("VDDA", "Metal2", -0.3, supply - 0.15, 0.3, supply + 0.15)
via("Metal1", 0.0, gate)
label("VGT", "Metal2", -0.3, gate - 0.15, 0.3, gate + 0.15)
label("VB_RF", "Metal3", -0.5, bias_y - 0.15, 0.5, bias_y + 0.15)
label("VSS", "Metal2", RING_X - 0.22, CAP_Y - 0.5, RING_X + 0.22, CAP_Y + 0.5)

drawing.write()
