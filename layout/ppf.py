import os
import re

import pya

ROOT = os.environ.get("PPF_ROOT", os.getcwd())
CIRCUIT = os.path.join(ROOT, "circuit", "ppf.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "ppf.gds")
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# CIRCUIT

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, params):
    text = text.strip()
    if text.startswith("{"):
        return params[text.strip("{}").strip()]
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError("cannot read the value " + text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_circuit(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    params, devices = {}, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
                params[name] = spice_number(value, params)
        elif words[0][0] in "Xx":
            plain = [word for word in words if "=" not in word]
            settings = dict(word.split("=", 1) for word in words if "=" in word)
            devices[plain[0][1:]] = {
                "nodes": plain[1:-1], "model": plain[-1],
                "size": {key.lower(): spice_number(value, params) for key, value in settings.items()},
            }
    return devices


DEVICES = read_circuit(CIRCUIT)


def microns(value):
    return round(value * 1e6 / 0.005) * 0.005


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
# Quarter k holds phase k and is quarter 0 turned by k quarter turns. Phase k+2 is the
# pair partner of phase k, so one arm row carries both and their nets meet in the centre.

STAGE1 = ["I1P", "Q1P", "I1N", "Q1N"]
STAGE2 = ["IN", "QP", "IP", "QN"]
INPUT_BASE = ["INN", "INN", "INP", "INP"]
INPUT_TOP = ["INP", "INN", "INN", "INP"]
FIRST_CAPACITOR = ["C1A", "C1C", "C1B", "C1D"]
SECOND_CAPACITOR = ["C2B", "C2D", "C2A", "C2C"]
FIRST_LOAD = ["R1A", "R1C", "R1B", "R1D"]
SECOND_LOAD = ["R2B", "R2D", "R2A", "R2C"]
FIRST_TAIL = ["M1I", "M1Q", "M1I", "M1Q"]
SECOND_TAIL = ["M2I", "M2Q", "M2I", "M2Q"]


def nodes(name):
    return DEVICES[name]["nodes"]


# the wiring drawn below, checked against the schematic
for k in range(4):
    previous = (k + 3) % 4
    assert nodes(FIRST_CAPACITOR[k] + "1")[:2] == [INPUT_TOP[k], STAGE1[k]], FIRST_CAPACITOR[k]
    assert nodes(SECOND_CAPACITOR[k] + "1")[:2] == [STAGE1[previous], STAGE2[k]], SECOND_CAPACITOR[k]
    assert nodes(FIRST_LOAD[k])[:2] == ["CM1", STAGE1[k]], FIRST_LOAD[k]
    assert nodes(SECOND_LOAD[k])[:2] == ["CM2", STAGE2[k]], SECOND_LOAD[k]
    npns = [device["nodes"] for device in DEVICES.values() if device["model"].lower() == "npn13g2"]
    first = [pins for pins in npns if pins[0] == STAGE1[k]]
    second = [pins for pins in npns if pins[0] == STAGE2[k]]
    assert len(first) == 4 and all(pins[1] == INPUT_BASE[k] for pins in first), STAGE1[k]
    assert len(second) == 4 and all(pins[1] == STAGE1[k] for pins in second), STAGE2[k]
    assert nodes(FIRST_TAIL[k])[0] == first[0][2] and nodes(SECOND_TAIL[k])[0] == second[0][2], k
assert nodes("R1CM")[:2] == ["VDDA", "CM1"] and nodes("R2CM")[:2] == ["VDDA", "CM2"]

# GEOMETRY OF QUARTER 0, UM

NPN_PITCH = 6.7
NPN_BOTTOM, NPN_TOP = -3.33, 3.78
ROW1, ROW2 = -3.555, 3.555                      # rows abut, so their substrate rings merge
CENTRE = 7.6
ENTRY = CENTRE + 0.1
ROW_START = CENTRE + 1.0
COLUMNS = ["dummy", "own", "opposite", "opposite", "own", "dummy"]
ROW_END = ROW_START + len(COLUMNS) * NPN_PITCH
ARM_BOTTOM, ARM_TOP = ROW1 + NPN_BOTTOM, ROW2 + NPN_TOP
FIRST_ACTIVE = ROW_START + 1.5 * NPN_PITCH
LAST_ACTIVE = ROW_START + (len(COLUMNS) - 1.5) * NPN_PITCH

TRACK = {
    "a_own": 0.45, "a_opposite": -0.45, "t1": ROW1, "t2": ROW2,
    "in_own": ROW1 - 1.7, "in_opposite": ROW1 - 2.4, "b_own": ROW2 + 1.7, "b_opposite": ROW2 + 2.4,
}
WIRE = 0.3
EMITTER_WIRE = 0.9
PAD = 0.39
CUT = 0.19

TAIL_X = ROW_END + 1.2
LOAD_L = resistor_size("R1A")[1]
LOAD_Y = ARM_TOP + 1.2
CM2_Y = LOAD_Y + LOAD_L + 0.9
CM1_Y = CM2_Y + 0.6
BLOCK_X = -ARM_BOTTOM + 2.5
BLOCK_Y = LOAD_Y + LOAD_L + 2.5
BLOCK_GAP = 2.0
UNIT_GAP = 1.2

assert all(resistor_size(name)[1] == LOAD_L for name in FIRST_LOAD + SECOND_LOAD)


def block_width(capacitor):
    return 2 * max(unit_size(capacitor)) + UNIT_GAP + 1.2


def snap(value):
    return round(value / 0.005) * 0.005


# DRAWING

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ppf")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

kit = pya.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))
pcells = {}


