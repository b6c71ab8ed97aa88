import re

import numpy as np
import pytest

from phaseshifter import model_fit as fit
from signals import ROOT

FREQUENCY = np.linspace(2.0e9, 3.0e9, 101)

KNOWN = {
    "gm_buf": 8e-3, "r_buf": 120.0, "c_buf": 280e-15,
    "gm_1": 10e-3, "r_1": 150.0, "c_1": 640e-15, "cp_1": 80e-15,
    "gm_2": 11e-3, "r_2": 140.0, "c_2": 640e-15, "cp_2": 150e-15,
}


def chain_voltages(parameters):
    nodes = fit.filter_response(parameters, FREQUENCY)
    voltages = {"vin": np.ones(FREQUENCY.size, dtype=complex)}
    voltages.update({name: nodes[:, index] for index, name in enumerate(("vb", "vi1", "vq1", "vi2", "vq2"))})
    return voltages


# FILTER

def test_chain_fit_recovers_known_stages():
    fitted = fit.fit_chain(FREQUENCY, chain_voltages(KNOWN), 640e-15)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=0), name


def test_stage_gm_differences_are_kept_apart():
    swapped = dict(KNOWN, gm_1=KNOWN["gm_2"], gm_2=KNOWN["gm_1"])
    fitted = fit.fit_chain(FREQUENCY, chain_voltages(swapped), 640e-15)
    assert fitted["gm_1"] == pytest.approx(11e-3, rel=1e-6)
    assert fitted["gm_2"] == pytest.approx(10e-3, rel=1e-6)


def test_quadrature_of_fitted_filter():
    # at gm/C of both stages I and Q are 90 degrees apart and equal, whatever the load
    ideal = dict(KNOWN, gm_2=KNOWN["gm_1"], cp_1=0.0, cp_2=0.0)
    omega = ideal["gm_1"] / ideal["c_1"]
    nodes = fit.filter_response(ideal, [omega / (2 * np.pi)])
    ratio = nodes[0, 4] / nodes[0, 3]
    assert np.degrees(np.angle(ratio)) == pytest.approx(90.0, abs=1e-6)
    assert abs(ratio) == pytest.approx(1.0, rel=1e-9)
    assert fit.quadrature_error(KNOWN, FREQUENCY, chain_voltages(KNOWN))[0] < 1e-9


def test_garbled_chain_voltage_refused():
    voltages = chain_voltages(KNOWN)
    voltages["vi1"] = voltages["vi1"].copy()
    voltages["vi1"][7] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fit.fit_chain(FREQUENCY, voltages, 640e-15)


def test_inverted_input_gives_no_positive_buffer():
    voltages = chain_voltages(KNOWN)
    voltages["vin"] = -voltages["vin"]
    with pytest.raises(ValueError, match="gm_buf"):
        fit.fit_chain(FREQUENCY, voltages, 640e-15)


def test_unit_capacitance():
    current = 2j * np.pi * FREQUENCY * 159e-15
    assert fit.unit_capacitance(FREQUENCY, current) == pytest.approx(159e-15, rel=1e-12)
    with pytest.raises(ValueError, match="not that of a capacitor"):
        fit.unit_capacitance(FREQUENCY, current.imag + 0j)


NETLIST = """* test
.subckt other A B
X1 INP I1P cap_cmim w=99u l=99u
.ends other
.subckt ppf INP INN IP IN QP QN CM2 VGT VDDA VSS
{units}
Cw0 INP i1p 1e-16
.ends ppf
"""
BRANCHES = [("INP", "i1p"), ("INN", "i1n"), ("INN", "q1p"), ("INP", "q1n"),
            ("q1p", "IP"), ("q1n", "IN"), ("i1n", "QN"), ("i1p", "QP")]


def netlist(count=4, size="10.25u", skip=None):
    lines = []
    for index, (first, second) in enumerate(BRANCHES):
        if (first, second) == skip:
            continue
        for unit in range(count):
            lines.append(f"X{index}{unit} {second} {first} cap_cmim l={size} w={size}")
    return NETLIST.format(units="\n".join(lines))


