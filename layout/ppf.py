import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, PAD, WIRE, Drawing, microns, read_circuit, um  # noqa: E402

DEVICES = read_circuit("ppf")


def unit_size(capacitor):
    units = [device for name, device in DEVICES.items() if re.fullmatch(capacitor + r"\d", name)]
    assert len(units) == 4, capacitor + " should have four units"
    sizes = {(device["size"]["w"], device["size"]["l"]) for device in units}
    assert len(sizes) == 1, capacitor + " has units of different sizes"
    w, l = sizes.pop()
    return microns(w), microns(l)


def resistor_size(name):
    size = DEVICES[name]["size"]
    return microns(size["w"]), microns(size["l"])


def tail_size(name):
    size = DEVICES[name]["size"]
    assert int(size["ng"]) % 2 == 0, name + " is drawn as two halves, so it needs an even ng"
    return microns(size["w"]) / 2, microns(size["l"]), int(size["ng"]) // 2


for prefix in ("Q1IP", "Q1IN", "Q1QP", "Q1QN", "Q2IP", "Q2IN", "Q2QP", "Q2QN"):
    found = [device for name, device in DEVICES.items() if name.startswith(prefix)]
    assert len(found) == 4 and all(device["size"].get("nx") == 1 for device in found), prefix

# PHASES
# Phase k runs I1P, Q1P, I1N, Q1N in stage 1. Phases 0 and 2 are the I pair, 1 and 3 the Q pair,
# and the two halves of the filter are mirror images with phase k on the left facing k + 2.

STAGE1 = ["I1P", "Q1P", "I1N", "Q1N"]
STAGE2 = ["IN", "QP", "IP", "QN"]
INPUT_BASE = ["INN", "INN", "INP", "INP"]
INPUT_TOP = ["INP", "INN", "INN", "INP"]
FIRST_CAPACITOR = ["C1A", "C1C", "C1B", "C1D"]
SECOND_CAPACITOR = ["C2B", "C2D", "C2A", "C2C"]
FIRST_LOAD = ["R1A", "R1C", "R1B", "R1D"]
SECOND_LOAD = ["R2B", "R2D", "R2A", "R2C"]
FIRST_TAIL = {"I": "M1I", "Q": "M1Q"}
SECOND_TAIL = {"I": "M2I", "Q": "M2Q"}


def nodes(name):
    return DEVICES[name]["nodes"]


def pair(phase):
    return "I" if phase % 2 == 0 else "Q"


# the wiring drawn below, checked against the schematic
npns = [device["nodes"] for device in DEVICES.values() if device["model"].lower() == "npn13g2"]
for k in range(4):
    assert nodes(FIRST_CAPACITOR[k] + "1")[:2] == [INPUT_TOP[k], STAGE1[k]], FIRST_CAPACITOR[k]
    assert nodes(SECOND_CAPACITOR[k] + "1")[:2] == [STAGE1[(k + 3) % 4], STAGE2[k]], SECOND_CAPACITOR[k]
    assert nodes(FIRST_LOAD[k])[:2] == ["CM1", STAGE1[k]], FIRST_LOAD[k]
    assert nodes(SECOND_LOAD[k])[:2] == ["CM2", STAGE2[k]], SECOND_LOAD[k]
    first = [pins for pins in npns if pins[0] == STAGE1[k]]
    second = [pins for pins in npns if pins[0] == STAGE2[k]]
    assert len(first) == 4 and all(pins[1] == INPUT_BASE[k] for pins in first), STAGE1[k]
    assert len(second) == 4 and all(pins[1] == STAGE1[k] for pins in second), STAGE2[k]
    assert nodes(FIRST_TAIL[pair(k)])[0] == first[0][2], FIRST_TAIL[pair(k)]
    assert nodes(SECOND_TAIL[pair(k)])[0] == second[0][2], SECOND_TAIL[pair(k)]
assert nodes("R1CM")[:2] == ["VDDA", "CM1"] and nodes("R2CM")[:2] == ["VDDA", "CM2"]

# ARRANGEMENT
# Transistor columns of the left half from the centre outwards. Each group of four holds every
# phase once, and the right half holds phase k + 2 where the left holds k, so every transistor
# has its centroid at the centre.
HALF = [1, 0, 3, 2, 3, 2, 1, 0]