def pcell(name, **params):
    # the kit's PCells are made one at a time and reused for equal parameters
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def um(value):
    return "%gu" % value


class Quarter:
    def __init__(self, turn):
        self.turn = turn
        self.trans = pya.DTrans(turn, False, 0, 0)

    def box(self, name, x0, y0, x1, y1):
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        top.shapes(layer[name]).insert(box.transformed(self.trans))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, name, x0, y0, x1, y1, width=WIRE):
        half = width / 2
        self.box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def place(self, cell, x, y, mirror=False):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DTrans(0, mirror, x, y)))

    def via(self, lower, x, y):
        self.square(VIAS[METALS.index(lower)], x, y, CUT)
        self.square(lower, x, y, PAD)
        self.square(METALS[METALS.index(lower) + 1], x, y, PAD)

    def stack(self, lower, upper, x, y):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y)

    def label(self, name, metal, x0, y0, x1, y1):
        number = LAYERS[metal][0]
        box = pya.DBox(x0, y0, x1, y1).transformed(self.trans)
        top.shapes(layer[metal]).insert(box)
        top.shapes(layout.layer(number, 2)).insert(box)
        top.shapes(layout.layer(number, 25)).insert(pya.DText(name, box.center().x, box.center().y))


# DEVICES

def npn_cell(quarter, x, y):
    quarter.place(npn, x, y)

    # substrate ring contacts, which also join the rows' VSS mesh
    for index in range(14):
        quarter.square("Cont", x - 2.6 + index * 0.4, y - 2.88, 0.16)
        quarter.square("Cont", x - 2.6 + index * 0.4, y + 3.33, 0.16)
        quarter.square("Cont", x - 2.9, y - 2.5 + index * 0.42, 0.16)
        quarter.square("Cont", x + 2.9, y - 2.5 + index * 0.42, 0.16)
    quarter.box("Metal1", x - 3.35, y - 3.1, x + 3.35, y - 2.66)
    quarter.box("Metal1", x - 3.35, y + 3.11, x + 3.35, y + 3.55)
    quarter.box("Metal1", x - 3.12, y - 3.1, x - 2.68, y + 3.55)
    quarter.box("Metal1", x + 2.68, y - 3.1, x + 3.12, y + 3.55)


