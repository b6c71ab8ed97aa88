import argparse
import re
import sys
from pathlib import Path

import numpy as np

from phaseshifter.errors import worst_in_band
from phaseshifter.model import PHASE_LIMIT_DEG, band_within

SUMMARY_HEADER = "frequency_ghz,rms_phase_error_deg,rms_amplitude_error_db"


def read_summary(path):
    """Frequency (Hz), RMS phase error and RMS amplitude error columns of a model summary CSV."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].strip() != SUMMARY_HEADER:
        raise ValueError(f"{path}: first line is not '{SUMMARY_HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: '{line}' is not three numbers") from None
        if len(values) != 3 or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: '{line}' is not three finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies are not increasing")
    return table[:, 0] * 1e9, table[:, 1], table[:, 2]


def run_conditions(folder):
    """Corner name and temperature of a run folder, from the header that signoff wrote there."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise ValueError(f"{header}: no such file")
    lines = header.read_text().splitlines()
    corner = lines[0].lstrip("*").strip() if lines else ""
    temperatures = [float(match[1]) for line in lines if (match := re.match(r"\.temp\s+(\S+)", line.strip()))]
    if not corner or len(temperatures) != 1:
        raise ValueError(f"{header}: no corner name or no single .temp line")
    return corner, temperatures[0]


def list_table(header, rows):
    """An RST list-table, as the notes in doc/ write them."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _runs(out, bench, csv_name):
    folder = Path(out) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise ValueError(f"{folder}: no runs")
    for run in runs:
        if not (run / csv_name).is_file():
            raise ValueError(f"{run / csv_name}: no such file (did the run fail?)")
    return runs


def band_text(low, high, low_open, high_open):
    if low_open and high_open:
        return f"{low / 1e9:.2f} to {high / 1e9:.2f} GHz, the whole sweep"
    start = f"{low / 1e9:.2f}{' (sweep start)' if low_open else ''}"
    stop = f"{high / 1e9:.2f}{' (sweep end)' if high_open else ''}"
    return f"{start} to {stop} GHz"


def band_table(out):
    records = []
    for run in _runs(out, "model_band", "model_band.csv"):
        corner, _ = run_conditions(run)
        frequency, phase, amplitude = read_summary(run / "model_band.csv")
        worst_phase, phase_at = worst_in_band(frequency, phase)
        worst_amplitude, _ = worst_in_band(frequency, amplitude)
        band = band_text(*band_within(frequency, phase, PHASE_LIMIT_DEG))
        records.append((corner, f"{worst_phase:.2f} at {phase_at / 1e9:.2f} GHz", f"{phase[0]:.2f}", f"{phase[-1]:.2f}",
                        f"{worst_amplitude:.3f}", band))
    order = {"tt": 0, "slow_cold": 1, "fast_hot": 2}
    rows = [list(record) for record in sorted(records, key=lambda record: order.get(record[0], len(order)))]
    return list_table(["Corner", "RMS phase error, worst of 2.3 to 2.7 GHz (deg)", "At the sweep start (deg)",
                       "At the sweep end (deg)", "RMS amplitude error, worst of 2.3 to 2.7 GHz (dB)",
                       "Band within 2.5 deg"], rows)


def temperature_table(out):
    records = []
    for run in _runs(out, "model_temperature", "model_summary.csv"):
        _, temperature = run_conditions(run)
        frequency, phase, amplitude = read_summary(run / "model_summary.csv")
        worst_phase, phase_at = worst_in_band(frequency, phase)
        worst_amplitude, _ = worst_in_band(frequency, amplitude)
        records.append((temperature, worst_phase, phase_at, worst_amplitude))
    if len({record[0] for record in records}) != len(records):
        raise ValueError("two runs at one temperature")
    rows = [[f"{temperature:g}", f"{worst_phase:.3f}", f"{phase_at / 1e9:.2f}", f"{worst_amplitude:.3f}"]
            for temperature, worst_phase, phase_at, worst_amplitude in sorted(records)]
    return list_table(["Temperature (C)", "RMS phase error, worst (deg)", "Worst frequency (GHz)",
                       "RMS amplitude error, worst (dB)"], rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.model_records")
    parser.add_argument("record", choices=("band", "temperature"))
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    options = parser.parse_args(arguments)
    try:
        text = band_table(options.out) if options.record == "band" else temperature_table(options.out)
    except ValueError as error:
        sys.exit(f"model_records: {error}")
    Path(options.out, f"model_{options.record}.rst").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
