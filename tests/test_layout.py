import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from signals import ROOT

# Matched devices of each drawn block as drawn, dummies included. The filter has 32 npn13G2 and four
# dummies, each tail in two halves, eight loads and two common drops, and four units for each of its
# eight capacitors. The output stage and the buffer each have eight npn13G2 and eight dummies, and the
# vector cell 32 npn13G2 and eight dummies.
DEVICES = {
    "ppf": {"npn13G2": 36, "nmosHV": 8, "rppd": 10, "cmim": 32},
    "output_stage": {"npn13G2": 16, "nmosHV": 2, "rppd": 11, "cmim": 2},
    "rf_buffer": {"npn13G2": 16, "nmosHV": 1, "rppd": 7, "cmim": 2},
    "vector_cell": {"npn13G2": 40, "rppd": 2, "cmim": 2},
}


def kind(cell):
    return cell.name.split("$")[0]


def orientations(layout, cell):
    """Kind of device to the number of its instances in each orientation, (quarter turns, mirrored).

    A mirror image counts as an orientation of its own. A mirror about the y axis is a half turn
    of a mirror about the x axis, so a check that let mirrors through would let a half-turned
    device through as well, and a mirror about the x axis puts the npn13G2's base contact on the
    other side of its emitter stripe.
    """
    found = {name: {} for name in DEVICES[cell]}

    def walk(cell, trans):
        for instance in cell.each_inst():
            placed = trans * instance.trans
            if kind(instance.cell) in found:
                key = (placed.angle, placed.is_mirror())
                counts = found[kind(instance.cell)]
                counts[key] = counts.get(key, 0) + instance.size()
            else:
                walk(instance.cell, placed)

    walk(layout.top_cell(), db.Trans())
    return found


def orientation_faults(layout, cell):
    faults = []
    for name, counts in orientations(layout, cell).items():
        if sum(counts.values()) != DEVICES[cell][name]:
            faults.append("%s: %d instances, %d expected" % (name, sum(counts.values()), DEVICES[cell][name]))
        if set(counts) - {(0, False)}:
            faults.append("%s: orientations %s" % (name, sorted(counts.items())))
    return faults


