import math
import subprocess
import sys

import numpy as np
import pytest

from phaseshifter import beam
from signals import ROOT, write_wrdata

CASES = ROOT / "tests" / "cases"
GRID = np.round(np.linspace(2.3e9, 2.7e9, 41))
CARRIER_ROW = 15
ODD = np.arange(64) % 2


def write_phasors(path, phasors, frequency=GRID, reverse=False):
    rows = [f"{hz:.10g},{state},{value.real:.12g},{value.imag:.12g}\n"
            for hz, values in zip(frequency, phasors) for state, value in enumerate(values)]
    if reverse:
        rows.reverse()
    path.write_text("frequency_hz,state,real,imag\n" + "".join(rows))
    return path


def with_phase_error(error_deg, frequency=GRID):
    """Ideal phasors with a phase error a state, broadcast against frequency."""
    return beam.ideal_phasors(frequency) * np.exp(1j * np.radians(error_deg))


# ARRAY GEOMETRY

def test_element_states_at_30_degrees():
    assert beam.element_states(30.0).tolist() == [[0, 48, 32, 16]]
    assert beam.element_states(-30.0).tolist() == [[0, 16, 32, 48]]


@pytest.mark.parametrize("progressive_deg, frequency, expected_deg", [
    (-90.0, 2.45e9, 30.0),
    (-90.0, 2.3e9, math.degrees(math.asin(0.5 * 2.45 / 2.3))),
    (-45.0, 2.45e9, math.degrees(math.asin(0.25))),
    (-45.0, 1.225e9, 30.0),
    (60.0, 2.7e9, math.degrees(math.asin(-(60 / 180) * 2.45 / 2.7))),
])
def test_progressive_phase_points_at_known_angle(progressive_deg, frequency, expected_deg):
    weights = np.exp(1j * np.radians(progressive_deg) * np.arange(4))
    assert beam.beam_direction(weights, frequency) == pytest.approx(expected_deg, abs=1e-9)
    assert beam.beam_direction(weights[::-1], frequency) == pytest.approx(-expected_deg, abs=1e-9)


def test_peak_refinement_against_dense_scan():
    generator = np.random.default_rng(7)
    steer = np.array([-52.0, -17.5, 4.0, 33.0, 58.5])
    states = beam.element_states(steer)
    weights = np.exp(1j * np.radians(states * 5.625 + generator.normal(0, 3, states.shape)))
    weights *= 10 ** (generator.normal(0, 0.3, states.shape) / 20)
    found = beam.beam_direction(weights, 2.6e9)
    for row, angle in zip(weights, found):
        dense = np.linspace(angle - 0.05, angle + 0.05, 100001)
        psi = np.pi * 2.6 / 2.45 * np.sin(np.radians(dense))
        power = np.abs(np.exp(1j * np.outer(psi, np.arange(4))) @ row) ** 2
        assert dense[np.argmax(power)] == pytest.approx(angle, abs=2e-6)


# SHIFTER ERRORS

def test_ideal_shifter_gives_no_error(tmp_path):
    result = beam.analyse(*beam.read_phasors(write_phasors(tmp_path / "ideal.csv", beam.ideal_phasors(GRID))))
    assert np.max(np.abs(result["error_deg"])) < 1e-9
    assert result["figures"]["worst_pointing_error_deg"] < 1e-9

    # a phase shifter keeps its phase over frequency, so the beam moves out below the carrier and in above it
    steer = result["steer_deg"]
    at_30 = int(np.argmin(np.abs(steer - 30.0)))
    squint = result["squint_deg"][:, at_30]
    assert squint[0] == pytest.approx(math.degrees(math.asin(0.5 * 2.45 / 2.3)) - 30, abs=1e-9)
    assert squint[-1] == pytest.approx(math.degrees(math.asin(0.5 * 2.45 / 2.7)) - 30, abs=1e-9)
    assert abs(result["squint_deg"][CARRIER_ROW]).max() < 0.6
    assert result["figures"]["worst_squint_deg"] == pytest.approx(8.497, abs=0.01)