# Capacitor units from the centre outwards, the same on both sides. Every capacitor is centred,
# each unit has exactly one neighbour of another phase, and every two adjacent phases meet twice
# while the two halves of a differential pair never touch. Their plates' side coupling then
# loads all four phases alike.
CAPACITORS = [0, 3, 3, 2, 2, 1, 1, 0]

# Four tracks carry the four phases of a stage, bottom to top, in four equal lengths. They swap
# places at the boundaries, so that every two phases run side by side for the same length. I and Q
# then differ only in that I takes the lowest track twice and Q the highest. To keep that from
# loading them unequally, every stub crosses its whole group of tracks, and a grounded line lies
# above the outputs at the gap that the emitter wire leaves below them.
ORDERS = [(0, 1, 2, 3), (0, 2, 1, 3)]
ORDERS += [tuple((phase + 2) % 4 for phase in order) for order in reversed(ORDERS)]

# GEOMETRY, UM

NPN_PITCH = 6.7
ROW1, ROW2 = -3.555, 3.555                      # rows abut, so their substrate rings merge
ROW_END = (len(HALF) + 1) * NPN_PITCH
EMITTER = {"I": -0.4, "Q": 0.4}                 # emitter wires, from the row's axis

AXIS_TRACKS = [-1.8, -0.6, 0.6, 1.8]
INPUT_TRACKS = [-6.1, -5.3]
OUTPUT_TRACKS = [5.3, 6.3, 7.3, 8.3]
EMITTER_WIRE = 0.35

TAIL_SIZE = tail_size("M1I")
TAIL_X = ROW_END + 1.2
TAIL_STEP = 10.2
TAIL_ORDER = ["I", "Q"]                         # from the rows outwards

LOAD_W, LOAD_L = resistor_size("R1A")
LOADS = [(12.0, 0), (24.0, 1)]                  # left half: distance from the centre, phase
LOAD_Y = 10.8                                   # nearer end of a load body from the axis
COMMON_Y = LOAD_Y + LOAD_L + 0.28

UNIT_W, UNIT_L = unit_size("C1A")
# The cmim's Metal5 bottom plate encloses the MIM by 0.6 um on every side, so a unit's plate is
# 11.45 um square, and two side by side must be at least 0.6 um apart (M5.f: a line wider than
# 10 um over a run of more than 10 um). A pitch of 12.1 um leaves 0.65 um and keeps the track
# swaps, a quarter of the tracks' length from the centre, on the 5 nm grid.
PLATE_ENCLOSURE, WIDE_PLATE_SPACE = 0.6, 0.6
CAP_PITCH = 12.1
assert CAP_PITCH - UNIT_W - 2 * PLATE_ENCLOSURE >= WIDE_PLATE_SPACE
TAB = 1.2
CAP_EDGE = 25.2                                 # bottom plates' edge nearer the axis

assert all(tail_size(name) == TAIL_SIZE for name in list(FIRST_TAIL.values()) + list(SECOND_TAIL.values()))
assert all(resistor_size(name) == (LOAD_W, LOAD_L) for name in FIRST_LOAD + SECOND_LOAD)
assert all(unit_size(name) == (UNIT_W, UNIT_L) for name in FIRST_CAPACITOR + SECOND_CAPACITOR)

CAP_END = (len(CAPACITORS) - 0.5) * CAP_PITCH + TAB
TRACK_END = CAP_END + 0.6
BOUNDARIES = [-TRACK_END / 2, 0.0, TRACK_END / 2]
SHIELD = OUTPUT_TRACKS[-1] + (OUTPUT_TRACKS[0] - ROW2 - EMITTER["Q"])   # above the outputs as the emitter wire is below
VGT_X = TRACK_END + 1.8
RING_X = (len(CAPACITORS) - 0.5) * CAP_PITCH + UNIT_W / 2 + 0.6 + 1.3
RING_Y = CAP_EDGE + UNIT_L + 1.2 + 1.15
assert VGT_X < RING_X - 1.0 and TAIL_X + 2 * TAIL_STEP < VGT_X


def segment(x):
    return sum(x > boundary for boundary in BOUNDARIES)


