import numpy as np
import pytest

from phaseshifter import model
from phaseshifter.phasor_table import HEADER, read_phasors, write_phasors

GRID = np.round(np.linspace(2.3e9, 2.7e9, 41))


# AGREEMENT

def test_agreement_known_answer():
    model_rms = np.full(GRID.size, 0.45)
    transistor_rms = np.full(GRID.size, 0.43)
    transistor_rms[12] = 0.25
    difference, where = model.agreement(GRID, model_rms, transistor_rms, GRID)
    assert difference == pytest.approx(0.20)
    assert where == GRID[12]


@pytest.mark.parametrize("worst", [0, 40])
def test_agreement_worst_at_either_end_and_either_sign(worst):
    model_rms = np.full(GRID.size, 0.50)
    transistor_rms = np.full(GRID.size, 0.48)
    transistor_rms[worst] = 0.80
    transistor_rms[40 - worst] = 0.30
    difference, where = model.agreement(GRID, model_rms, transistor_rms, GRID)
    assert difference == pytest.approx(0.30)
    assert where == GRID[worst]
    swapped, _ = model.agreement(GRID, transistor_rms, model_rms, GRID)
    assert swapped == pytest.approx(0.30)


def test_agreement_ignores_points_outside_the_band():
    grid = np.round(np.linspace(2.0e9, 3.0e9, 101))
    model_rms = np.full(grid.size, 0.4)
    transistor_rms = np.full(grid.size, 0.4)
    transistor_rms[0] = 3.0
    transistor_rms[50] = 0.5
    difference, where = model.agreement(grid, model_rms, transistor_rms, grid)
    assert difference == pytest.approx(0.1)
    assert where == grid[50]


def test_agreement_refuses_different_grids():
    with pytest.raises(ValueError, match="different frequency grids"):
        model.agreement(GRID, np.zeros(41), np.zeros(41), GRID + 10e6)
    with pytest.raises(ValueError, match="different frequency grids"):
        model.agreement(GRID, np.zeros(41), np.zeros(40), GRID[:-1])


# STATE BY STATE

def shifter(frequency=GRID):
    states = np.arange(64)[:, np.newaxis]
    return 3.9 * np.exp(1j * np.radians(states * 5.625 - frequency[np.newaxis, :] * 1e-9 * 40))


def test_state_difference_known_answer():
    reference = shifter()
    transfers = reference.copy()
    transfers[21, 7] *= np.exp(1j * np.radians(0.15))
    transfers[40, 30] *= 10 ** (0.02 / 20)
    phase, state, where, amplitude, amplitude_state, amplitude_where = model.state_difference(
        GRID, transfers, reference, GRID)
    assert phase == pytest.approx(0.15, abs=1e-9)
    assert (state, where) == (21, GRID[7])
    # a gain step moves the mean over 64 states by a 64th of itself
    assert amplitude == pytest.approx(0.02 * 63 / 64, abs=1e-9)
    assert (amplitude_state, amplitude_where) == (40, GRID[30])


def test_state_difference_of_state_zero_moves_every_step():
    reference = shifter()
    transfers = reference.copy()
    transfers[0] *= np.exp(1j * np.radians(-0.2))
    phase, state, _, amplitude, _, _ = model.state_difference(GRID, transfers, reference, GRID)
    assert phase == pytest.approx(0.2, abs=1e-9)
    assert state > 0
    assert amplitude < 1e-9


def test_common_phase_and_gain_make_no_difference():
    reference = shifter()
    transfers = 2.5 * np.exp(1j * np.radians(33.0)) * reference
    figures = model.state_difference(GRID, transfers, reference, GRID)
    assert figures[0] < 1e-9 and figures[3] < 1e-9


@pytest.mark.parametrize("first, second", [((5, 3, 0.3), (50, 38, 0.1)), ((5, 3, 0.1), (50, 38, 0.3))])
def test_state_difference_worst_in_both_orders(first, second):
    reference = shifter()
    transfers = reference.copy()
    for state, column, degrees in (first, second):
        transfers[state, column] *= np.exp(1j * np.radians(degrees))
    worst = max((first, second), key=lambda entry: entry[2])
    for one, other in ((transfers, reference), (reference, transfers)):
        phase, state, where, *_ = model.state_difference(GRID, one, other, GRID)
        assert phase == pytest.approx(0.3, abs=1e-9)
        assert (state, where) == (worst[0], GRID[worst[1]])


def test_state_difference_wraps_across_half_a_turn():
    reference = shifter()
    reference[16] = -3.9 * np.exp(-1j * np.radians(GRID * 1e-9 * 40))
    transfers = reference.copy()
    transfers[16] *= np.exp(1j * np.radians(0.1))
    assert model.state_difference(GRID, transfers, reference, GRID)[0] == pytest.approx(0.1, abs=1e-9)


def test_state_difference_ignores_points_outside_the_band():
    grid = np.round(np.linspace(2.0e9, 3.0e9, 101))
    reference = shifter(grid)
    transfers = reference.copy()
    transfers[9, 0] *= np.exp(1j * np.radians(5.0))
    transfers[9, 50] *= np.exp(1j * np.radians(0.05))
    phase, state, where, *_ = model.state_difference(grid, transfers, reference, grid)
    assert phase == pytest.approx(0.05, abs=1e-9)
    assert where == grid[50]


