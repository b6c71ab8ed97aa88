import argparse
import sys
from pathlib import Path

import numpy as np

from phaseshifter import CARRIER_HZ
from phaseshifter.errors import FREQUENCY_TOLERANCE_HZ, STATES, STEP_DEG
from phaseshifter.phasor_table import read_phasors

ELEMENTS = 4
STEER_LIMIT_DEG = 60.0
STEER_STEP_DEG = 0.5
SCAN_POINTS = 801
NEWTON_STEPS = 20
NEWTON_TOLERANCE = 1e-12
TABLE_HZ = (2.3e9, 2.4e9, 2.45e9, 2.5e9, 2.6e9, 2.7e9)
PLOT_HZ = (2.3e9, 2.45e9, 2.7e9)


def ideal_phasors(frequency):
    """Exact 6-bit shifter with unit gain, the same at every frequency."""
    states = np.exp(1j * np.radians(STEP_DEG * np.arange(STATES)))
    return np.tile(states, (len(frequency), 1))


# ARRAY

def steering_angles():
    count = int(round(2 * STEER_LIMIT_DEG / STEER_STEP_DEG)) + 1
    return np.linspace(-STEER_LIMIT_DEG, STEER_LIMIT_DEG, count)


def element_states(steer_deg):
    """(angle, element) states nearest to each element's phase at the carrier.

    Element n at n half-wavelengths needs -180 n sin(steer) degrees, so that a positive
    angle is reached with a falling phase across the array.
    """
    steer_deg = np.atleast_1d(np.asarray(steer_deg, dtype=float))
    phase = -180.0 * np.sin(np.radians(steer_deg))[:, np.newaxis] * np.arange(ELEMENTS)
    return np.mod(np.floor(phase / STEP_DEG + 0.5).astype(int), STATES)


def array_factor(weights, psi):
    """Sum of w_n exp(j n psi) for weights (..., ELEMENTS) at each psi (..., points)."""
    turn = np.exp(1j * psi)
    total = np.zeros(np.broadcast_shapes(weights.shape[:-1] + (1,), psi.shape), dtype=complex)
    for weight in np.moveaxis(weights, -1, 0)[::-1]:
        total = total * turn + weight[..., np.newaxis]
    return total


def beam_direction(weights, frequency):
    """Main beam direction (deg) of arrays with element weights (..., ELEMENTS) at one frequency.

    The array factor is taken in psi = pi (f / f0) sin(theta). The highest interior peak of a
    coarse scan over visible space is refined by Newton steps on the derivative of |AF|^2.
    """
    weights = np.asarray(weights, dtype=complex)
    element = np.arange(weights.shape[-1])
    scale = np.pi * frequency / CARRIER_HZ

    # COARSE SCAN
    # Only interior maxima count. A grating lobe entering from endfire at the top of the band
    # rises toward the edge of visible space without a peak there, and is not the beam.
    scan = scale * np.linspace(-1.0, 1.0, SCAN_POINTS)
    power = np.abs(array_factor(weights, scan)) ** 2
    interior = (power[..., 1:-1] >= power[..., :-2]) & (power[..., 1:-1] > power[..., 2:])
    if not np.all(np.any(interior, axis=-1)):
        raise ValueError(f"array factor has no peak inside visible space at {frequency / 1e9:.4g} GHz")
    psi = scan[1 + np.argmax(np.where(interior, power[..., 1:-1], -np.inf), axis=-1)]

    # NEWTON REFINEMENT
    largest_step = scan[1] - scan[0]
    for _ in range(NEWTON_STEPS):
        turn = np.exp(1j * psi[..., np.newaxis] * element)
        total = np.sum(weights * turn, axis=-1)
        first = np.sum(1j * element * weights * turn, axis=-1)
        second = np.sum(-element ** 2 * weights * turn, axis=-1)
        slope = 2 * np.real(first * np.conj(total))
        curvature = 2 * np.real(second * np.conj(total)) + 2 * np.abs(first) ** 2
        if np.any(curvature >= 0):
            raise ValueError(f"array factor is not concave at its coarse peak at {frequency / 1e9:.4g} GHz")
        step = np.clip(-slope / curvature, -largest_step, largest_step)
        psi = psi + step
        if np.max(np.abs(step)) < NEWTON_TOLERANCE:
            break
    else:
        raise ValueError(f"beam peak search did not converge at {frequency / 1e9:.4g} GHz")

    sine = psi / scale
    if np.any(np.abs(sine) > 1):
        raise ValueError(f"main beam leaves visible space at {frequency / 1e9:.4g} GHz")
    return np.degrees(np.arcsin(sine))


def channels_of(phasors):
    """ELEMENTS (frequency, state) arrays from one array shared by every element or from one an element."""
    if isinstance(phasors, np.ndarray) and phasors.ndim == 2:
        return [phasors] * ELEMENTS
    channels = [np.asarray(channel) for channel in phasors]
    if len(channels) != ELEMENTS:
        raise ValueError(f"{len(channels)} channels given, the array has {ELEMENTS} elements")
    if any(channel.ndim != 2 or channel.shape[1] != STATES for channel in channels):
        raise ValueError(f"every channel must be a (frequency, {STATES}) array of phasors")
    if any(channel.shape != channels[0].shape for channel in channels):
        raise ValueError("channels hold different frequency grids")
    return channels


