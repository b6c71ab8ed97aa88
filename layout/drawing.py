import os
import re

import pya

ROOT = os.environ.get("LAYOUT_ROOT", os.getcwd())
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
WIRE = 0.3
PAD = 0.39
CUT = 0.19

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


def read_circuit(cell):
    """Devices of circuit/CELL.sp by name, each with its nodes, model and sizes."""
    lines = []
    for raw in open(os.path.join(ROOT, "circuit", cell + ".sp")):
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


def microns(value):
    return round(value * 1e6 / 0.005) * 0.005


def um(value):
    return "%gu" % value


# DRAWING

class Drawing:
    """One top cell on the kit's layers, with the kit's npn13G2 cell and PCells placed unturned."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.pcells = {}
        self.kit_cells = {}

    def kit_cell(self, name):
        if name not in self.kit_cells:
            kit = pya.Layout()
            kit.read(KIT_CELLS)
            cell = self.layout.create_cell(name)
            cell.copy_tree(kit.cell(name))
            self.kit_cells[name] = cell
        return self.kit_cells[name]

    def pcell(self, name, **params):
        # the kit's PCells are made one at a time and reused for equal parameters
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, name, x0, y0, x1, y1, width=WIRE):
        half = width / 2
        self.box(name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def place(self, cell, x, y):
        # every device is placed unrotated and unmirrored, whatever side of the block it is on
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def via(self, lower, x, y):
        self.square(VIAS[METALS.index(lower)], x, y, CUT)
        self.square(lower, x, y, PAD)
        self.square(METALS[METALS.index(lower) + 1], x, y, PAD)

    def stack(self, lower, upper, x, y):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y)

    def label(self, name, metal, x0, y0, x1, y1):
        number = LAYERS[metal][0]
        shape = pya.DBox(x0, y0, x1, y1)
        self.top.shapes(self.layer[metal]).insert(shape)
        self.top.shapes(self.layout.layer(number, 2)).insert(shape)
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(name, shape.center().x, shape.center().y))

    def npn(self, x, y):
        # the kit's npn13G2 cell, with contacts on its substrate ring that join a row's VSS mesh
        self.place(self.kit_cell("npn13G2"), x, y)
        for index in range(14):
            self.square("Cont", x - 2.6 + index * 0.4, y - 2.88, 0.16)
            self.square("Cont", x - 2.6 + index * 0.4, y + 3.33, 0.16)
            self.square("Cont", x - 2.9, y - 2.5 + index * 0.42, 0.16)
            self.square("Cont", x + 2.9, y - 2.5 + index * 0.42, 0.16)
        self.box("Metal1", x - 3.35, y - 3.1, x + 3.35, y - 2.66)
        self.box("Metal1", x - 3.35, y + 3.11, x + 3.35, y + 3.55)
        self.box("Metal1", x - 3.12, y - 3.1, x - 2.68, y + 3.55)
        self.box("Metal1", x + 2.68, y - 3.1, x + 3.12, y + 3.55)

    def npn_dummy(self, x, y, ring=-2.88):
        # collector, base and emitter shorted on Metal2 and tied to the substrate ring
        self.box("Metal2", x - 0.925, y - 1.26, x + 0.925, y + 1.25)
        self.square("Via1", x, y + 1.13, CUT)
        self.square("Via1", x, y - 1.14, CUT)
        self.wire("Metal2", x, y, x, y + ring, 0.4)
        self.square("Via1", x, y + ring, CUT)

    def mos_strips(self, strips, bottom, drain):
        # a kit MOS's diffusion strips, the sources down from the fingers' bottom edge to a VSS bar and
        # the drains on pads with a Via1 at the drain height
        for index, x in enumerate(strips):
            if index % 2 == 0:
                self.box("Metal1", x - 0.08, bottom, x + 0.08, bottom - 0.6)
            else:
                self.box("Metal1", x - 0.145, drain - 0.195, x + 0.145, drain + 0.195)
                self.square("Via1", x, drain, CUT)

    def strapped_nmos(self, width, length, fingers, left, bottom, drain):
        # the kit's nmosHV with its gate strap beyond the fingers and its strips drawn out, returned
        # from left to right
        self.place(self.pcell("nmosHV", w=um(width), l=um(length), ng=str(fingers)), left, bottom)
        finger = width / fingers
        pitch = length + 0.38
        strips = [left + 0.15 + index * pitch for index in range(fingers + 1)]
        right = strips[-1] + 0.08
        self.box("GatPoly", left + 0.34, bottom + finger + 0.18, right - 0.34, bottom + finger + 0.58)
        for index in range(fingers):
            self.square("Cont", left + 0.34 + length / 2 + index * pitch, bottom + finger + 0.38, 0.16)
        self.mos_strips(strips, bottom, drain)
        return strips

    def top_plate_tap(self, x, edge, outward):
        # TopMetal1 tab beyond a cmim's edge over a Metal5 island, so that the top plate is reached
        # from Metal4 at the returned height
        centre = edge + outward * 1.2
        self.box("TopMetal1", x - 1.0, edge - outward * 1.0, x + 1.0, edge + outward * 1.9)
        self.island(x, centre)
        return centre

    def island(self, x, y):
        # Metal5 island under a TopMetal1 tab, taking it down to Metal4
        self.square("Metal5", x, y, 1.0)
        self.square("TopVia1", x, y, 0.42)
        self.square("Via4", x, y, CUT)
        self.square("Metal4", x, y, 0.5)

    def guard_ring(self, x, bottom, top):
        # VSS ring from -x to x, its contacts counted from the axis and from the ring's middle so that
        # both sides of the cell match
        for name, width in (("Activ", 0.5), ("pSD", 0.9), ("Metal1", 0.44), ("Metal2", 0.44)):
            self.wire(name, -x, bottom, x, bottom, width)
            self.wire(name, -x, top, x, top, width)
            self.wire(name, -x, bottom, -x, top, width)
            self.wire(name, x, bottom, x, top, width)
        reach = int((x - 0.6) / 0.5)
        for index in range(-reach, reach + 1):
            for y in (bottom, top):
                self.square("Cont", index * 0.5, y, 0.16)
                if index % 4 == 0:
                    self.square("Via1", index * 0.5, y, CUT)
        middle = (bottom + top) / 2
        reach = int(((top - bottom) / 2 - 0.6) / 0.5)
        for index in range(-reach, reach + 1):
            for side in (-x, x):
                self.square("Cont", side, middle + index * 0.5, 0.16)
                if index % 4 == 0:
                    self.square("Via1", side, middle + index * 0.5, CUT)

    def write(self):
        # CELL_GDS in the environment (PPF_GDS for the filter) moves the output
        path = os.environ.get(self.name.upper() + "_GDS", os.path.join(ROOT, "build", "layout", self.name + ".gds"))
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        size = self.top.dbbox()
        print("wrote %s, %.1f by %.1f um" % (path, size.width(), size.height()))