@pytest.mark.parametrize("change, message", [
    (lambda values: values[:63], "shape"),
    (lambda values: values[:, :40], "shape"),
    (lambda values: np.where(np.arange(41) == 3, np.nan, values), "non-finite"),
    (lambda values: np.where(np.arange(64)[:, np.newaxis] == 12, 0, values), "zero"),
])
def test_state_difference_refuses_missing_or_garbled_sweeps(change, message):
    reference = shifter()
    with pytest.raises(ValueError, match=message):
        model.state_difference(GRID, change(reference.copy()), reference, GRID)
    with pytest.raises(ValueError, match=message):
        model.state_difference(GRID, reference, change(reference.copy()), GRID)


def test_state_difference_refuses_different_grids():
    with pytest.raises(ValueError, match="different frequency grids"):
        model.state_difference(GRID, shifter(), shifter(), GRID + 10e6)


def test_code_table_against_an_exact_shifter():
    # the quantised table's own phase and amplitude steps, with state 0 and the mean as references
    table = model.code_table(GRID)
    assert table.shape == (64, 41)
    assert table[0, 0] == 31 and table[16, 5] == 31j and table[8, 40] == 22 + 22j
    phase, state, _, amplitude, _, _ = model.state_difference(GRID, table, shifter(), GRID)
    angles = np.degrees(np.angle(table[:, 0])) - 5.625 * np.arange(64)
    assert phase == pytest.approx(np.max(np.abs((angles + 180) % 360 - 180)), abs=1e-9)
    assert 0.5 < phase < 1.5 and 0.05 < amplitude < 0.2


# BAND

def band_curve():
    grid = np.round(np.linspace(2.0e9, 3.0e9, 101))
    return grid, 0.4 + 8 * ((grid - 2.45e9) / 1e9) ** 2


def test_band_edges_known_answer():
    grid, curve = band_curve()
    # 0.4 + 8 x^2 = 2.5 at x = 0.512 GHz, past the sweep start and before its end
    assert model.band_within(grid, curve) == (2.0e9, 2.96e9, True, False)
    # 0.4 + 8 x^2 = 1.0 at x = 0.274 GHz
    low, high, low_open, high_open = model.band_within(grid, curve, limit=1.0)
    assert (low, high) == pytest.approx((2.18e9, 2.72e9))
    assert not low_open and not high_open


def test_band_stops_at_the_first_crossing_on_each_side():
    grid, curve = band_curve()
    curve[60] = 3.0
    low, high, _, high_open = model.band_within(grid, curve)
    assert high == pytest.approx(2.59e9)
    assert not high_open
    curve = curve[::-1].copy()
    low, high, low_open, _ = model.band_within(grid, curve)
    assert low == pytest.approx(2.41e9)
    assert not low_open


def test_band_refused_when_the_carrier_misses():
    grid, curve = band_curve()
    with pytest.raises(ValueError, match="at the carrier"):
        model.band_within(grid, curve + 3.0)


# PHASOR FILE

def phasors():
    states = np.arange(64)[:, np.newaxis]
    return 3.9 * np.exp(1j * np.radians(states * 5.625 - GRID[np.newaxis, :] * 1e-9 * 40))


def test_phasor_file_round_trip(tmp_path):
    path = tmp_path / "model_phasors.csv"
    write_phasors(path, GRID, phasors())
    lines = path.read_text().splitlines()
    assert lines[0] == "frequency_hz,state,real,imag"
    assert len(lines) == 1 + 64 * 41
    assert lines[1].startswith("2300000000,0,")
    assert lines[2].startswith("2300000000,1,")
    frequency, found = read_phasors(path)
    assert np.allclose(frequency, GRID, rtol=0, atol=1.0)
    assert np.allclose(found.T, phasors(), rtol=1e-8)
    assert np.degrees(np.angle(found[0, 16] / found[0, 0])) == pytest.approx(90.0, abs=1e-6)


def test_phasor_file_in_any_row_order(tmp_path):
    path = tmp_path / "shuffled.csv"
    write_phasors(path, GRID, phasors())
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    _, found = read_phasors(path)
    assert np.allclose(found.T, phasors(), rtol=1e-8)


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["frequency,state,re,im"] + lines[1:], "header is"),
    (lambda lines: lines[:-1], "grid unlike"),
    (lambda lines: lines[:1000], "grid unlike|short of"),
    (lambda lines: lines + [lines[5]], "given twice"),
    (lambda lines: lines[:5] + ["2300000000,7,0.1"] + lines[6:], "3 fields"),
    (lambda lines: lines[:5] + ["2300000000,4,0.1,x"] + lines[6:], "is not a number"),
    (lambda lines: lines[:5] + ["2300000000,64,0.1,0.1"] + lines[6:], "state 64 is outside"),
    (lambda lines: lines[:5] + ["2300000000,4,nan,0.1"] + lines[6:], "non-finite"),
    (lambda lines: lines[:1], "no data rows"),
])
def test_garbled_phasor_file_refused(tmp_path, change, message):
    path = tmp_path / "model_phasors.csv"
    write_phasors(path, GRID, phasors())
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError, match=message):
        read_phasors(path)


def test_missing_phasor_file_refused(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_phasors(tmp_path / "model_phasors.csv")


def test_phasor_writer_refuses_a_missing_state(tmp_path):
    with pytest.raises(ValueError, match="shape"):
        write_phasors(tmp_path / "model_phasors.csv", GRID, phasors()[:63])
    assert HEADER == "frequency_hz,state,real,imag"