def clear_of_swaps(x, margin):
    assert min(abs(x - boundary) for boundary in BOUNDARIES) > margin, "track landing at %.2f on a swap" % x


# DRAWING

drawing = Drawing("ppf")
box, square, wire, place = drawing.box, drawing.square, drawing.wire, drawing.place
via, stack, label, pcell = drawing.via, drawing.stack, drawing.label, drawing.pcell
top_plate_tap = drawing.top_plate_tap
npn_cell, npn_dummy = drawing.npn, drawing.npn_dummy


# TRACKS

class Tracks:
    def __init__(self, heights, nets):
        self.heights = heights
        self.nets = nets                        # one bottom-to-top list for each segment

    def y(self, net, x):
        return self.heights[self.nets[segment(x)].index(net)]

    def draw(self, start, end):
        for index, nets in enumerate(self.nets):
            for slot, net in enumerate(nets):
                left = self.end(index - 1, index, slot, net, -1) if index > 0 else start
                right = self.end(index, index + 1, slot, net, 1) if index < len(self.nets) - 1 else end
                wire("Metal3", left, self.heights[slot], right, self.heights[slot])
        for index, boundary in enumerate(BOUNDARIES):
            before, after = self.nets[index], self.nets[index + 1]
            for slot in range(len(before) - 1):
                if before[slot] == after[slot + 1] and before[slot + 1] == after[slot]:
                    self.swap(boundary, self.heights[slot], self.heights[slot + 1])
                else:
                    assert before[slot] in after[max(slot - 1, 0):slot + 2], "tracks move by one slot at most"

    def end(self, before, after, slot, net, side):
        # a net climbing at a swap jogs on Metal3 at the boundary, one falling bridges it on Metal4
        boundary = BOUNDARIES[before]
        other = self.nets[before if side < 0 else after]
        if other[slot] == net:
            return boundary
        higher = slot + 1 < len(other) and other[slot + 1] == net
        if side > 0:
            return boundary if higher else boundary - 0.6
        return boundary + 0.6 if higher else boundary

    def swap(self, x, low, high):
        wire("Metal3", x, low, x, high)
        via("Metal3", x - 0.6, high)
        wire("Metal4", x - 0.6, high, x - 0.6, low)
        wire("Metal4", x - 0.6, low, x + 0.6, low)
        via("Metal3", x + 0.6, low)


AXIS = Tracks(AXIS_TRACKS, [[STAGE1[phase] for phase in order] for order in ORDERS])
OUTPUT = Tracks(OUTPUT_TRACKS, [[STAGE2[phase] for phase in order] for order in ORDERS])
INPUT = Tracks(INPUT_TRACKS, [["INN", "INP"], ["INN", "INP"], ["INP", "INN"], ["INP", "INN"]])


def riser(x, start, tracks, net):
    # Metal4 from a device terminal to its net's track, landing on Metal3
    y = tracks.y(net, x)
    clear_of_swaps(x, 1.2)
    wire("Metal4", x, start, x, y)
    square("Via3", x, y, CUT)
    square("Metal4", x, y, PAD)


# TRANSISTORS

def collector(x, y, tracks, net):
    square("Via1", x, y + 1.13, CUT)
    box("Metal2", x - 0.15, y + 1.025, x + 0.15, tracks.heights[-1] + 0.15)
    clear_of_swaps(x, 1.0)
    square("Via2", x, tracks.y(net, x), CUT)


def base(x, y, tracks, net):
    square("Via1", x, y - 1.14, CUT)
    box("Metal2", x - 0.15, tracks.heights[0] - 0.15, x + 0.15, y - 1.035)
    clear_of_swaps(x, 1.0)
    square("Via2", x, tracks.y(net, x), CUT)


def emitter(x, y, phase):
    for offset in (-0.45, 0.0, 0.45):
        square("Via2", x + offset, y + EMITTER[pair(phase)], CUT)


def column(x, phase):
    for row in (ROW1, ROW2):
        npn_cell(x, row)
    if phase is None:
        npn_dummy(x, ROW1, -2.88)
        npn_dummy(x, ROW2, 3.33)
        return
    collector(x - 0.5, ROW1, AXIS, STAGE1[phase])
    base(x + 0.5, ROW1, INPUT, INPUT_BASE[phase])
    emitter(x, ROW1, phase)
    collector(x - 0.5, ROW2, OUTPUT, STAGE2[phase])
    base(x + 0.5, ROW2, AXIS, STAGE1[phase])
    emitter(x, ROW2, phase)