def pointing(phasors, frequency, steer_deg):
    """(frequency, angle) beam direction with each element set from the phasors of its state.

    phasors is one (frequency, state) array for every element, or one such array an element.
    """
    channels = channels_of(phasors)
    states = element_states(steer_deg)
    element = np.arange(ELEMENTS)
    rows = []
    for row, hz in enumerate(frequency):
        table = np.stack([channel[row] for channel in channels])
        rows.append(beam_direction(table[element, states], hz))
    return np.array(rows)


def calibrated(channels, frequency, at_hz=CARRIER_HZ):
    """Each channel divided by one complex number, the phase of its state 0 and its mean gain over the states at at_hz.

    This is the channel calibration an array makes once at the carrier, and it leaves each channel's
    spread over the states and its drift over the band as they are.
    """
    row = row_at(np.asarray(frequency, dtype=float), at_hz)
    result = []
    for channel in channels_of(channels):
        reference = channel[row, 0] / np.abs(channel[row, 0]) * np.mean(np.abs(channel[row]))
        if not np.isfinite(reference) or reference == 0:
            raise ValueError(f"channel has no usable state 0 at {at_hz / 1e9:g} GHz")
        result.append(channel / reference)
    return result


# RESULTS

def worst_of(values, frequency, steer_deg):
    """Largest absolute value of a (frequency, angle) array, with its frequency and angle."""
    values = np.abs(np.asarray(values))
    row, column = np.unravel_index(np.argmax(values), values.shape)
    return float(values[row, column]), float(frequency[row]), float(steer_deg[column])


def analyse(frequency, phasors, ideal=None):
    """Pointing error and squint over the band and the steering angles.

    phasors is one (frequency, state) array for every element or one an element. ideal, the pointing of an
    exact shifter on the same grid, can be passed in to save its calculation.
    """
    steer = steering_angles()
    if ideal is None:
        ideal = pointing(ideal_phasors(frequency), frequency, steer)
    actual = pointing(phasors, frequency, steer)
    error = actual - ideal
    squint = ideal - steer

    worst_error, error_hz, error_steer = worst_of(error, frequency, steer)
    worst_squint, squint_hz, squint_steer = worst_of(squint, frequency, steer)
    return {
        "frequency_hz": frequency,
        "steer_deg": steer,
        "error_deg": error,
        "squint_deg": squint,
        "figures": {
            "worst_pointing_error_deg": worst_error,
            "worst_pointing_error_freq_ghz": error_hz / 1e9,
            "worst_pointing_error_steer_deg": error_steer,
            "rms_pointing_error_deg": float(np.sqrt(np.mean(np.square(error)))),
            "worst_squint_deg": worst_squint,
            "worst_squint_freq_ghz": squint_hz / 1e9,
            "worst_squint_steer_deg": squint_steer,
        },
    }


def row_at(frequency, hz):
    distance = np.abs(frequency - hz)
    if np.min(distance) > FREQUENCY_TOLERANCE_HZ:
        raise ValueError(f"phasors have no point at {hz / 1e9:g} GHz")
    return int(np.argmin(distance))


def table_text(result, first_line):
    frequency, steer = result["frequency_hz"], result["steer_deg"]
    lines = [
        first_line,
        f"Four elements at half a wavelength at {CARRIER_HZ / 1e9:g} GHz, steered from {-STEER_LIMIT_DEG:g} "
        f"to {STEER_LIMIT_DEG:g} degrees in {STEER_STEP_DEG:g} degree steps.",
        "Each column gives the worst absolute value over the steering angles, and the angle where it occurs.",
        "frequency_ghz  pointing_error_deg  at_steer_deg  squint_deg  at_steer_deg",
    ]
    for hz in TABLE_HZ:
        row = row_at(frequency, hz)
        error_column = int(np.argmax(np.abs(result["error_deg"][row])))
        squint_column = int(np.argmax(np.abs(result["squint_deg"][row])))
        lines.append(
            f"{hz / 1e9:13.3f}  {abs(result['error_deg'][row, error_column]):18.4f}  "
            f"{steer[error_column]:12.1f}  {abs(result['squint_deg'][row, squint_column]):10.4f}  "
            f"{steer[squint_column]:12.1f}")
    lines += [f"{name} = {value:.6g}" for name, value in result["figures"].items()]
    return "\n".join(lines) + "\n"


def draw(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency, steer = result["frequency_hz"], result["steer_deg"]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for hz in PLOT_HZ:
        row = row_at(frequency, hz)
        top.plot(steer, result["error_deg"][row], linewidth=1, label=f"{hz / 1e9:g} GHz")
        bottom.plot(steer, result["squint_deg"][row], linewidth=1, label=f"{hz / 1e9:g} GHz")
    top.set_ylabel("error from shifter (deg)")
    top.set_title(title, fontsize=10)
    bottom.set_ylabel("squint, ideal 6-bit (deg)")
    bottom.set_xlabel("steering angle (deg)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.beam")
    parser.add_argument("phasors", help="CSV of frequency_hz,state,real,imag")
    parser.add_argument("--table", help="text table to write")
    parser.add_argument("--plot", help="PNG to write")
    options = parser.parse_args(arguments)

    try:
        result = analyse(*read_phasors(options.phasors))
        if options.table:
            command = " ".join(["python3 -m phaseshifter.beam", options.phasors, "--table", options.table]
                               + (["--plot", options.plot] if options.plot else []))
            Path(options.table).write_text(table_text(result, f"Generated by {command}. Do not edit."))
        if options.plot:
            draw(result, options.plot, f"Beam pointing, four-element array, {Path(options.phasors).name}")
    except (ValueError, OSError) as error:
        sys.exit(f"beam: {error}")

    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