def npn_dummy(quarter, x, y, ring):
    # collector, base and emitter shorted on Metal2 and tied to the substrate ring
    quarter.box("Metal2", x - 0.925, y - 1.26, x + 0.925, y + 1.25)
    quarter.square("Via1", x, y + 1.13, CUT)
    quarter.square("Via1", x, y - 1.14, CUT)
    quarter.wire("Metal2", x, y, x, y + ring, 0.4)
    quarter.square("Via1", x, y + ring, CUT)


def collector(quarter, x, y, track):
    quarter.square("Via1", x, y + 1.13, CUT)
    quarter.box("Metal2", x - 0.15, y + 1.025, x + 0.15, track + 0.15)
    quarter.square("Via2", x, track, CUT)


def base(quarter, x, y, track):
    quarter.square("Via1", x, y - 1.14, CUT)
    quarter.box("Metal2", x - 0.15, track - 0.15, x + 0.15, y - 1.035)
    quarter.square("Via2", x, track, CUT)


def emitter(quarter, x, y):
    for offset in (-0.5, 0.0, 0.5):
        quarter.square("Via2", x + offset, y, CUT)


def tail(quarter, name, row, mirror):
    width, length, fingers = tail_size(name)
    cell = pcell("nmosHV", w=um(width), l=um(length), ng=str(fingers))
    finger = width / fingers
    pitch = length + 0.38
    sign = -1 if mirror else 1
    origin = row - sign * finger / 2
    quarter.place(cell, TAIL_X, origin, mirror)

    def y(local):
        return origin + sign * local

    strips = [TAIL_X + 0.15 + index * pitch for index in range(fingers + 1)]
    right = strips[-1] + 0.08

    # gate strap beyond the fingers, on the arm axis side
    quarter.box("GatPoly", TAIL_X + 0.34, y(finger + 0.18), right - 0.34, y(finger + 0.58))
    for index in range(fingers):
        quarter.square("Cont", TAIL_X + 0.34 + length / 2 + index * pitch, y(finger + 0.38), 0.16)
    quarter.box("Metal1", TAIL_X + 0.34, y(finger + 0.25), right - 0.34, y(finger + 0.51))
    quarter.box("ThickGateOx", TAIL_X - 0.27, y(-0.52), right + 0.27, 0.0)

    # sources to the row's VSS mesh and the VSS ring, drains to the emitter track
    for index, x in enumerate(strips):
        if index % 2 == 0:
            quarter.box("Metal1", x - 0.08, y(0.0), x + 0.08, y(-0.6))
        else:
            quarter.box("Metal1", x - 0.145, row - 0.195, x + 0.145, row + 0.195)
            quarter.square("Via1", x, row, CUT)
            quarter.square("Via2", x, row, CUT)
    quarter.box("Metal1", ROW_END - 1.0, y(-0.3), RING["VSS"], y(-0.7 if mirror else -0.655))
    quarter.box("Metal2", strips[1] - 0.2, row - 0.2, strips[-2] + 0.2, row + 0.2)
    return right


def load(quarter, x, name):
    w, l = resistor_size(name)
    quarter.place(pcell("rppd", w=um(w), l=um(l)), x - w / 2, LOAD_Y)
    return LOAD_Y - 0.28, LOAD_Y + l + 0.28


def capacitor_block(quarter, name, x0, y0):
    w, l = unit_size(name)
    cell = pcell("cmim", w=um(w), l=um(l))
    pitch = max(w, l) + UNIT_GAP
    for i in range(2):
        for j in range(2):
            quarter.place(cell, x0 + 0.6 + i * pitch, y0 + 0.6 + j * pitch)

    # one bottom plate and one top plate for the four units
    size = block_width(name)
    quarter.box("Metal5", x0, y0, x0 + size, y0 + size)
    quarter.box("TopMetal1", x0 + 0.56, y0 + 0.56, x0 + size - 0.56, y0 + size - 0.56)
    return size