def tail(name, kind, left, row):
    # sources down to the row's VSS bar, drains to the pair's emitter wire
    width, length, fingers = tail_size(name)
    drain = row + EMITTER[kind]
    strips = drawing.strapped_nmos(width, length, fingers, left, row - width / fingers / 2, drain)
    for x in strips[1::2]:
        square("Via2", x, drain, CUT)
    box("Metal2", strips[1] - 0.2, drain - 0.2, strips[-2] + 0.2, drain + 0.2)
    return max(abs(strips[1]), abs(strips[-2]))


def tails(side):
    # the left end mirrors the right in position only, its devices stay unturned
    width, length, fingers = TAIL_SIZE
    finger = width / fingers
    span = 2 * pcell("nmosHV", w=um(width), l=um(length), ng=str(fingers)).dbbox().center().x
    ends, gates = {}, []
    for row, names in ((ROW1, FIRST_TAIL), (ROW2, SECOND_TAIL)):
        for index, kind in enumerate(TAIL_ORDER):
            left = TAIL_X + index * TAIL_STEP
            ends[(row, kind)] = tail(names[kind], kind, left if side > 0 else -left - span, row)

        # gate line out to VGT, source bar across the tails to the row's mesh and the ring
        bottom = row - finger / 2
        gate = bottom + finger + 0.38
        gates.append(gate)
        box("Metal1", side * (TAIL_X + 0.34), gate - 0.13, side * (VGT_X + 0.2), gate + 0.13)
        square("Via1", side * VGT_X, gate, CUT)
        square("Metal2", side * VGT_X, gate, PAD)
        box("Metal1", side * (ROW_END - 1.0), bottom - 0.3, side * RING_X, bottom - 0.655)
    box("ThickGateOx", side * (TAIL_X - 0.27), ROW1 - finger / 2 - 0.52,
        side * (TAIL_X + TAIL_STEP + span + 0.57), gates[1] + 0.7)

    # VGT up to the TopMetal1 line along the axis
    wire("Metal2", side * VGT_X, gates[0], side * VGT_X, gates[1])
    stack("Metal2", "Metal5", side * VGT_X, 0.0)
    square("Metal5", side * VGT_X, 0.0, 1.0)
    square("TopVia1", side * VGT_X, 0.0, 0.42)
    return ends


# LOADS

def load(name, x, phase, stage):
    w, l = resistor_size(name)
    if stage == 1:
        place(pcell("rppd", w=um(w), l=um(l)), x - w / 2, -LOAD_Y - l)
        stack("Metal1", "Metal4", x, -LOAD_Y + 0.28)
        riser(x, -LOAD_Y + 0.28, AXIS, STAGE1[phase])
    else:
        place(pcell("rppd", w=um(w), l=um(l)), x - w / 2, LOAD_Y)
        stack("Metal1", "Metal4", x, LOAD_Y - 0.28)
        riser(x, LOAD_Y - 0.28, OUTPUT, STAGE2[phase])


def common_mode(name, sign):
    # The common drop sits on the centre line with its CM end on the loads' far ends. Its VDDA end
    # goes up to Metal5, which crosses the filter to the other drop.
    w, l = resistor_size(name)
    bottom = -COMMON_Y - 0.28 - l if sign < 0 else COMMON_Y + 0.28
    place(pcell("rppd", w=um(w), l=um(l)), -w / 2, bottom)
    wire("Metal1", -(LOADS[-1][0] + LOAD_W / 2 - 0.02), sign * COMMON_Y,
         LOADS[-1][0] + LOAD_W / 2 - 0.02, sign * COMMON_Y)
    supply = bottom - 0.28 if sign < 0 else bottom + l + 0.28
    stack("Metal1", "Metal5", 0.0, supply)
    return supply


# CAPACITORS

