import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from phaseshifter.beam import read_phasors
from phaseshifter.errors import STATES, STEP_DEG, wrap_deg
from phaseshifter.files import real_vectors
from phaseshifter.phasor import gain_db, phase_deg, sliding_transfer
from phaseshifter.post.wakeup import GAIN_LIMIT_DB, PHASE_LIMIT_DEG, read_pd_fall, settled_reference

CONFIG = "signoff/phaseshifter.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
WAKE_STATES = (0, 8)
PHASE_SHOWN_DB = -10.0  # phase is drawn only where the output is within this of its settled gain
STATES_RUN = Path("build/figures_states")
WAKEUP_RUN = Path("build/figures_wakeup")
DPI = 80


# RUNS

def simulate(bench, corners, out, jobs, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out), *extra]
    print(" ".join(command), flush=True)
    if subprocess.run(command).returncode != 0:
        raise RuntimeError(f"{bench} run failed: {' '.join(command)}")


def states_folder(corner):
    return STATES_RUN / "spec" / "states" / corner


def wakeup_folder(state):
    return WAKEUP_RUN / "spec" / "wakeup" / f"tt_state_{state:.1f}"


def require(path):
    if not path.exists():
        raise RuntimeError(f"{path}: missing, run python3 -m phaseshifter.figures without --reuse")
    return path


# READERS

def read_states(folder):
    frequency, phasors = read_phasors(require(folder))
    return frequency, phasors.T


def read_summary(path):
    with open(require(path), newline="") as handle:
        reader = csv.DictReader(handle)
        columns = ("frequency_ghz", "rms_phase_error_deg", "rms_amplitude_error_db")
        if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
            raise ValueError(f"{path}: header is {reader.fieldnames}, expected {','.join(columns)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append([float(row[name]) for name in columns])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: not three numbers") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table.T


def read_wake(folder):
    pd_fall = read_pd_fall(require(folder / "pd_fall_ns.txt"))
    reference = settled_reference(*real_vectors(require(folder / "settled.txt"), "time", "vout", "vin"))
    time, vout, vin = real_vectors(require(folder / "wake.txt"), "time", "vout", "vin")
    starts, transfers = sliding_transfer(time, vout, vin)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = transfers / reference
        return (starts - pd_fall) * 1e9, gain_db(ratio), phase_deg(ratio)


# DRAWING

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def draw_states(frequency, transfers, path):
    pyplot = _pyplot()
    ghz = frequency / 1e9
    # Each state is plotted within half a step of its nominal phase, so that state 0 never wraps to 360.
    relative_deg = np.mod(np.degrees(np.angle(transfers / transfers[0])) + STEP_DEG / 2, 360.0) - STEP_DEG / 2
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 5.5), sharex=True)
    colours = pyplot.cm.viridis(np.linspace(0, 1, STATES))
    for state in range(STATES):
        top.plot(ghz, 20 * np.log10(np.abs(transfers[state])), color=colours[state], linewidth=0.6)
        bottom.plot(ghz, relative_deg[state], color=colours[state], linewidth=0.6)
    top.set_ylabel("gain (dB)")
    top.set_title("64 states at tt, filter extracted", fontsize=10)
    bottom.set_ylabel("phase from state 0 (deg)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_yticks(np.arange(0, 361, 45))
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_errors(summaries, path):
    pyplot = _pyplot()
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for corner, (ghz, phase, amplitude) in summaries.items():
        top.plot(ghz, phase, linewidth=1, label=corner)
        bottom.plot(ghz, amplitude, linewidth=1, label=corner)
    top.set_ylabel("RMS phase error (deg)")
    top.set_title("64 states, no mismatch, filter extracted", fontsize=10)
    bottom.set_ylabel("RMS amplitude error (dB)")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.set_ylim(bottom=0)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_wakeup(records, path):
    pyplot = _pyplot()
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for state, (time_ns, gain, phase) in records.items():
        label = f"state {state} ({state * STEP_DEG:g} deg)"
        top.plot(time_ns, gain, linewidth=0.8, label=label)
        bottom.plot(time_ns, np.where(gain > PHASE_SHOWN_DB, wrap_deg(phase), np.nan), linewidth=0.8, label=label)
    for axes, limit, span in ((top, GAIN_LIMIT_DB, (-6.0, 1.0)), (bottom, PHASE_LIMIT_DEG, (-5.0, 5.0))):
        axes.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
        axes.axhline(-limit, color="grey", linewidth=0.6, linestyle="--")
        axes.set_ylim(*span)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    top.set_ylabel("gain from settled (dB)")
    top.set_title("Wake-up at tt, one-cycle DFT of output over input", fontsize=10)
    bottom.set_ylabel("phase from settled (deg)")
    bottom.set_xlabel("time after PD falls (ns)")
    bottom.set_xlim(-10, 200)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.figures")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in build/")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs")
    options = parser.parse_args(arguments)
    doc = Path(options.doc)

    try:
        if not options.reuse:
            simulate("states", CORNERS, STATES_RUN, options.jobs)
            simulate("wakeup", ["tt"], WAKEUP_RUN, options.jobs,
                     ["--at", "state=" + ",".join(str(state) for state in WAKE_STATES)])

        draw_states(*read_states(states_folder("tt")), doc / "states_tt.png")
        summaries = {corner: read_summary(states_folder(corner) / "states_summary.csv") for corner in CORNERS}
        draw_errors(summaries, doc / "states_error.png")
        records = {state: read_wake(wakeup_folder(state)) for state in WAKE_STATES}
        draw_wakeup(records, doc / "wakeup.png")
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"figures: {error}")
    for name in ("states_tt.png", "states_error.png", "wakeup.png"):
        print("wrote", doc / name)


if __name__ == "__main__":
    main()