def test_common_phase_and_gain_do_not_steer():
    common = 3.0 * np.exp(1j * np.radians(2 * np.pi * GRID / 1e9))[:, np.newaxis]
    result = beam.analyse(GRID, common * beam.ideal_phasors(GRID))
    assert np.max(np.abs(result["error_deg"])) < 1e-9


def test_reversed_state_order_mirrors_the_beam():
    steer = beam.steering_angles()
    ideal = beam.pointing(beam.ideal_phasors(GRID), GRID, steer)
    reversed_states = np.conj(beam.ideal_phasors(GRID))
    mirrored = beam.pointing(reversed_states, GRID, steer)
    assert np.allclose(mirrored, -ideal, atol=1e-9)
    assert np.allclose(mirrored, ideal[:, ::-1], atol=1e-9)
    assert np.max(np.abs(ideal)) > 60


def test_odd_state_phase_error_moves_beam_by_its_slope():
    result = beam.analyse(GRID, with_phase_error(2.0 * ODD))
    error = result["error_deg"][CARRIER_ROW]
    steer = result["steer_deg"]

    # first order: the beam follows the least-squares slope of the element phase errors
    states = beam.element_states(steer)
    offset = np.arange(4) - 1.5
    slope = -np.sum(np.radians(2.0 * (states % 2)) * offset, axis=1) / np.sum(offset ** 2)
    ideal = beam.pointing(beam.ideal_phasors(GRID), GRID, steer)[CARRIER_ROW]
    expected = np.degrees(slope / (np.pi * np.cos(np.radians(ideal))))

    clear = np.abs(expected) > 0.1
    assert clear.sum() > 50
    assert np.allclose(error[clear], expected[clear], rtol=0.03)
    assert np.max(np.abs(error[~clear])) < 0.15
    assert result["figures"]["worst_pointing_error_deg"] == pytest.approx(0.697, abs=0.005)


# WORST SEARCHES

def test_worst_of_in_both_orders():
    frequency = np.array([2.3e9, 2.5e9, 2.7e9])
    steer = np.array([-60.0, 0.0, 60.0])
    values = np.array([[0.1, 0.0, 0.0], [0.0, -0.4, 0.0], [0.0, 0.0, 0.3]])
    assert beam.worst_of(values, frequency, steer) == (0.4, 2.5e9, 0.0)
    assert beam.worst_of(values[::-1, ::-1], frequency[::-1], steer[::-1]) == (0.4, 2.5e9, 0.0)
    values[0, 0] = -0.5
    assert beam.worst_of(values, frequency, steer) == (0.5, 2.3e9, -60.0)
    assert beam.worst_of(values[::-1, ::-1], frequency[::-1], steer[::-1]) == (0.5, 2.3e9, -60.0)


@pytest.mark.parametrize("low_deg, high_deg, worst_ghz", [(2.0, 1.0, 2.3), (1.0, 2.0, 2.7)])
def test_worst_frequency_follows_larger_error(low_deg, high_deg, worst_ghz):
    error = np.zeros((len(GRID), 64))
    error[0] = low_deg * ODD
    error[-1] = high_deg * ODD
    figures = beam.analyse(GRID, with_phase_error(error))["figures"]
    assert figures["worst_pointing_error_freq_ghz"] == pytest.approx(worst_ghz)
    assert figures["worst_pointing_error_deg"] > 0.3


def test_row_order_does_not_matter(tmp_path):
    phasors = with_phase_error(2.0 * ODD)
    forward = beam.analyse(*beam.read_phasors(write_phasors(tmp_path / "forward.csv", phasors)))
    backward = beam.analyse(*beam.read_phasors(write_phasors(tmp_path / "backward.csv", phasors, reverse=True)))
    assert forward["figures"] == backward["figures"]


# PHASOR FILE CHECKS

@pytest.mark.parametrize("case, message", [
    ("beam_truncated.csv", "no newline, the file is truncated"),
    ("beam_garbled_number.csv", r":4: real '0.9x9' is not a number"),
    ("beam_garbled_nan.csv", r":3: non-finite value real 'nan'"),
    ("beam_garbled_header.csv", ":1: header is 'frequency,state,real,imag'"),
    ("beam_garbled_columns.csv", ":3: 3 fields, expected 4"),
    ("beam_garbled_state.csv", ":2: state '0.5' is not an integer"),
])
def test_garbled_files_refused(case, message):
    with pytest.raises(ValueError, match=case + ".*" + message):
        beam.read_phasors(CASES / case)


