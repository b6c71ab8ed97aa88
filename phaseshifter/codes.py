import argparse
import math
import sys

import numpy as np

from phaseshifter.errors import STATES, STEP_DEG, rms, state_errors

FULL_SCALE = 31
BIT_NAMES = (
    "i_sign", "i_mag0", "i_mag1", "i_mag2", "i_mag3", "i_mag4",
    "q_sign", "q_mag0", "q_mag1", "q_mag2", "q_mag3", "q_mag4",
)
SLOT_S = 25e-9
EDGE_S = 100e-12

# DECODER INPUTS
RESET_S = 1e-9            # RST_N rises
FIRST_STROBE_S = 3e-9     # first STROBE edge
STROBE_HIGH_S = 10e-9
WINDOW_S = 2e-9           # STATE valid before and after each edge
CLEAR_S = 10e-9           # RST_N low in the last slot

# Shortest sequence from state 0 in which every bit rises and falls at least once. STROBE loads every
# state but the last, which RST_N clears to state 0 with STROBE low, so a reset that reaches no
# flip-flop leaves the state before it in place.
SEQUENCE = (0, 7, 47, 0)

# Below this a cosine or sine is a rounding residue of zero, and its sign bit stays 0.
ZERO_TOLERANCE = 1e-9


# CODE TABLE

def code(state):
    """(i_sign, i_mag, q_sign, q_mag) of a state."""
    if not 0 <= state < STATES:
        raise ValueError(f"state {state} is outside 0..{STATES - 1}")
    theta = math.radians(state * STEP_DEG)
    cosine, sine = math.cos(theta), math.sin(theta)
    return (
        int(cosine < -ZERO_TOLERANCE), round(FULL_SCALE * abs(cosine)),
        int(sine < -ZERO_TOLERANCE), round(FULL_SCALE * abs(sine)),
    )


def bits(state):
    """The twelve code bits of a state, in BIT_NAMES order."""
    i_sign, i_mag, q_sign, q_mag = code(state)
    return ((i_sign,) + tuple((i_mag >> bit) & 1 for bit in range(5))
            + (q_sign,) + tuple((q_mag >> bit) & 1 for bit in range(5)))


def ideal_vector(state):
    i_sign, i_mag, q_sign, q_mag = code(state)
    return complex(-i_mag if i_sign else i_mag, -q_mag if q_sign else q_mag)


def quantisation_error():
    """RMS phase error (deg) and RMS amplitude error (dB) of the quantised table itself."""
    vectors = np.array([[ideal_vector(state)] for state in range(STATES)])
    phase_error, amplitude_error = state_errors(vectors)
    return float(rms(phase_error)[0]), float(rms(amplitude_error)[0])


# SWITCHING SEQUENCE

def switching_sequence():
    return list(SEQUENCE)


def missing_toggles(sequence):
    """Bit edges, such as 'q_mag3 1->0', that the sequence never makes."""
    rising, falling = set(), set()
    for before, after in zip(sequence, sequence[1:]):
        for name, old, new in zip(BIT_NAMES, bits(before), bits(after)):
            if (old, new) == (0, 1):
                rising.add(name)
            elif (old, new) == (1, 0):
                falling.add(name)
    missing = []
    for name in BIT_NAMES:
        if name not in rising:
            missing.append(f"{name} 0->1")
        if name not in falling:
            missing.append(f"{name} 1->0")
    return missing


def _check_clear(sequence):
    """The clear must have something to change: the state before it is neither 0 nor 63, whose complement
    on STATE would be 0."""
    if len(sequence) < 3 or sequence[-1] != 0 or sequence[-2] in (0, STATES - 1):
        raise ValueError(f"sequence {list(sequence)} must end in a state other than 0 and 63 and its clear to 0")


def strobe_times(count):
    """Rising edges of STROBE, one a slot but the last. The first state loads just after the power-up reset,
    the others at their slot's start."""
    return [FIRST_STROBE_S] + [position * SLOT_S for position in range(1, count - 1)]