def test_filter_units_from_netlist():
    assert fit.filter_units(netlist()) == (4, (10.25, 10.25))
    assert fit.filter_units(netlist(2, "5e-06")) == (2, (5.0, 5.0))


def test_filter_units_refuse_uneven_or_missing_branches():
    text = netlist() + ""
    text = text.replace("X00 i1p INP cap_cmim", "X00 i1p INP cap_cmim_removed")
    with pytest.raises(ValueError, match="differ in unit count"):
        fit.filter_units(text)
    with pytest.raises(ValueError, match="lacks capacitor branch"):
        fit.filter_units(netlist(skip=("i1p", "QP")))
    with pytest.raises(ValueError, match="more than one unit size"):
        fit.filter_units(netlist().replace("X71 QP i1p cap_cmim l=10.25u w=10.25u", "X71 QP i1p cap_cmim l=5u w=10.25u"))


# VECTOR CELL TABLE

def test_interpolation_is_linear_and_clamped():
    values = [0.0, 2.0, 3.0]
    assert fit.interpolate(values, 0.5, 0.25) == pytest.approx(1.0)
    assert fit.interpolate(values, 0.5, 0.75) == pytest.approx(2.5)
    assert fit.interpolate(values, 0.5, 5.0) == pytest.approx(3.0)
    assert fit.interpolate(values, 0.5, -1.0) == pytest.approx(0.0)


def synthetic_table(step=100e-6, tau=90e-15):
    currents = step * np.arange(fit.TABLE_POINTS)
    gm = currents / 0.0259 / (1 + currents / 4e-3)
    omega = 2 * np.pi * np.array([2.45e9])
    sweeps = [np.array([value / (1 + 1j * omega[0] * tau)]) for value in gm]
    return currents, gm, fit.gm_table(step, [2.45e9], sweeps)


def test_gm_table_recovers_magnitude_and_pole():
    currents, gm, table = synthetic_table()
    for point in range(1, fit.TABLE_POINTS):
        assert table[f"gm_{point:02d}"] == pytest.approx(gm[point], rel=1e-9)
        assert table[f"tau_{point:02d}"] == pytest.approx(90e-15, rel=1e-6)
    assert table["gm_00"] == 0.0
    assert table["gm_step"] == 100e-6
    assert fit.pair_gm(table, currents[5], [2.45e9])[0] == pytest.approx(gm[5] / (1 + 2j * np.pi * 2.45e9 * 90e-15))


def test_gm_table_refuses_falling_gm_and_missing_carrier():
    sweeps = [np.array([value]) for value in np.linspace(0, 1e-2, fit.TABLE_POINTS)]
    sweeps[4], sweeps[5] = sweeps[5], sweeps[4]
    with pytest.raises(ValueError, match="does not rise"):
        fit.gm_table(1e-4, [2.45e9], sweeps)
    with pytest.raises(ValueError, match="no point at the carrier"):
        fit.gm_table(1e-4, [2.4e9], [np.array([value]) for value in np.linspace(0, 1e-2, fit.TABLE_POINTS)])
    with pytest.raises(ValueError, match="expected 13"):
        fit.gm_table(1e-4, [2.45e9], sweeps[:-1])


# VECTOR CELL INPUT

def input_sweeps(capacitance=None, conductance=2.25e-4, frequency=(2.45e9,)):
    """One admittance sweep a magnitude: 108 fF falling to 105 fF at full scale, where one pair is off."""
    if capacitance is None:
        capacitance = np.append(np.linspace(108.4e-15, 107.2e-15, 31), 105.3e-15)
    omega = 2 * np.pi * np.asarray(frequency)
    return [conductance + 1j * omega * value for value in capacitance]


