import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from phaseshifter import CARRIER_HZ
from phaseshifter import model_decks as decks
from phaseshifter import model_fit as fit
from phaseshifter.codes import code, ideal_vector
from phaseshifter.errors import BAND_HZ, FREQUENCY_TOLERANCE_HZ, STATES, extract, state_errors, wrap_deg
from phaseshifter.files import complex_vector, read_rows, read_wrdata
from phaseshifter.phasor_table import write_phasors

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "phaseshifter.va"
PHASE_LIMIT_DEG = 2.5

# Python and Verilog-A solve the same network, so they must agree to rounding.
CROSS_CHECK_DEG, CROSS_CHECK_DB = 0.01, 0.001

_FAILURE = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                      r"timestep too small|unable to (find|open)|no such command|unknown parameter|"
                      r"unknown model type|undefined parameter", re.I | re.M)


class BenchError(Exception):
    pass


# RUNS

def simulate(folder, name, text):
    """Write a deck into folder and run it in batch mode; a failed run raises BenchError."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if _FAILURE.search(line)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {folder / (name + '.log')}")


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "phaseshifter.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed to compile {MODEL_SOURCE.name}, see {folder / 'openvaf.log'}")
    return target


def _single_row(path, names):
    vectors = read_wrdata(path)
    for name in names:
        if name not in vectors:
            raise ValueError(f"{path}: no vector '{name}'")
        if vectors[name].size != 1:
            raise ValueError(f"{path}: vector '{name}' has {vectors[name].size} values, expected one")
    return {name: float(vectors[name][0]) for name in names}


# BLOCK SIMULATIONS

def block_parameters(folder, header, netlist):
    """Every model parameter from the block simulations at this corner, and the fit residual of the filter."""
    units, size = fit.filter_units(Path(netlist).read_text())

    simulate(folder, "chain", decks.chain_deck(header, netlist, ROOT, size))
    chain = read_wrdata(folder / "chain_ac.txt")
    frequency = chain["frequency"]
    for name in ("vin", "vb", "vi1", "vq1", "vi2", "vq2", "vs", "vo", "iunit"):
        if name not in chain:
            raise ValueError(f"{folder / 'chain_ac.txt'}: no vector '{name}'")
    bias = _single_row(folder / "chain_op.txt", ("current_ia", "current_ib", "current_qa", "current_qb", "emitter", "collector", "base"))
    capacitance = units * fit.unit_capacitance(frequency, chain["iunit"])

    simulate(folder, "dac", decks.dac_deck(header, netlist, ROOT, bias["emitter"]))
    parameters = fit.dac_weights(read_rows(folder / "dac_currents.txt", (int, float, float)))

    full_scale = parameters["dac_chosen"] + sum(parameters[f"dac_half_{bit}"] for bit in range(fit.BITS))
    step = full_scale / (fit.TABLE_POINTS - 1)
    simulate(folder, "vector", decks.vector_deck(header, netlist, step, bias["base"], bias["collector"]))
    sweeps = [complex_vector(folder / f"gm_{point:02d}.txt", "frequency", "gm") for point in range(fit.TABLE_POINTS)]
    parameters.update(fit.gm_table(step, sweeps[0][0], [gm for _, gm in sweeps]))

    simulate(folder, "load", decks.load_deck(header, netlist, ROOT, bias["base"], bias["collector"]))
    sweeps = [complex_vector(folder / f"load_{magnitude:02d}.txt", "frequency", "y") for magnitude in range(fit.MAGNITUDES)]
    parameters.update(fit.input_table(sweeps[0][0], [admittance for _, admittance in sweeps]))

    # The chain's cells run at one state, so their inputs come off the second stage before it is fitted.
    _, i_mag, _, q_mag = code(decks.CHAIN_STATE)
    loads = (fit.cell_load(parameters, i_mag, frequency), fit.cell_load(parameters, q_mag, frequency))
    parameters.update(fit.fit_chain(frequency, chain, capacitance, loads))
    quadrature_fit = fit.quadrature_error(parameters, frequency, chain, decks.CHAIN_STATE)

    tails = tuple(bias[name] for name in ("current_ia", "current_ib", "current_qa", "current_qb"))
    parameters.update(fit.fit_output(parameters, frequency, chain, tails))
    return {name: parameters[name] for name in fit.PARAMETERS}, quadrature_fit


def write_parameters(path, parameters):
    path.write_text("name,value\n" + "".join(f"{name},{value:.9g}\n" for name, value in parameters.items()))


# STATE SWEEPS

def model_sweep(folder, parameters, wide):
    osdi = compile_model(folder)
    simulate(folder, "model", decks.model_deck(osdi.name, parameters, wide))
    vectors = read_wrdata(folder / "model_ac.txt")
    frequency = vectors["frequency"]
    sweep = {}
    for state in range(STATES):
        name = f"h{state:02d}"
        if name not in vectors or not np.iscomplexobj(vectors[name]):
            raise ValueError(f"{folder / 'model_ac.txt'}: no complex vector '{name}'")
        sweep[state] = (frequency, vectors[name])
    return sweep


def transistor_sweep(folder, header, netlist):
    simulate(folder, "transistors", decks.transistor_deck(header, netlist, ROOT))
    return {state: complex_vector(folder / f"ac_{state:02d}.txt", "frequency", "h") for state in range(STATES)}


def cross_check(parameters, sweep):
    """Largest phase (deg) and gain (dB) difference between the Verilog-A sweep and the Python network."""
    phase, gain = 0.0, 0.0
    for state in range(STATES):
        frequency, transfer = sweep[state]
        ratio = np.asarray(transfer) / fit.model_response(parameters, frequency, state)
        phase = max(phase, float(np.max(np.abs(np.degrees(np.angle(ratio))))))
        gain = max(gain, float(np.max(np.abs(20 * np.log10(np.abs(ratio))))))
    return phase, gain


def transfers(sweep):
    return np.array([np.asarray(sweep[state][1], dtype=complex) for state in range(STATES)])


# FIGURES

def _band_columns(frequency, other_frequency):
    """Indices of the in-band points of two sweeps that must share one frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    other_frequency = np.asarray(other_frequency, dtype=float)
    if frequency.shape != other_frequency.shape or np.max(np.abs(frequency - other_frequency)) > FREQUENCY_TOLERANCE_HZ:
        raise ValueError("model and transistor sweeps are on different frequency grids")
    low, high = BAND_HZ
    inside = np.flatnonzero((frequency >= low - FREQUENCY_TOLERANCE_HZ) & (frequency <= high + FREQUENCY_TOLERANCE_HZ))
    if inside.size == 0:
        raise ValueError("no frequency inside the band")
    return inside