def test_missing_file_refused(tmp_path):
    with pytest.raises(ValueError, match="absent.csv: no such file"):
        beam.read_phasors(tmp_path / "absent.csv")


def test_file_cut_at_a_line_lacks_states(tmp_path):
    path = write_phasors(tmp_path / "cut.csv", beam.ideal_phasors(GRID))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) - 70]))
    with pytest.raises(ValueError, match="cut.csv: state 58 has a frequency grid unlike that of state 0"):
        beam.read_phasors(path)
    path.write_text("".join(lines[:1 + 40 * 64]))
    with pytest.raises(ValueError, match="cut.csv: frequencies cover 2.3 to 2.69 GHz, short of 2.3 to 2.7 GHz"):
        beam.read_phasors(path)


def test_missing_state_refused(tmp_path):
    path = write_phasors(tmp_path / "missing.csv", beam.ideal_phasors(GRID))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if ",17," not in line))
    with pytest.raises(ValueError, match=r"missing.csv: no rows for state\(s\) 17"):
        beam.read_phasors(path)


def test_repeated_row_refused(tmp_path):
    path = write_phasors(tmp_path / "repeated.csv", beam.ideal_phasors(GRID))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines + [lines[5]]))
    with pytest.raises(ValueError, match=r"repeated.csv: state 4 at 2.3 GHz is given twice \(line 6 and line 2626\)"):
        beam.read_phasors(path)


def test_unequal_grids_refused(tmp_path):
    path = write_phasors(tmp_path / "grid.csv", beam.ideal_phasors(GRID))
    text = path.read_text().replace("2450000000,9,", "2451000000,9,")
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(ValueError, match="grid.csv: state 9 has a frequency grid unlike that of state 0"):
        beam.read_phasors(path)


def test_narrow_band_refused(tmp_path):
    narrow = np.round(np.linspace(2.35e9, 2.7e9, 36))
    path = write_phasors(tmp_path / "narrow.csv", beam.ideal_phasors(narrow), frequency=narrow)
    with pytest.raises(ValueError, match="narrow.csv: frequencies cover 2.35 to 2.7 GHz"):
        beam.read_phasors(path)


def test_wide_sweep_is_cut_to_band(tmp_path):
    wide = np.round(np.linspace(2.2e9, 2.8e9, 61))
    frequency, phasors = beam.read_phasors(write_phasors(tmp_path / "wide.csv", beam.ideal_phasors(wide), wide))
    assert frequency[0] == 2.3e9 and frequency[-1] == 2.7e9
    assert phasors.shape == (41, 64)


def write_states_folder(folder, phasors):
    for state in range(64):
        write_wrdata(folder / f"ac_{state:02d}.txt", "frequency", GRID, [("h", phasors[:, state])])
    return folder


def test_states_folder_reads_as_csv(tmp_path):
    phasors = 4.0 * with_phase_error(2.0 * ODD)
    folder = write_states_folder(tmp_path, phasors)
    frequency, found = beam.read_phasors(folder)
    assert np.allclose(frequency, GRID) and np.allclose(found, phasors, rtol=1e-7)
    (folder / "ac_33.txt").unlink()
    with pytest.raises(ValueError, match="ac_33.txt: no such file"):
        beam.read_phasors(folder)


# COMMAND LINE