def test_input_table_known_answer():
    table = fit.input_table([2.4e9, 2.45e9, 2.5e9], input_sweeps(frequency=(2.4e9, 2.45e9, 2.5e9)))
    assert table["c_in_00"] * 1e15 == pytest.approx(108.4, abs=1e-9)
    assert table["c_in_31"] * 1e15 == pytest.approx(105.3, abs=1e-9)
    assert table["g_in_17"] == pytest.approx(2.25e-4, rel=1e-12)
    assert set(table) == set(fit.INPUT)
    load = fit.cell_load(table, 31, [1e9])
    assert load[0] == pytest.approx(2.25e-4 + 2j * np.pi * 1e9 * 105.3e-15)


def test_input_table_refuses_short_garbled_or_inductive_sweeps():
    with pytest.raises(ValueError, match="has 31 magnitudes, expected 32"):
        fit.input_table([2.45e9], input_sweeps()[:31])
    with pytest.raises(ValueError, match="no point at the carrier"):
        fit.input_table([2.4e9], input_sweeps())
    sweeps = input_sweeps()
    sweeps[4] = np.array([np.nan + 0j])
    with pytest.raises(ValueError, match="non-finite"):
        fit.input_table([2.45e9], sweeps)
    sweeps = input_sweeps()
    sweeps[9] = np.conj(sweeps[9])
    with pytest.raises(ValueError, match="not a capacitance"):
        fit.input_table([2.45e9], sweeps)


def test_chain_fit_takes_the_cells_off_the_second_stage():
    # the chain ran with the cells on, and the fit must give the filter's own cp_2 back
    loaded = dict(KNOWN, **fit.input_table([2.45e9], input_sweeps()))
    nodes = fit.filter_response(loaded, FREQUENCY, state=8)
    voltages = {"vin": np.ones(FREQUENCY.size, dtype=complex)}
    voltages.update({name: nodes[:, index] for index, name in enumerate(("vb", "vi1", "vq1", "vi2", "vq2"))})
    loads = (fit.cell_load(loaded, 22, FREQUENCY), fit.cell_load(loaded, 22, FREQUENCY))
    fitted = fit.fit_chain(FREQUENCY, voltages, 640e-15, loads)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=0), name
    # state 8 holds magnitude 22 in both cells, whose input is 107.52 fF
    unloaded = fit.fit_chain(FREQUENCY, voltages, 640e-15)
    assert unloaded["cp_2"] * 1e15 == pytest.approx(150 + 107.52, abs=0.01)
    assert fit.quadrature_error(dict(loaded, **fitted), FREQUENCY, voltages, state=8)[0] < 1e-6


# DAC

HALVES = [25e-6, 50e-6, 100e-6, 200e-6, 400e-6]


def dac_rows(halves=HALVES, chosen=775e-6):
    other = sum(halves)
    rows = [(0, chosen, other)]
    rows += [(1 << bit, chosen + half, other - half) for bit, half in enumerate(halves)]
    return rows


def test_dac_weights_known_answer():
    weights = fit.dac_weights(dac_rows(halves=[25e-6, 50e-6, 100e-6, 200e-6, 200e-6], chosen=575e-6))
    assert weights["dac_chosen"] == pytest.approx(575e-6)
    assert weights["dac_half_4"] == pytest.approx(200e-6)
    assert weights["dac_half_3"] == pytest.approx(200e-6)
    assert weights["dac_half_0"] == pytest.approx(25e-6)


def test_dac_weights_refuse_missing_repeated_and_inconsistent_rows():
    rows = dac_rows()
    with pytest.raises(ValueError, match=r"lack magnitude\(s\) \[8\]"):
        fit.dac_weights([row for row in rows if row[0] != 8])
    with pytest.raises(ValueError, match="measured twice"):
        fit.dac_weights(rows + [rows[2]])
    broken = list(rows)
    broken[3] = (4, rows[3][1], rows[3][2] + 50e-6)
    with pytest.raises(ValueError, match="bit 2"):
        fit.dac_weights(broken)


def test_tail_currents_follow_sign_and_magnitude():
    weights = fit.dac_weights(dac_rows())
    assert fit.tail_currents(weights, 0, 31) == pytest.approx((1550e-6, 0.0))
    assert fit.tail_currents(weights, 1, 31) == pytest.approx((0.0, 1550e-6))
    assert fit.tail_currents(weights, 0, 22) == pytest.approx((775e-6 + 550e-6, 225e-6))
    assert fit.tail_currents(weights, 1, 22) == pytest.approx((225e-6, 775e-6 + 550e-6))