def top_plate_tap(quarter, edge, y, outward):
    # TopMetal1 tab beyond the block over a Metal5 island, so that the top plate is reached from Metal4
    centre = edge + outward * 1.2
    quarter.box("TopMetal1", edge - outward * 1.0, y - 1.0, edge + outward * 1.9, y + 1.0)
    quarter.square("Metal5", centre, y, 1.0)
    quarter.square("TopVia1", centre, y, 0.42)
    quarter.square("Via4", centre, y, CUT)
    quarter.square("Metal4", centre, y, 0.5)
    return centre


def spur(quarter, y, node, start=None):
    quarter.wire("Metal4", SWITCH if start is None else start, y, RING[node], y)
    quarter.via("Metal3", RING[node], y)


# ARM

def arm(quarter):
    k = quarter.turn
    for index, kind in enumerate(COLUMNS):
        x = ROW_START + NPN_PITCH / 2 + index * NPN_PITCH
        for row in (ROW1, ROW2):
            npn_cell(quarter, x, row)
        if kind == "dummy":
            npn_dummy(quarter, x, ROW1, -2.88)
            npn_dummy(quarter, x, ROW2, 3.33)
            continue
        collector(quarter, x - 0.5, ROW1, TRACK["a_" + kind])
        base(quarter, x + 0.5, ROW1, TRACK["in_" + kind])
        emitter(quarter, x, ROW1)
        collector(quarter, x - 0.5, ROW2, TRACK["b_" + kind])
        base(quarter, x + 0.5, ROW2, TRACK["a_" + kind])
        emitter(quarter, x, ROW2)

    # tails, their gates joined across the arm axis
    tail_end = tail(quarter, FIRST_TAIL[k], ROW1, False)
    tail(quarter, SECOND_TAIL[k], ROW2, True)
    gate = tail_end - 0.6
    quarter.box("Metal1", gate - 0.25, -0.9, gate + 0.25, 0.9)
    quarter.stack("Metal1", "Metal3", gate, 0.0)
    quarter.wire("Metal3", gate, 0.0, RING["VGT"], 0.0, 0.6)

    second = block_width(SECOND_CAPACITOR[k])
    jog_a = BLOCK_X + second + BLOCK_GAP + block_width(FIRST_CAPACITOR[k]) / 2
    jog_b = BLOCK_X + second / 2
    jog_south = BLOCK_Y + block_width(SECOND_CAPACITOR[(k + 3) % 4]) / 2

    # tracks along the arm
    quarter.wire("Metal3", ENTRY - 0.05, TRACK["a_own"], jog_a, TRACK["a_own"])
    quarter.wire("Metal3", ENTRY - 0.05, TRACK["a_opposite"], max(jog_south, LAST_ACTIVE + 0.5), TRACK["a_opposite"])
    quarter.wire("Metal3", ENTRY - 0.05, TRACK["b_opposite"], LAST_ACTIVE, TRACK["b_opposite"])
    quarter.wire("Metal3", ENTRY - 0.05, TRACK["b_own"], SWITCH, TRACK["b_own"])
    quarter.wire("Metal3", ENTRY - 0.05, ROW1, tail_end - 1.4, ROW1, EMITTER_WIRE)
    quarter.wire("Metal3", ENTRY - 0.05, ROW2, tail_end - 1.4, ROW2, EMITTER_WIRE)
    for side in ("own", "opposite"):
        quarter.wire("Metal3", FIRST_ACTIVE, TRACK["in_" + side], SWITCH, TRACK["in_" + side])

    # stage 1 output of the previous phase to its second capacitor's top plate
    quarter.via("Metal3", jog_south, TRACK["a_opposite"])
    quarter.wire("Metal4", jog_south, TRACK["a_opposite"], jog_south, -(BLOCK_X - 1.2), 0.4)

    # own outputs up through their loads to the bottom plates
    for x, track, loads in ((jog_a, "a_own", FIRST_LOAD), (jog_b, "b_own", SECOND_LOAD)):
        quarter.via("Metal3", x, TRACK[track])
        low, high = load(quarter, x, loads[k])
        quarter.stack("Metal1", "Metal4", x, low)
        quarter.wire("Metal4", x, TRACK[track], x, BLOCK_Y + 0.3, 0.4)
        quarter.box("Metal4", x - 0.45, BLOCK_Y + 0.1, x + 0.45, BLOCK_Y + 0.5)
        quarter.square("Via4", x - 0.25, BLOCK_Y + 0.3, CUT)
        quarter.square("Via4", x + 0.25, BLOCK_Y + 0.3, CUT)
        quarter.via("Metal1", x, high)
        if track == "b_own":
            quarter.wire("Metal2", x, high, x, CM2_Y)
            quarter.wire("Metal2", x, CM2_Y, SWITCH, CM2_Y)
        else:
            quarter.via("Metal2", x, high)
            quarter.wire("Metal3", x, high, x, CM1_Y)
            quarter.wire("Metal3", x, CM1_Y, SWITCH, CM1_Y)

    # out to the rings and the output pin
    quarter.stack("Metal2", "Metal4", SWITCH, CM2_Y)
    quarter.via("Metal3", SWITCH, CM1_Y)
    spur(quarter, CM2_Y, "CM2")
    spur(quarter, CM1_Y, "CM1")
    for side, node in (("own", INPUT_BASE[k]), ("opposite", INPUT_BASE[(k + 2) % 4])):
        quarter.via("Metal3", SWITCH, TRACK["in_" + side])
        spur(quarter, TRACK["in_" + side], node)
    quarter.via("Metal3", SWITCH, TRACK["b_own"])
    quarter.wire("Metal4", SWITCH, TRACK["b_own"], PIN, TRACK["b_own"])
    quarter.label(STAGE2[k], "Metal4", PIN - 0.6, TRACK["b_own"] - 0.15, PIN + 0.15, TRACK["b_own"] + 0.15)

    # inner ends, to the layers of the crossing
    entry = "Metal3" if k % 2 == 0 else "Metal2"
    for track in ("a_own", "a_opposite", "b_own", "b_opposite", "t1", "t2"):
        quarter.via(entry, ENTRY, TRACK[track])


