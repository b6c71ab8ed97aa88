import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, Drawing, microns, read_circuit, um  # noqa: E402

DEVICES = read_circuit("vector_cell")

# TRANSISTORS
# Collector, base and tail of each transistor, every one drawn as eight Nx = 1 cells

TRANSISTORS = {
    "A1": ("OUTN", "BP", "TAILA"),
    "A2": ("OUTP", "BN", "TAILA"),
    "B1": ("OUTP", "BP", "TAILB"),
    "B2": ("OUTN", "BN", "TAILB"),
}
MIRROR = {"OUTP": "OUTN", "OUTN": "OUTP", "BP": "BN", "BN": "BP", "TAILA": "TAILA", "TAILB": "TAILB", "VSS": "VSS"}

npns = [device for device in DEVICES.values() if device["model"].lower() == "npn13g2"]
assert len(npns) == 32, "the cell should hold 32 npn13G2"
for kind, pins in TRANSISTORS.items():
    found = [device for name, device in DEVICES.items() if name.startswith("Q" + kind)]
    assert len(found) == 8, kind + " should be eight devices"
    assert all(device["nodes"] == list(pins) + ["VSS"] for device in found), kind
    assert all(device["size"].get("nx") == 1 for device in found), kind + " devices should be Nx = 1"

assert DEVICES["CP"]["nodes"] == ["BP", "INP"] and DEVICES["CN"]["nodes"] == ["BN", "INN"]
assert DEVICES["RBP"]["nodes"][:2] == ["VB", "BP"] and DEVICES["RBN"]["nodes"][:2] == ["VB", "BN"]


def size(name):
    found = DEVICES[name]["size"]
    return microns(found["w"]), microns(found["l"])


CAP_W, CAP_L = size("CP")
RES_W, RES_L = size("RBP")
assert size("CN") == (CAP_W, CAP_L) and size("RBN") == (RES_W, RES_L)


def mirrored(kind):
    return kind[0] + {"1": "2", "2": "1"}[kind[1]]


# ARRANGEMENT
# Left half of the array from the centre outwards, rows from the bottom. The right half holds the
# mirror image with P and N exchanged (A1 and A2, B1 and B2), so every row and every column of the
# array reads ABBA. Each half row holds one collector net, which keeps OUTP and OUTN from running
# side by side along the rows.
HALF = [
    ["A1", "B2", "B2", "A1"],
    ["B1", "A2", "A2", "B1"],
    ["B1", "A2", "A2", "B1"],
    ["A1", "B2", "B2", "A1"],
]
COLUMNS_PER_HALF = len(HALF[0])

# Left half nets of each row, upper track first. The right half carries the mirrored nets at the same
# heights, so the base tracks swap places at the axis.
COLLECTORS = [TRANSISTORS[kinds[0]][0] for kinds in HALF]
BASES = [("BP", "BN"), ("BP", "BN"), ("BN", "BP"), ("BN", "BP")]
EMITTERS = [("TAILB", "TAILA"), ("TAILA", "TAILB"), ("TAILA", "TAILB"), ("TAILB", "TAILA")]
assert all(TRANSISTORS[kind][0] == COLLECTORS[row] for row, kinds in enumerate(HALF) for kind in kinds)

# every transistor centred on the array
for kind in TRANSISTORS:
    places = [((column + 0.5) * side, row) for row, kinds in enumerate(HALF) for column in range(COLUMNS_PER_HALF)
              for side in (-1, 1) if (kinds[column] if side < 0 else mirrored(kinds[column])) == kind]
    assert len(places) == 8, kind
    assert abs(sum(x for x, _ in places)) < 1e-9 and sum(row for _, row in places) == 8 * (len(HALF) - 1) / 2, kind

# Exchanging pairs A and B together with OUTP and OUTN turns row 0 into row 1 and row 2 into row 3,
# devices and tracks alike. Each base then sees its two collector nets through the same wiring,
# which is what lets the crossed pair cancel the normal pair's base-collector coupling.
CROSS = {"A1": "B1", "B1": "A1", "A2": "B2", "B2": "A2"}
SWAP = {"OUTP": "OUTN", "OUTN": "OUTP", "TAILA": "TAILB", "TAILB": "TAILA"}
for row in (0, 2):
    assert [CROSS[kind] for kind in HALF[row]] == HALF[row + 1]
    assert SWAP[COLLECTORS[row]] == COLLECTORS[row + 1]
    assert BASES[row] == BASES[row + 1]
    assert tuple(SWAP[net] for net in EMITTERS[row]) == EMITTERS[row + 1]

