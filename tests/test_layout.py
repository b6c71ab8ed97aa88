import os
import shutil
import subprocess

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


@pytest.fixture(scope="module", params=sorted(DEVICES))
def build(request, tmp_path_factory):
    # the build's outcome, judged in each test so that a missing tool fails them rather than erroring
    cell = request.param
    klayout = shutil.which("klayout")
    if not klayout:
        return cell, None, "klayout is not installed, so the layout of %s cannot be built" % cell
    if "PDK_ROOT" not in os.environ:
        return cell, None, "PDK_ROOT is not set"
    path = tmp_path_factory.mktemp(cell) / (cell + ".gds")
    environment = dict(os.environ, LAYOUT_ROOT=str(ROOT), KLAYOUT_PATH=os.path.join(
        os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    environment[cell.upper() + "_GDS"] = str(path)
    result = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / (cell + ".py"))], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not path.exists():
        return cell, None, result.stdout + result.stderr
    return cell, path, ""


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