def run_beam(*arguments):
    return subprocess.run([sys.executable, "-m", "phaseshifter.beam", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures_and_table(tmp_path):
    path = write_phasors(tmp_path / "odd.csv", with_phase_error(2.0 * ODD))
    table = tmp_path / "beam.txt"
    result = run_beam(path, "--table", table)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == [
        "worst_pointing_error_deg", "worst_pointing_error_freq_ghz", "worst_pointing_error_steer_deg",
        "rms_pointing_error_deg", "worst_squint_deg", "worst_squint_freq_ghz", "worst_squint_steer_deg"]
    assert float(figures["worst_pointing_error_deg"]) == pytest.approx(0.697, abs=0.005)

    lines = table.read_text().splitlines()
    assert lines[0].startswith("Generated by python3 -m phaseshifter.beam")
    rows = [line.split() for line in lines[4:10]]
    assert [float(row[0]) for row in rows] == [2.3, 2.4, 2.45, 2.5, 2.6, 2.7]
    assert max(float(row[1]) for row in rows) == pytest.approx(float(figures["worst_pointing_error_deg"]), abs=1e-4)


def test_command_fails_on_truncated_file():
    result = run_beam(CASES / "beam_truncated.csv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "beam: " in result.stderr and "beam_truncated.csv" in result.stderr


# FOUR CHANNELS

def test_one_set_in_every_channel_is_the_single_case():
    phasors = with_phase_error(2.0 * ODD)
    single = beam.analyse(GRID, phasors)
    shared = beam.analyse(GRID, [phasors] * 4)
    assert np.array_equal(single["error_deg"], shared["error_deg"])


@pytest.mark.parametrize("offset_deg", [2.0, -2.0])
def test_progressive_channel_offsets_move_the_beam_by_known_angle(offset_deg):
    # an extra phase of n delta on element n shifts psi by -delta, so sin(theta) moves by delta / (pi f / f0)
    channels = [beam.ideal_phasors(GRID) * np.exp(1j * np.radians(offset_deg * element)) for element in range(4)]
    result = beam.analyse(GRID, channels)
    ideal = result["steer_deg"] + result["squint_deg"]
    shift = (offset_deg / 180.0) * (2.45e9 / GRID)[:, np.newaxis]
    expected = np.degrees(np.arcsin(np.sin(np.radians(ideal)) - shift)) - ideal
    assert np.allclose(result["error_deg"], expected, atol=1e-7)
    at_zero = int(np.argmin(np.abs(result["steer_deg"])))
    assert result["error_deg"][CARRIER_ROW, at_zero] == pytest.approx(-math.degrees(math.asin(offset_deg / 180)), abs=1e-7)


def test_calibration_removes_each_channel_offset_and_keeps_its_spread():
    offsets = [(1.0, 0.0), (1.3, 4.0), (0.8, -7.0), (1.1, 11.0)]
    channels = [gain * np.exp(1j * np.radians(phase)) * beam.ideal_phasors(GRID) for gain, phase in offsets]
    assert beam.analyse(GRID, channels)["figures"]["worst_pointing_error_deg"] > 1.0
    calibrated = beam.calibrated(channels, GRID)
    assert beam.analyse(GRID, calibrated)["figures"]["worst_pointing_error_deg"] < 1e-9
    assert np.allclose(calibrated[2], beam.ideal_phasors(GRID), atol=1e-12)

    # element 0 always sits in state 0, so the spread goes on element 1
    spread = channels[:1] + [with_phase_error(2.0 * ODD) * 1.7 * np.exp(1j * 0.3)] + channels[2:]
    figures = beam.analyse(GRID, beam.calibrated(spread, GRID))["figures"]
    assert figures["worst_pointing_error_deg"] > 0.1


def test_calibration_is_made_at_the_carrier_only():
    # a channel whose phase drifts over the band keeps the drift after calibration
    drift = np.exp(1j * np.radians(np.linspace(-1.0, 1.0, GRID.size)))[:, np.newaxis]
    calibrated = beam.calibrated([beam.ideal_phasors(GRID) * drift] * 4, GRID)
    assert np.degrees(np.angle(calibrated[0][0, 0])) == pytest.approx(-1.0 - np.degrees(np.angle(drift[CARRIER_ROW, 0])))
    assert np.degrees(np.angle(calibrated[0][CARRIER_ROW, 0])) == pytest.approx(0.0, abs=1e-12)


def test_wrong_channels_refused():
    phasors = beam.ideal_phasors(GRID)
    with pytest.raises(ValueError, match="3 channels given"):
        beam.analyse(GRID, [phasors] * 3)
    with pytest.raises(ValueError, match="different frequency grids"):
        beam.analyse(GRID, [phasors] * 3 + [phasors[:-1]])
    with pytest.raises(ValueError, match=r"\(frequency, 64\)"):
        beam.analyse(GRID, [phasors] * 3 + [phasors[:, :32]])