# CORNER

def corner(quarter):
    k = quarter.turn
    second = capacitor_block(quarter, SECOND_CAPACITOR[k], BLOCK_X, BLOCK_Y)
    top_plate_tap(quarter, BLOCK_X, BLOCK_Y + second / 2, -1)
    x = BLOCK_X + second + BLOCK_GAP
    first = capacitor_block(quarter, FIRST_CAPACITOR[k], x, BLOCK_Y)
    tap = top_plate_tap(quarter, x + first, BLOCK_Y + first / 2, 1)
    spur(quarter, BLOCK_Y + first / 2, INPUT_TOP[k], tap)


# CENTRE
# The I nets cross on Metal4 and Metal5 and the Q nets on the same pattern a quarter turn on,
# on Metal2 and Metal3. The T and B nets change height on the way, as the far arm is turned.

def crossing(quarter, along, across):
    a, t = TRACK["a_own"], ROW2
    b_inner, b_outer = TRACK["b_own"], TRACK["b_opposite"]
    e = ENTRY
    paths = [
        [(e, a), (-e, a)],
        [(e, -a), (-e, -a)],
        [(e, -t), (1.0, -t), (1.0, t), (-e, t)],
        [(e, t), (2.5, t), (2.5, -2.0), (-2.5, -2.0), (-2.5, -t), (-e, -t)],
        [(e, b_inner), (-4.0, b_inner), (-4.0, -b_outer), (-e, -b_outer)],
        [(e, b_outer), (4.0, b_outer), (4.0, -b_inner), (-e, -b_inner)],
    ]
    for path in paths:
        for (x0, y0), (x1, y1) in zip(path, path[1:]):
            quarter.wire(along if y0 == y1 else across, x0, y0, x1, y1)
        for x, y in path[1:-1]:
            quarter.via(along, x, y)