def bottom_plate_tap(x, edge, outward):
    centre = edge + outward * 1.2
    box("Metal5", x - 0.5, edge - outward * 0.3, x + 0.5, edge + outward * 1.6)
    square("Via4", x, centre, CUT)
    square("Metal4", x, centre, 0.5)
    return centre


def capacitor_unit(x, side, stage, phase):
    # The two rows tap the plate that goes to the axis tracks on opposite sides of the unit, so
    # that risers reaching the axis from above and from below never share a column.
    cell = pcell("cmim", w=um(UNIT_W), l=um(UNIT_L))
    if stage == 1:
        edge = -CAP_EDGE
        place(cell, x - UNIT_W / 2, edge - 0.6 - UNIT_L)
        start = bottom_plate_tap(x - side * TAB, edge, 1)
        riser(x - side * TAB, start, AXIS, STAGE1[phase])
        start = top_plate_tap(x + side * TAB, edge, 1)
        riser(x + side * TAB, start, INPUT, INPUT_TOP[phase])
    else:
        edge = CAP_EDGE
        place(cell, x - UNIT_W / 2, edge + 0.6)
        start = top_plate_tap(x + side * TAB, edge, -1)
        riser(x + side * TAB, start, AXIS, STAGE1[(phase + 3) % 4])
        start = bottom_plate_tap(x - side * TAB, edge, -1)
        riser(x - side * TAB, start, OUTPUT, STAGE2[phase])


# DRAW

for side in (-1, 1):
    column(side * (ROW_END - NPN_PITCH / 2), None)
    for position, phase in enumerate(HALF):
        column(side * (position + 0.5) * NPN_PITCH, phase if side < 0 else (phase + 2) % 4)

for position, phase in enumerate(CAPACITORS, 1):
    offset = (position - 0.5) * CAP_PITCH
    for side in (-1, 1):
        for stage in (1, 2):
            capacitor_unit(side * offset, side, stage, phase)

for x, phase in LOADS:
    for side in (-1, 1):
        k = phase if side < 0 else (phase + 2) % 4
        load(FIRST_LOAD[k], side * x, k, 1)
        load(SECOND_LOAD[k], side * x, k, 2)
supply = [common_mode("R1CM", -1), common_mode("R2CM", 1)]
wire("Metal5", 0.0, supply[0], 0.0, supply[1], 0.4)

ends = [tails(side) for side in (-1, 1)]
for (row, kind), end in ends[1].items():
    assert abs(ends[0][(row, kind)] - end) < 0.001, "tails not mirrored"
    wire("Metal3", -end - 0.2, row + EMITTER[kind], end + 0.2, row + EMITTER[kind], EMITTER_WIRE)
box("TopMetal1", -VGT_X - 1.0, -1.0, VGT_X + 1.0, 1.0)

for tracks in (AXIS, OUTPUT, INPUT):
    tracks.draw(-TRACK_END, TRACK_END)
wire("Metal3", -RING_X, SHIELD, RING_X, SHIELD, EMITTER_WIRE)
for side in (-1, 1):
    square("Via2", side * RING_X, SHIELD, CUT)
drawing.guard_ring(RING_X, -RING_Y, RING_Y)

# PORTS

for net, side in (("INP", -1), ("INN", 1), ("IN", -1), ("QP", -1), ("IP", 1), ("QN", 1)):
    tracks = INPUT if net in ("INP", "INN") else OUTPUT
    y = tracks.y(net, side * TRACK_END)
    x0, x1 = sorted((side * (TRACK_END - 1.0), side * TRACK_END))
    label(net, "Metal3", x0, y - 0.15, x1, y + 0.15)
via("Metal1", LOADS[-1][0] + LOAD_W / 2 - 0.5, COMMON_Y)
label("CM2", "Metal2", LOADS[-1][0] + LOAD_W / 2 - 0.8, COMMON_Y - 0.15, LOADS[-1][0] + LOAD_W / 2 - 0.2, COMMON_Y + 0.15)
label("VDDA", "Metal2", -0.3, supply[0] - 0.15, 0.3, supply[0] + 0.15)
label("VGT", "Metal2", -VGT_X - 0.2, 2.0, -VGT_X + 0.2, 3.0)
label("VSS", "Metal2", RING_X - 0.22, -2.0, RING_X + 0.22, -1.0)

drawing.write()
