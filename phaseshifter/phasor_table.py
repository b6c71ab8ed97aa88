from pathlib import Path

import numpy as np

from phaseshifter.errors import BAND_HZ, FREQUENCY_TOLERANCE_HZ, STATES
from phaseshifter.files import complex_vector, finite_number

HEADER = "frequency_hz,state,real,imag"


def write_phasors(path, frequency, transfers):
    """One row a frequency and state, frequencies ascending and states 0 to 63 within each."""
    frequency = np.asarray(frequency, dtype=float)
    transfers = np.asarray(transfers, dtype=complex)
    if transfers.shape != (STATES, frequency.size):
        raise ValueError(f"transfers have shape {transfers.shape}, expected ({STATES}, {frequency.size})")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfers))):
        raise ValueError("non-finite frequency or transfer")
    lines = [HEADER]
    for column, value in enumerate(frequency):
        for state in range(STATES):
            phasor = transfers[state, column]
            lines.append(f"{value:.10g},{state},{phasor.real:.9e},{phasor.imag:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_phasors(path):
    """Frequency grid and a (frequency, state) array of phasors, restricted to BAND_HZ.

    path is a CSV of frequency_hz,state,real,imag or a states bench run folder.
    """
    path = Path(path)
    if path.is_dir():
        return _read_states_folder(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    if not text:
        raise ValueError(f"{path}: empty file")

    # A writer that stops early leaves a last line without its newline, and a phasor cut inside its
    # digits would still parse as a number, so such a file is refused as a whole.
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, the file is truncated")

    lines = text.splitlines()
    header = tuple(field.strip() for field in lines[0].split(","))
    if header != tuple(HEADER.split(",")):
        raise ValueError(f"{path}:1: header is '{lines[0]}', expected '{HEADER}'")

    rows = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 4")
        frequency = finite_number(fields[0], path, number, "frequency")
        try:
            state = int(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: state '{fields[1]}' is not an integer") from None
        if not 0 <= state < STATES:
            raise ValueError(f"{path}:{number}: state {state} is outside 0..{STATES - 1}")
        value = complex(finite_number(fields[2], path, number, "real"), finite_number(fields[3], path, number, "imag"))
        rows.setdefault(state, []).append((frequency, value, f"line {number}"))
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return _grid(rows, path)


def _read_states_folder(folder):
    rows = {}
    for state in range(STATES):
        name = f"ac_{state:02d}.txt"
        frequency, transfer = complex_vector(folder / name, "frequency", "h")
        rows[state] = [(hz, value, name) for hz, value in zip(frequency, transfer)]
    return _grid(rows, folder)


def _grid(rows, path):
    missing = sorted(set(range(STATES)) - set(rows))
    if missing:
        raise ValueError(f"{path}: no rows for state(s) {', '.join(map(str, missing))}")

    grid = None
    phasors = []
    for state in range(STATES):
        entries = sorted(rows[state], key=lambda entry: entry[0])
        frequency = np.array([entry[0] for entry in entries])
        for earlier, later in zip(entries, entries[1:]):
            if later[0] - earlier[0] <= FREQUENCY_TOLERANCE_HZ:
                raise ValueError(
                    f"{path}: state {state} at {later[0] / 1e9:.6g} GHz is given twice "
                    f"({earlier[2]} and {later[2]})")
        if grid is None:
            grid = frequency
        elif frequency.shape != grid.shape or np.max(np.abs(frequency - grid)) > FREQUENCY_TOLERANCE_HZ:
            raise ValueError(f"{path}: state {state} has a frequency grid unlike that of state 0")
        phasors.append([entry[1] for entry in entries])

    low, high = BAND_HZ
    if grid[0] > low + FREQUENCY_TOLERANCE_HZ or grid[-1] < high - FREQUENCY_TOLERANCE_HZ:
        raise ValueError(
            f"{path}: frequencies cover {grid[0] / 1e9:.4g} to {grid[-1] / 1e9:.4g} GHz, "
            f"short of {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (grid >= low - FREQUENCY_TOLERANCE_HZ) & (grid <= high + FREQUENCY_TOLERANCE_HZ)
    return grid[inside], np.array(phasors).T[inside]