# RINGS

def square_ring(quarter, size, name, width):
    for x0, y0, x1, y1 in ((-size, -size, size, -size), (size, -size, size, size),
                           (size, size, -size, size), (-size, size, -size, -size)):
        quarter.wire(name, x0, y0, x1, y1, width)


def rings():
    whole = Quarter(0)

    # VSS: substrate guard ring on Metal1 and Metal2
    size = RING["VSS"]
    square_ring(whole, size, "Activ", 0.5)
    square_ring(whole, size, "pSD", 0.9)
    square_ring(whole, size, "Metal1", 0.44)
    square_ring(whole, size, "Metal2", 0.44)
    for turn in range(4):
        side = Quarter(turn)
        for index in range(int((2 * size - 1.2) / 0.5)):
            y = -size + 0.6 + index * 0.5
            side.square("Cont", size, y, 0.16)
            if index % 4 == 0:
                side.square("Via1", size, y, CUT)

    for node in ("VGT", "INN", "CM1", "INP", "CM2"):
        square_ring(whole, RING[node], "Metal3", 0.6)


def common_mode_loads():
    # both common drops sit in quarter 0's free corner, their VDDA ends joined
    quarter = Quarter(0)
    x = BLOCK_X + block_width(SECOND_CAPACITOR[0]) + BLOCK_GAP
    y = BLOCK_Y + block_width(FIRST_CAPACITOR[0]) + 3.0
    ends = []
    for index, (name, node) in enumerate((("R1CM", "CM1"), ("R2CM", "CM2"))):
        w, l = resistor_size(name)
        x0 = x + index * (w + 3.0)
        y0 = y + index * 2.0
        quarter.place(pcell("rppd", w=um(w), l=um(l)), x0, y0)
        quarter.stack("Metal1", "Metal4", x0 + w / 2, y0 - 0.28)
        spur(quarter, y0 - 0.28, node, x0 + w / 2)
        quarter.via("Metal1", x0 + w / 2, y0 + l + 0.28)
        ends.append((x0 + w / 2, y0 + l + 0.28))
    (xa, ya), (xb, yb) = ends
    quarter.wire("Metal2", xa, ya, xa, yb)
    quarter.wire("Metal2", xa, yb, xb, yb)
    quarter.label("VDDA", "Metal2", xa - 0.15, yb - 0.15, xb + 0.15, yb + 0.15)


# RING POSITIONS, FROM THE WIDEST QUARTER

EXTENT = max([TAIL_X + 8.85 + 0.3] + [
    BLOCK_X + block_width(SECOND_CAPACITOR[k]) + BLOCK_GAP + block_width(FIRST_CAPACITOR[k]) + 2.2 for k in range(4)])
SWITCH = snap(EXTENT + 0.5)
RING = {"VSS": snap(EXTENT + 1.7)}
for index, node in enumerate(("VGT", "INN", "CM1", "INP", "CM2")):
    RING[node] = snap(RING["VSS"] + 1.5 * (index + 1))
PIN = snap(max(RING.values()) + 1.5)

# DRAW

for turn in range(4):
    arm(Quarter(turn))
    corner(Quarter(turn))
crossing(Quarter(0), "Metal4", "Metal5")
crossing(Quarter(1), "Metal2", "Metal3")
rings()
common_mode_loads()

whole = Quarter(0)
for node in ("INP", "INN", "VGT", "CM2"):
    whole.label(node, "Metal3", RING[node] - 0.3, -RING["VSS"] + 2.0, RING[node] + 0.3, -RING["VSS"] + 3.0)
whole.label("VSS", "Metal2", RING["VSS"] - 0.22, -RING["VSS"] + 2.0, RING["VSS"] + 0.22, -RING["VSS"] + 3.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.1f um square" % (OUTPUT, 2 * PIN))