def agreement(frequency, model_rms, transistor_rms, other_frequency):
    """Worst in-band absolute difference of two RMS phase error curves on one grid, and where it lies."""
    inside = _band_columns(frequency, other_frequency)
    difference = np.abs(np.asarray(model_rms, dtype=float) - np.asarray(transistor_rms, dtype=float))
    worst = inside[np.argmax(difference[inside])]
    return float(difference[worst]), float(np.asarray(frequency, dtype=float)[worst])


def code_table(frequency):
    """The quantised I and Q weights of every state as phasors, the same at each frequency."""
    vectors = np.array([ideal_vector(state) for state in range(STATES)])
    return np.tile(vectors[:, np.newaxis], (1, np.size(frequency)))


def state_difference(frequency, transfers, reference, reference_frequency):
    """Largest in-band difference between two 64-state sweeps, state by state.

    transfers and reference are (state, frequency) arrays. The phase step of a state is its phase against
    state 0 and its amplitude step is its gain against the mean over the states, both at each frequency.
    Returns the largest phase step difference (deg) with its state and frequency, then the largest amplitude
    step difference (dB) with its state and frequency.
    """
    inside = _band_columns(frequency, reference_frequency)
    frequency = np.asarray(frequency, dtype=float)
    arrays = [np.asarray(values, dtype=complex) for values in (transfers, reference)]
    for values in arrays:
        if values.shape != (STATES, frequency.size):
            raise ValueError(f"sweep has shape {values.shape}, expected ({STATES}, {frequency.size})")
        if not np.all(np.isfinite(values)) or np.any(values == 0):
            raise ValueError("sweep holds a non-finite or zero transfer")
    phase, amplitude = state_errors(arrays[0])
    reference_phase, reference_amplitude = state_errors(arrays[1])
    figures = []
    for difference in (np.abs(wrap_deg(phase - reference_phase)), np.abs(amplitude - reference_amplitude)):
        part = difference[:, inside]
        state, column = np.unravel_index(np.argmax(part), part.shape)
        figures += [float(part[state, column]), int(state), float(frequency[inside[column]])]
    return tuple(figures)