# Metal4 spines beyond the dummies, from the array outwards, as (left net, right net). The tail
# spines are exchanged on the right so that TAILA and TAILB leave as mirror images. The inner
# collector spine joins rows 0 and 3, the outer one rows 1 and 2, and two links over the top
# join each collector net's left and right halves. Every base track crosses both collector
# spines, and a grounded spine lies between the two groups.
SPINES = [("TAILA", "TAILB"), ("TAILB", "TAILA"), (COLLECTORS[0], COLLECTORS[1]),
          (COLLECTORS[1], COLLECTORS[0]), ("VSS", "VSS"), ("BP", "BN"), ("BN", "BP")]

# GEOMETRY, UM

NPN_PITCH = 6.7
ROW_PITCH = 7.11                                # rows abut, so their substrate rings merge
ROWS = [index * ROW_PITCH for index in range(len(HALF))]
HALF_WIDTH = (COLUMNS_PER_HALF + 1) * NPN_PITCH   # one dummy at each row end

COLLECTOR_TRACK = 2.15                          # from each row's origin
BASE_TRACKS = [-1.6, -2.7]                      # upper first
EMITTER_WIRES = [0.4, -0.4]
EMITTER_WIDTH = 0.35
SHIELD_OFFSET = -3.555                          # between one row's bases and the next row's collectors

SPINE_X = HALF_WIDTH + 1.2
SPINE_PITCH = 1.2
SPINE_WIDTH = 0.5

SHIELDS = [row + SHIELD_OFFSET for row in ROWS] + [ROWS[-1] - SHIELD_OFFSET]
EXIT_TOP = SHIELDS[-1] + 2.0
LINKS = [EXIT_TOP + 1.0, EXIT_TOP + 3.5]        # collector links, row 0's left net lower

CAP_TOP = SHIELDS[0] - 2.95                     # bottom plate edge nearer the array
TAB_Y = CAP_TOP + 1.2
CAP_OUTER = SPINE_X + 5 * SPINE_PITCH + 2.3     # bottom plate edge away from the axis
RES_X = 1.6

RING_X = CAP_OUTER + 1.5
RING_BOTTOM = CAP_TOP - CAP_L - 1.2 - 1.5
RING_TOP = LINKS[-1] + 1.5
assert CAP_OUTER - CAP_L - 1.2 > RES_X + 2.0, "caps reach the bias resistors"


def spine(net, side):
    index = [pair[0 if side < 0 else 1] for pair in SPINES].index(net)
    return side * (SPINE_X + index * SPINE_PITCH)


def track(heights, nets, net, side):
    # the right half carries the mirrored net where the left carries a net
    return heights[nets.index(net if side < 0 else MIRROR[net])]


# DRAWING

drawing = Drawing("vector_cell")
box, square, wire, place = drawing.box, drawing.square, drawing.wire, drawing.place
via, stack, label, pcell = drawing.via, drawing.stack, drawing.label, drawing.pcell
npn_cell, npn_dummy = drawing.npn, drawing.npn_dummy


# TRANSISTORS

def transistor(x, y, kind, row, side):
    _, base, tail = TRANSISTORS[kind]

    square("Via1", x - 0.5, y + 1.13, CUT)
    box("Metal2", x - 0.65, y + 1.025, x - 0.35, y + COLLECTOR_TRACK + 0.15)
    square("Via2", x - 0.5, y + COLLECTOR_TRACK, CUT)

    # each base stub crosses both base tracks, whichever it lands on
    square("Via1", x + 0.5, y - 1.14, CUT)
    box("Metal2", x + 0.35, y + BASE_TRACKS[-1] - 0.15, x + 0.65, y - 1.035)
    square("Via2", x + 0.5, y + track(BASE_TRACKS, BASES[row], base, side), CUT)

    for offset in (-0.45, 0.0, 0.45):
        square("Via2", x + offset, y + EMITTER_WIRES[EMITTERS[row].index(tail)], CUT)


# TRACKS

def track_pair(y, heights, nets):
    # The net that climbs at the axis jogs on Metal3, the one that falls bridges it on Metal4.
    high, low = y + heights[0], y + heights[1]
    for slot, net in enumerate(nets):
        for side in (-1, 1):
            height = y + track(heights, nets, net, side)
            inner = side * 0.6 if slot == 0 else 0.0
            end = spine(net, side)
            wire("Metal3", end, height, inner, height)
            via("Metal3", end, height)
    wire("Metal3", 0.0, low, 0.0, high)
    via("Metal3", -0.6, high)
    wire("Metal4", -0.6, high, -0.6, low)
    wire("Metal4", -0.6, low, 0.6, low)
    via("Metal3", 0.6, low)


def row_tracks(index):
    y = ROWS[index]
    for side in (-1, 1):
        net = COLLECTORS[index] if side < 0 else MIRROR[COLLECTORS[index]]
        wire("Metal3", side * (NPN_PITCH / 2 - 0.5), y + COLLECTOR_TRACK, spine(net, side), y + COLLECTOR_TRACK)
        via("Metal3", spine(net, side), y + COLLECTOR_TRACK)
    track_pair(y, BASE_TRACKS, BASES[index])
    for offset, net in zip(EMITTER_WIRES, EMITTERS[index]):
        left, right = spine(net, -1), spine(net, 1)
        wire("Metal3", left, y + offset, right, y + offset, EMITTER_WIDTH)
        via("Metal3", left, y + offset)
        via("Metal3", right, y + offset)