# OUTPUT AND WHOLE MODEL

def whole_model(**changes):
    _, _, table = synthetic_table(step=sum(HALVES) * 2 / (fit.TABLE_POINTS - 1))
    parameters = dict(KNOWN, **table, **fit.dac_weights(dac_rows()))
    parameters.update(fit.input_table([2.45e9], input_sweeps()))
    parameters.update({"r_sum": 270.0, "c_sum": 200e-15, "gain_out": 2.2, "tau_out": 15e-12})
    parameters.update(changes)
    return parameters


def test_output_fit_recovers_known_load_and_stage():
    parameters = whole_model()
    voltages = chain_voltages(parameters)
    tails = fit.tail_currents(parameters, 0, 22) * 2
    weight = fit.cell_weight(parameters, 0, 22, FREQUENCY)
    s = 2j * np.pi * FREQUENCY
    voltages["vs"] = weight * (voltages["vi2"] + voltages["vq2"]) / (1 / 270.0 + s * 200e-15)
    voltages["vo"] = 2.2 * voltages["vs"] / (1 + s * 15e-12)
    fitted = fit.fit_output(parameters, FREQUENCY, voltages, tails)
    assert fitted["r_sum"] == pytest.approx(270.0, rel=1e-6)
    assert fitted["c_sum"] == pytest.approx(200e-15, rel=1e-6)
    assert fitted["gain_out"] == pytest.approx(2.2, rel=1e-6)
    assert fitted["tau_out"] == pytest.approx(15e-12, rel=1e-6)


def test_output_fit_refuses_tails_beyond_the_table():
    parameters = whole_model()
    voltages = chain_voltages(parameters)
    voltages["vs"] = voltages["vo"] = voltages["vi2"]
    top = parameters["gm_step"] * (fit.TABLE_POINTS - 1)
    with pytest.raises(ValueError, match="outside the Gm table"):
        fit.fit_output(parameters, FREQUENCY, voltages, (top * 1.1, 0.0, top / 2, top / 2))


def test_opposite_states_are_opposite_phasors():
    parameters = whole_model()
    for state in (0, 5, 16, 21):
        first = fit.model_response(parameters, FREQUENCY, state)
        second = fit.model_response(parameters, FREQUENCY, state + 32)
        assert np.allclose(second, -first, rtol=1e-12)


def test_quarter_turn_follows_the_filter():
    # state 16 is all Q and state 0 all I, so their ratio is the filter's Q over I, each under its own loads
    parameters = whole_model()
    ratio = fit.model_response(parameters, FREQUENCY, 16) / fit.model_response(parameters, FREQUENCY, 0)
    expected = fit.filter_response(parameters, FREQUENCY, 16)[:, 4] / fit.filter_response(parameters, FREQUENCY, 0)[:, 3]
    assert np.allclose(ratio, expected, rtol=1e-12)
    assert np.all(np.abs(np.degrees(np.angle(ratio)) - 90) < 5)


def test_idle_pair_load_turns_the_quarter_step():
    # with the full-scale cell's input 3 fF lighter, swapping I and Q loads must move state 16 against state 0
    parameters = whole_model()
    even = whole_model(**{f"c_in_{magnitude:02d}": 108e-15 for magnitude in range(fit.MAGNITUDES)})
    def quarter(values):
        return np.degrees(np.angle(fit.model_response(values, [2.45e9], 16) / fit.model_response(values, [2.45e9], 0)))[0]
    shift = quarter(parameters) - quarter(even)
    assert 0.05 < abs(shift) < 1.0


def test_model_declares_every_fitted_parameter():
    source = (ROOT / "model" / "phaseshifter.va").read_text()
    declared = re.findall(r"^\s*parameter\s+real\s+(\w+)", source, re.M)
    assert declared == list(fit.PARAMETERS)
