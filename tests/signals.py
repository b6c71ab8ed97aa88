import io
from pathlib import Path

import numpy as np

from phaseshifter import CARRIER_HZ

ROOT = Path(__file__).resolve().parent.parent
STEP_S = 10e-12


def time_axis(stop, step=STEP_S):
    return np.arange(int(round(stop / step)) + 1) * step


def carrier(time, amplitude, phase_deg):
    return amplitude * np.cos(2 * np.pi * CARRIER_HZ * time + np.radians(phase_deg))


def write_wrdata(path, scale_name, scale, vectors):
    """A file laid out as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [scale]
    for name, values in vectors:
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    buffer = io.StringIO()
    header = " ".join(f"{name:<15}" for name in names)
    np.savetxt(buffer, np.column_stack(columns), fmt="% .8e", header=header, comments=" ")
    path.write_text(buffer.getvalue())