def spines():
    landings = {}
    for index, y in enumerate(ROWS):
        for side in (-1, 1):
            net = COLLECTORS[index] if side < 0 else MIRROR[COLLECTORS[index]]
            landings.setdefault((net, side), []).append(y + COLLECTOR_TRACK)
            for heights, nets in ((BASE_TRACKS, BASES[index]), (EMITTER_WIRES, EMITTERS[index])):
                for height, net in zip(heights, nets):
                    landings.setdefault((net, side), []).append(y + height)
    for side in (-1, 1):
        landings[("VSS", side)] = SHIELDS
    for pair in SPINES:
        for side, net in ((-1, pair[0]), (1, pair[1])):
            bottom, top = min(landings[(net, side)]), max(landings[(net, side)])
            if net in ("TAILA", "TAILB"):
                top = EXIT_TOP
            if net in ("OUTP", "OUTN"):
                top = LINKS[COLLECTORS.index(net)]
            if (net, side) in (("BP", -1), ("BN", 1)):
                bottom = TAB_Y
            wire("Metal4", spine(net, side), bottom, spine(net, side), top, SPINE_WIDTH)

    # collector links, each from the inner spine of one side to the outer spine of the other
    for index, net in enumerate(COLLECTORS[:2]):
        start, end = spine(net, -1), spine(net, 1)
        for x in (start, end):
            via("Metal4", x, LINKS[index])
        wire("Metal5", start, LINKS[index], end, LINKS[index], SPINE_WIDTH)


# COUPLING AND BIAS

def coupling(side):
    base = "BP" if side < 0 else "BN"
    inner = CAP_OUTER - CAP_L - 1.2
    left = -CAP_OUTER + 0.6 if side < 0 else inner + 0.6
    place(pcell("cmim", w=um(CAP_W), l=um(CAP_L)), left, CAP_TOP - 0.6 - CAP_L)
    drawing.top_plate_tap(spine(base, side), CAP_TOP, 1)

    # base resistor beside the axis, its base end level with the top plate tab
    origin = TAB_Y - RES_L - 0.28
    place(pcell("rppd", w=um(RES_W), l=um(RES_L)), side * RES_X - RES_W / 2, origin)
    stack("Metal1", "Metal4", side * RES_X, TAB_Y)
    wire("Metal4", spine(base, side), TAB_Y, side * RES_X, TAB_Y, 0.4)
    return origin - 0.28


# DRAW

for row, y in enumerate(ROWS):
    for side in (-1, 1):
        dummy = side * (HALF_WIDTH - NPN_PITCH / 2)
        npn_cell(dummy, y)
        npn_dummy(dummy, y)
        for column, kind in enumerate(HALF[row]):
            x = side * (column + 0.5) * NPN_PITCH
            npn_cell(x, y)
            transistor(x, y, kind if side < 0 else mirrored(kind), row, side)

        # substrate ring bars out to the guard ring
        for bar in (y - 2.88, y + 3.33):
            box("Metal1", side * (HALF_WIDTH - 0.2), bar - 0.22, side * RING_X, bar + 0.22)
    row_tracks(row)

for y in SHIELDS:
    wire("Metal3", -RING_X, y, RING_X, y)
    for side in (-1, 1):
        square("Via2", side * RING_X, y, CUT)
        via("Metal3", spine("VSS", side), y)
spines()

ends = [coupling(side) for side in (-1, 1)]
wire("Metal1", -RES_X, ends[0], RES_X, ends[1])
drawing.guard_ring(RING_X, RING_BOTTOM, RING_TOP)

# PORTS

for net, side in (("OUTP", -1), ("OUTN", 1), ("TAILA", -1), ("TAILB", 1)):
    x = spine(net, side)
    label(net, "Metal4", x - SPINE_WIDTH / 2, EXIT_TOP - 1.0, x + SPINE_WIDTH / 2, EXIT_TOP)
for net, side in (("INP", -1), ("INN", 1)):
    x0, x1 = sorted((side * CAP_OUTER, side * (CAP_OUTER - 1.0)))
    label(net, "Metal5", x0, CAP_TOP - CAP_L / 2 - 0.5, x1, CAP_TOP - CAP_L / 2 + 0.5)
via("Metal1", 0.0, ends[0])
label("VB", "Metal2", -0.3, ends[0] - 0.15, 0.3, ends[0] + 0.15)
label("VSS", "Metal2", RING_X - 0.22, SHIELDS[0] - 2.0, RING_X + 0.22, SHIELDS[0] - 1.0)

drawing.write()
