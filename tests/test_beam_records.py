import subprocess
import sys

import numpy as np
import pytest

from phaseshifter import beam, beam_records
from phaseshifter.phasor_table import write_phasors
from signals import ROOT, write_wrdata

GRID = np.array([2.3e9, 2.4e9, 2.45e9, 2.5e9, 2.6e9, 2.7e9])
ODD = np.arange(64) % 2


def offset_channels(offsets_deg):
    return [beam.ideal_phasors(GRID) * np.exp(1j * np.radians(offset)) for offset in offsets_deg]


# WORST ASSIGNMENT

def test_offset_channel_is_worst_on_an_end_element():
    # a channel offset tilts the element phases most when it sits at an end of the array
    channels = offset_channels([0.0, 0.0, 3.0, 0.0])
    result, order = beam_records.worst_assignment(GRID, channels)
    assert order.index(2) in (0, 3)
    middle = beam.analyse(GRID, [channels[index] for index in (0, 2, 1, 3)])
    end = beam.analyse(GRID, [channels[index] for index in (2, 0, 1, 3)])
    assert middle["figures"]["worst_pointing_error_deg"] < 0.6 * end["figures"]["worst_pointing_error_deg"]
    assert result["figures"]["worst_pointing_error_deg"] == pytest.approx(end["figures"]["worst_pointing_error_deg"], rel=0.05)


@pytest.mark.parametrize("offsets", [[0.0, 1.0, -2.0, 0.5], [0.5, -2.0, 1.0, 0.0]])
def test_worst_assignment_in_both_orders(offsets):
    result, order = beam_records.worst_assignment(GRID, offset_channels(offsets))
    placed = [offsets[index] for index in order]
    again = beam.analyse(GRID, offset_channels(placed))
    assert result["figures"]["worst_pointing_error_deg"] == again["figures"]["worst_pointing_error_deg"]
    reference, _ = beam_records.worst_assignment(GRID, offset_channels([0.0, 1.0, -2.0, 0.5]))
    assert result["figures"]["worst_pointing_error_deg"] == pytest.approx(
        reference["figures"]["worst_pointing_error_deg"], abs=1e-12)
    # the largest spread of offsets, -2 to 1 degrees, sits across the two ends
    assert {placed[0], placed[-1]} == {-2.0, 1.0}


def records(first, second):
    def entry(corner, value):
        return (corner, "samples", {"figures": {"worst_pointing_error_deg": value}}, None)
    return [entry("tt", first), entry("fast_hot", second)]


@pytest.mark.parametrize("first, second, corner", [(0.3, 0.5, "fast_hot"), (0.5, 0.3, "tt")])
def test_worst_case_in_both_orders(first, second, corner):
    assert beam_records.worst_case(records(first, second))[0] == corner
    assert beam_records.worst_case(records(first, second)[::-1])[0] == corner


# RUN FOLDERS

def write_runs(root, samples=4, spread=(0.0, 1.0, -1.5, 0.5)):
    model_folder = root / "model" / "spec" / "model_band" / "tt"
    model_folder.mkdir(parents=True)
    wide = np.concatenate([[2.0e9], GRID, [3.0e9]])
    write_phasors(model_folder / "model_phasors.csv", wide, beam.ideal_phasors(wide).T)
    runs = {"tt": beam.ideal_phasors(GRID) * np.exp(1j * np.radians(1.0 * ODD))}
    for sample in range(1, samples + 1):
        runs[f"tt_sample_{sample}"] = 3.0 * beam.ideal_phasors(GRID) * np.exp(1j * np.radians(spread[sample - 1]))
    for name, phasors in runs.items():
        folder = root / "states" / "spec" / "states" / name
        folder.mkdir(parents=True)
        for state in range(64):
            write_wrdata(folder / f"ac_{state:02d}.txt", "frequency", GRID, [("h", phasors[:, state])])
    return root / "model", root / "states"


def test_corner_cases_known_answers(tmp_path):
    model_run, states_run = write_runs(tmp_path)
    cases = {kind: (result, order) for kind, result, order in beam_records.corner_cases(model_run, states_run, "tt")}
    assert list(cases) == ["model", "transistors", "samples", "samples_calibrated"]
    assert cases["model"][0]["figures"]["worst_pointing_error_deg"] < 1e-9
    assert cases["transistors"][0]["figures"]["worst_pointing_error_deg"] > 0.1
    assert cases["samples"][0]["figures"]["worst_pointing_error_deg"] > 0.3
    # the state files carry nine digits
    assert cases["samples_calibrated"][0]["figures"]["worst_pointing_error_deg"] < 1e-6
    assert cases["model"][1] is None and sorted(cases["samples"][1]) == [0, 1, 2, 3]


def test_missing_sample_fails(tmp_path):
    model_run, states_run = write_runs(tmp_path, samples=3)
    with pytest.raises(ValueError, match="tt_sample_4: no such file"):
        beam_records.corner_cases(model_run, states_run, "tt")


def test_missing_state_file_fails(tmp_path):
    model_run, states_run = write_runs(tmp_path)
    (states_run / "spec" / "states" / "tt_sample_2" / "ac_40.txt").unlink()
    with pytest.raises(ValueError, match="ac_40.txt: no such file"):
        beam_records.corner_cases(model_run, states_run, "tt")


def test_garbled_model_phasors_fail(tmp_path):
    model_run, states_run = write_runs(tmp_path)
    path = model_run / "spec" / "model_band" / "tt" / "model_phasors.csv"
    path.write_text(path.read_text().replace("2450000000,3,", "2450000000,x,"))
    with pytest.raises(ValueError, match="state 'x' is not an integer"):
        beam_records.corner_cases(model_run, states_run, "tt")


# COMMAND LINE

def run_records(*arguments):
    return subprocess.run([sys.executable, "-m", "phaseshifter.beam_records", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_writes_every_case(tmp_path):
    model_run, states_run = write_runs(tmp_path)
    table = tmp_path / "beam.txt"
    result = run_records("--model", model_run, "--states", states_run, "--corners", "tt", "--table", table)
    assert result.returncode == 0, result.stderr
    lines = table.read_text().splitlines()
    assert lines[0].startswith("Generated by python3 -m phaseshifter.beam_records")
    rows = [line.split() for line in lines if line.startswith("tt ")]
    assert [row[1] for row in rows] == ["model", "transistors", "samples", "samples_calibrated"]
    worst = max(float(row[2]) for row in rows)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["worst_pointing_error_deg"]) == pytest.approx(worst, abs=1e-4)
    assert figures["worst_case"] == "tt samples"


def test_command_fails_on_a_missing_corner(tmp_path):
    model_run, states_run = write_runs(tmp_path)
    table = tmp_path / "beam.txt"
    result = run_records("--model", model_run, "--states", states_run, "--corners", "tt,fast_hot", "--table", table)
    assert result.returncode != 0
    assert "fast_hot" in result.stderr and "no such file" in result.stderr
    assert not table.exists()


def test_model_on_another_grid_fails(tmp_path):
    model_run, states_run = write_runs(tmp_path)
    moved = np.where(GRID == 2.45e9, 2.46e9, GRID)
    write_phasors(model_run / "spec" / "model_band" / "tt" / "model_phasors.csv", moved, beam.ideal_phasors(moved).T)
    with pytest.raises(ValueError, match="different frequency grids"):
        beam_records.corner_cases(model_run, states_run, "tt")