def draw(cell, script, path):
    """Runs a layout script with its GDS written to path; returns klayout's output when it fails."""
    klayout = shutil.which("klayout")
    if not klayout:
        return "klayout is not installed, so the layout of %s cannot be built" % cell
    if "PDK_ROOT" not in os.environ:
        return "PDK_ROOT is not set"
    environment = dict(os.environ, LAYOUT_ROOT=str(ROOT), KLAYOUT_PATH=os.path.join(
        os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    environment[cell.upper() + "_GDS"] = str(path)
    result = subprocess.run([klayout, "-zz", "-r", str(script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not path.exists():
        return result.stdout + result.stderr
    return ""


@pytest.fixture(scope="module", params=sorted(DEVICES))
def build(request, tmp_path_factory):
    # the build's outcome, judged in each test so that a missing tool fails them rather than erroring
    cell = request.param
    path = tmp_path_factory.mktemp(cell) / (cell + ".gds")
    message = draw(cell, ROOT / "layout" / (cell + ".py"), path)
    return cell, None if message else path, message


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def built(build):
    cell, path, message = build
    assert path is not None, message
    return cell, read(path)


def test_every_matched_device_keeps_one_orientation(build):
    cell, layout = built(build)
    assert orientation_faults(layout, cell) == []
    assert all(set(counts) == {(0, False)} for counts in orientations(layout, cell).values())


@pytest.mark.parametrize("change", [db.Trans.R90, db.Trans.R180, db.Trans.M0, db.Trans.M90],
                         ids=["r90", "r180", "m0", "m90"])
def test_one_turned_or_mirrored_device_is_caught(build, tmp_path, change):
    cell, _ = built(build)
    for name in sorted(DEVICES[cell]):
        _, layout = built(build)
        instance = next(instance for instance in layout.top_cell().each_inst() if kind(instance.cell) == name)
        displacement = instance.trans.disp
        instance.trans = db.Trans(displacement) * change * db.Trans(-displacement) * instance.trans
        layout.write(str(tmp_path / "turned.gds"))
        faults = orientation_faults(read(tmp_path / "turned.gds"), cell)
        assert len(faults) == 1 and faults[0].startswith(name + ": orientations"), (name, faults)


def test_a_missing_device_is_caught(build):
    cell, layout = built(build)
    name = sorted(DEVICES[cell])[0]
    top = layout.top_cell()
    top.erase(next(instance for instance in top.each_inst() if kind(instance.cell) == name))
    count = DEVICES[cell][name]
    assert orientation_faults(layout, cell) == ["%s: %d instances, %d expected" % (name, count - 1, count)]


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_a_layout_without_devices_is_caught(cell):
    layout = db.Layout()
    layout.create_cell(cell)
    assert len(orientation_faults(layout, cell)) == len(DEVICES[cell])


# WIDE-METAL SPACE
# M1.e, M1.f, Mn.e and Mn.f of the kit's layout rules: the least space beside a line wider than a
# width, over a parallel run longer than a length. The kit's KLayout deck runs them as the
# separation of a metal from its own opening, and there KLayout returns no pair, so the sign-off
# DRC reports none of them even where they are broken. This check stands in for them. It measures
# the space from the wide part of each polygon to every other polygon of its metal; a notch within
# one polygon is not measured.

def metal_layers():
    """GDS layer of each metal by its number, from the table of the layout scripts."""
    if str(ROOT / "layout") not in sys.path:
        sys.path.insert(0, str(ROOT / "layout"))
    from drawing import LAYERS, METALS
    return {name[-1]: LAYERS[name] for name in METALS}


def wide_metal_rules():
    """(rule, GDS layer, space, width, run) in um, read from the kit's rule table."""
    table_path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                              "rule_decks", "sg13g2_tech_default.json")
    with open(table_path) as handle:
        table = json.load(handle)["drc_rules"]
    rules = []
    for n, layer in metal_layers().items():
        key = "M1" if n == "1" else "Mn"
        for letter in "ef":
            rules.append(("M%s.%s" % (n, letter), layer, table["%s_%s" % (key, letter)],
                          table["%s_%s_w" % (key, letter)], table["%s_%s_cr" % (key, letter)]))
    return rules


def wide_metal_faults(layout):
    """One line a broken rule: its name, the number of gaps and where the first three lie."""
    top = layout.top_cell()
    dbu = layout.dbu
    faults = []
    for rule, layer, space, width, run in wide_metal_rules():
        index = layout.find_layer(*layer)
        if index is None:
            continue                          # the metal is not drawn at all
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        space_dbu, half_dbu, run_dbu = (int(round(value / dbu)) for value in (space, width / 2, run))
        gaps = set()
        for polygon in metal.each():
            own = db.Region(polygon)
            wide = own.sized(-half_dbu).sized(half_dbu) & own   # parts wider than the width
            if wide.is_empty():
                continue
            near = metal.interacting(own.sized(space_dbu)) - own
            pairs = wide.separation_check(near, space_dbu, False, db.Metrics.Euclidian, None, run_dbu + 1, None)
            gaps.update(pair.bbox() for pair in pairs.each())   # a gap between two wide lines counts once
        if gaps:
            where = ", ".join("(%.3f, %.3f)" % (box.center().x * dbu, box.center().y * dbu) for box in sorted(
                gaps, key=lambda box: (box.left, box.bottom))[:3])
            faults.append("%s: %d gaps under %.2f um at %s" % (rule, len(gaps), space, where))
    return faults


def test_wide_metal_space_is_kept(build):
    cell, layout = built(build)
    assert wide_metal_faults(layout) == []


def test_plates_too_close_in_the_filter_are_caught(tmp_path):
    # tests/faults/plate_space.patch, a deliberate test bug, on a copy of the layout scripts
    patcher = shutil.which("patch")
    assert patcher, "patch is not installed"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    with open(ROOT / "tests" / "faults" / "plate_space.patch") as handle:
        result = subprocess.run([patcher, "-p1", "--no-backup-if-mismatch"], cwd=tmp_path, stdin=handle,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = tmp_path / "ppf.gds"
    message = draw("ppf", tmp_path / "layout" / "ppf.py", path)
    assert message == "", message
    faults = wide_metal_faults(read(path))
    assert len(faults) == 1 and faults[0].startswith("M5.f: 30 gaps under 0.60 um at "), faults


def two_lines(layer, width, length, space):
    layout = db.Layout()
    top = layout.create_cell("lines")
    index = layout.layer(*layer)
    scale = 1 / layout.dbu
    top.shapes(index).insert(db.Box(0, 0, int(round(width * scale)), int(round(length * scale))))
    left = int(round((width + space) * scale))
    top.shapes(index).insert(db.Box(left, 0, left + int(round(width * scale)), int(round(length * scale))))
    return layout


@pytest.mark.parametrize("layer, width, length, space, expected", [
    ("5", 11.45, 11.45, 0.55, ["M5.f"]),     # the filter's plates at a pitch of 12.0 um
    ("5", 11.45, 11.45, 0.60, []),           # at the rule's own space
    ("5", 11.45, 9.5, 0.55, []),             # a run of no more than 10 um
    ("5", 10.0, 11.45, 0.55, []),            # lines no wider than 10 um
    ("2", 0.5, 2.0, 0.22, ["M2.e"]),         # above the plain space of 0.21 um
    ("2", 0.5, 2.0, 0.24, []),
    ("1", 0.4, 2.0, 0.20, ["M1.e"]),
    ("1", 12.0, 12.0, 0.50, ["M1.f"]),         # above M1.e's 0.22 um
])
def test_wide_metal_rule_on_two_lines(layer, width, length, space, expected):
    faults = wide_metal_faults(two_lines(metal_layers()[layer], width, length, space))
    assert [fault.split(":")[0] for fault in faults] == expected, faults