def band_within(frequency, rms_phase, limit=PHASE_LIMIT_DEG):
    """The stretch of the sweep around the carrier where the RMS phase error stays within limit.

    Returns (low, high, low_open, high_open); an open end is the end of the sweep, so the band may
    reach further.
    """
    frequency = np.asarray(frequency, dtype=float)
    rms_phase = np.asarray(rms_phase, dtype=float)
    centre = int(np.argmin(np.abs(frequency - CARRIER_HZ)))
    if rms_phase[centre] > limit:
        raise ValueError(f"RMS phase error is {rms_phase[centre]:.3g} deg at the carrier, over {limit:g} deg")
    low = centre
    while low > 0 and rms_phase[low - 1] <= limit:
        low -= 1
    high = centre
    while high < frequency.size - 1 and rms_phase[high + 1] <= limit:
        high += 1
    return float(frequency[low]), float(frequency[high]), low == 0, high == frequency.size - 1


def write_summary(path, result):
    with open(path, "w") as handle:
        handle.write("frequency_ghz,rms_phase_error_deg,rms_amplitude_error_db\n")
        for frequency, phase, amplitude in zip(result["frequency_hz"], result["rms_phase_deg"], result["rms_amplitude_db"]):
            handle.write(f"{frequency / 1e9:.6f},{phase:.6f},{amplitude:.6f}\n")


def measure(folder, header, netlist, record):
    """Figures of one corner: 'agreement' with the transistor sweep, 'band' over 2 to 3 GHz, or 'model' alone."""
    blocks = folder / "blocks"
    parameters, quadrature_fit = block_parameters(blocks, header, netlist)
    write_parameters(folder / "model_parameters.csv", parameters)

    sweep = model_sweep(folder / "model", parameters, wide=record == "band")
    phase_check, gain_check = cross_check(parameters, sweep)
    if phase_check > CROSS_CHECK_DEG or gain_check > CROSS_CHECK_DB:
        raise BenchError(f"Verilog-A and Python models differ by {phase_check:.3g} deg and {gain_check:.3g} dB")
    frequency = sweep[0][0]
    write_phasors(folder / "model_phasors.csv", frequency, transfers(sweep))
    model = extract(sweep)

    figures = {
        "rms_phase_error_deg": model["rms_phase_error_deg"],
        "rms_phase_worst_freq_ghz": model["rms_phase_worst_freq_ghz"],
        "rms_amplitude_error_db": model["rms_amplitude_error_db"],
        "rms_amplitude_worst_freq_ghz": model["rms_amplitude_worst_freq_ghz"],
        "mean_gain_db": model["mean_gain_db"],
        "filter_fit_deg": quadrature_fit[0],
    }

    if record == "band":
        write_summary(folder / "model_band.csv", model)
        low, high, low_open, high_open = band_within(frequency, model["rms_phase_deg"])
        figures.update({"band_low_ghz": low / 1e9, "band_high_ghz": high / 1e9,
                        "band_low_open": int(low_open), "band_high_open": int(high_open)})
        return figures

    write_summary(folder / "model_summary.csv", model)
    if record == "model":
        return figures

    transistor = transistor_sweep(folder / "transistors", header, netlist)
    write_phasors(folder / "transistor_phasors.csv", transistor[0][0], transfers(transistor))
    measured = extract(transistor)
    difference, where = agreement(frequency, model["rms_phase_deg"], measured["rms_phase_deg"], measured["frequency_hz"])
    steps = state_difference(frequency, transfers(sweep), transfers(transistor), measured["frequency_hz"])
    table = state_difference(frequency, code_table(frequency), transfers(transistor), measured["frequency_hz"])
    figures.update({
        "agreement_deg": difference,
        "agreement_worst_freq_ghz": where / 1e9,
        "transistor_rms_phase_error_deg": measured["rms_phase_error_deg"],
        "transistor_rms_phase_worst_freq_ghz": measured["rms_phase_worst_freq_ghz"],
        "transistor_rms_amplitude_error_db": measured["rms_amplitude_error_db"],
        "transistor_mean_gain_db": measured["mean_gain_db"],
        "state_difference_deg": steps[0],
        "state_difference_worst_state": steps[1],
        "state_difference_worst_freq_ghz": steps[2] / 1e9,
        "state_difference_db": steps[3],
        "state_difference_db_worst_state": steps[4],
        "table_state_difference_deg": table[0],
        "table_state_difference_worst_state": table[1],
        "table_state_difference_db": table[3],
    })
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.model")
    parser.add_argument("--record", choices=("agreement", "band", "model"), default="agreement",
                        help="agreement: model and transistors at 2.3 to 2.7 GHz; band: model alone at 2 to 3 GHz; "
                             "model: model alone at 2.3 to 2.7 GHz")
    options = parser.parse_args(arguments)

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: {', '.join(missing)} not set")
    folder, header, netlist = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"model: {path}: no such file")

    try:
        figures = measure(folder, header, netlist, options.record)
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
