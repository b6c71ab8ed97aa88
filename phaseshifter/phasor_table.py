from pathlib import Path

import numpy as np

from phaseshifter.errors import STATES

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
    """Frequencies (Hz) and a 64-row array of transfers, one column a frequency."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise ValueError(f"{path}: first line is not '{HEADER}'")

    table = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            frequency, real, imag = float(fields[0]), float(fields[2]), float(fields[3])
            state = int(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line.strip()}' is not frequency, state, real, imag") from None
        if not all(np.isfinite((frequency, real, imag))):
            raise ValueError(f"{path}:{number}: non-finite value")
        if not 0 <= state < STATES:
            raise ValueError(f"{path}:{number}: unknown state {state}")
        if (frequency, state) in table:
            raise ValueError(f"{path}:{number}: state {state} at {frequency:g} Hz given twice")
        table[(frequency, state)] = complex(real, imag)
    if not table:
        raise ValueError(f"{path}: no rows")

    frequencies = sorted({frequency for frequency, _ in table})
    for frequency in frequencies:
        missing = [state for state in range(STATES) if (frequency, state) not in table]
        if missing:
            raise ValueError(f"{path}: {frequency:g} Hz lacks state(s) {', '.join(map(str, missing))}")
    transfers = np.array([[table[(frequency, state)] for frequency in frequencies] for state in range(STATES)])
    return np.array(frequencies), transfers