def clear_time(count):
    """RST_N falls at the start of the last slot."""
    return (count - 1) * SLOT_S


def state_waveform(sequence):
    """(start, state) segments of STATE: each loaded state within WINDOW_S of its edge, and the complement
    of the next loaded state between edges. After the last edge STATE holds the complement of the last
    loaded state to the end."""
    _check_clear(sequence)
    loaded = sequence[:-1]
    edges = strobe_times(len(sequence))
    segments = [(0.0, loaded[0])]
    for position in range(1, len(loaded)):
        segments.append((edges[position - 1] + WINDOW_S, STATES - 1 - loaded[position]))
        segments.append((edges[position] - WINDOW_S - EDGE_S, loaded[position]))
    segments.append((edges[-1] + WINDOW_S, STATES - 1 - loaded[-1]))
    return segments


def _pwl(levels, stop):
    """PWL points for (start, 0 or 1) segments; each change starts at its segment's start and takes EDGE_S."""
    names = ("0", "{vdd_logic}")
    points = [f"0 {names[levels[0][1]]}"]
    for (_, old), (start, new) in zip(levels, levels[1:]):
        if old != new:
            points.append(f"{start * 1e9:.4g}n {names[old]}")
            points.append(f"{(start + EDGE_S) * 1e9:.4g}n {names[new]}")
    points.append(f"{stop * 1e9:.4g}n {names[levels[-1][1]]}")
    return f"PWL({' '.join(points)})"


def strobe_sources(sequence, command):
    """An ngspice include with the decoder's inputs: STATE0 to STATE5, STROBE and RST_N, each behind 50 ohm."""
    stop = len(sequence) * SLOT_S
    edges = strobe_times(len(sequence))
    clear = clear_time(len(sequence))
    state = state_waveform(sequence)
    waveforms = {f"state{bit}": [(start, (value >> bit) & 1) for start, value in state] for bit in range(6)}
    strobe = [(0.0, 0)]
    for edge in edges:
        strobe += [(edge, 1), (edge + STROBE_HIGH_S, 0)]
    waveforms["strobe"] = strobe
    waveforms["rst_n"] = [(0.0, 0), (RESET_S, 1), (clear, 0), (clear + CLEAR_S, 1)]
    lines = [
        f"* Generated by {command}. Do not edit.",
        f"* States {' '.join(map(str, sequence[:-1]))} loaded at {' '.join(f'{edge * 1e9:g}' for edge in edges)} ns, "
        f"cleared to {sequence[-1]} by RST_N low from {clear * 1e9:g} to {(clear + CLEAR_S) * 1e9:g} ns, "
        f"{SLOT_S * 1e9:g} ns each, {EDGE_S * 1e12:g} ps edges",
    ]
    for name, levels in waveforms.items():
        lines.append(f"V{name} {name}_driver 0 {_pwl(levels, stop)}")
        lines.append(f"R{name} {name}_driver {name} 50")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def table_text():
    lines = ["state phase_deg i_sign i_mag q_sign q_mag"]
    for state in range(STATES):
        i_sign, i_mag, q_sign, q_mag = code(state)
        lines.append(f"{state:5d} {state * STEP_DEG:9.3f} {i_sign:6d} {i_mag:5d} {q_sign:6d} {q_mag:5d}")
    phase, amplitude = quantisation_error()
    lines.append(f"quantisation rms_phase_error_deg = {phase:.4f}")
    lines.append(f"quantisation rms_amplitude_error_db = {amplitude:.4f}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.codes")
    parser.add_argument("--sequence", action="store_true", help="print the switching sequence")
    options = parser.parse_args(arguments)

    if options.sequence:
        sys.stdout.write("".join(f"{state}\n" for state in switching_sequence()))
    if not options.sequence:
        sys.stdout.write(table_text())


if __name__ == "__main__":
    main()
