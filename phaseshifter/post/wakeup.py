import numpy as np

import sys

from phaseshifter import CARRIER_HZ, safe_area
from phaseshifter.files import read_rows, real_vectors
from phaseshifter.phasor import gain_db, phase_deg, sliding_transfer
from phaseshifter.post import run

GAIN_LIMIT_DB = 0.2
PHASE_LIMIT_DEG = 1.0
REFERENCE_CYCLES = 10


def settled_reference(time, vout, vin):
    """Mean one-cycle transfer over the last REFERENCE_CYCLES cycles of a settled record."""
    period = 1 / CARRIER_HZ
    first = time[-1] - REFERENCE_CYCLES * period
    if first < time[0]:
        raise ValueError(f"settled record is shorter than {REFERENCE_CYCLES} carrier cycles")
    _, transfers = sliding_transfer(time, vout, vin, first, time[-1] - period)
    if not np.all(np.isfinite(transfers)):
        raise ValueError("settled record has a window without carrier at vin")
    return np.mean(transfers)


def wakeup_time(time, vout, vin, pd_fall, reference):
    """Time from pd_fall to the end of the last one-cycle window outside the settled band."""
    if not time[0] <= pd_fall < time[-1]:
        raise ValueError(f"PD falls at {pd_fall * 1e9:.4g} ns, outside the wake record")
    period = 1 / CARRIER_HZ
    starts, transfers = sliding_transfer(time, vout, vin)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = transfers / reference
        inside = ((np.abs(gain_db(ratio)) <= GAIN_LIMIT_DB)
                  & (np.abs(phase_deg(ratio)) <= PHASE_LIMIT_DEG))

    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        raise ValueError("the output is within the settled band throughout, even before PD falls")
    last = outside[-1]

    # A record that stops while settling would give only a lower bound, so a full cycle of
    # windows inside the band must follow the last one outside.
    if starts[-1] - starts[last] < period:
        raise ValueError(
            f"wake record ends at {time[-1] * 1e9:.4g} ns while the output is still outside "
            f"{GAIN_LIMIT_DB} dB and {PHASE_LIMIT_DEG} degree of its settled value")
    end = starts[last] + period
    if end <= pd_fall:
        raise ValueError("the output is within the settled band before PD falls")
    return end - pd_fall


def read_pd_fall(path):
    rows = read_rows(path, (float,))
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} lines, expected one number")
    return rows[0][0] * 1e-9


def measure(folder):
    pd_fall = read_pd_fall(folder / "pd_fall_ns.txt")
    reference = settled_reference(*real_vectors(folder / "settled.txt", "time", "vout", "vin"))
    time, vout, vin = real_vectors(folder / "wake.txt", "time", "vout", "vin")
    wakeup = wakeup_time(time, vout, vin, pd_fall, reference)
    stress, (asleep_device, awake_device) = safe_area.measure(folder / "npn.txt", folder / "npn_map.txt", pd_fall)
    print(f"highest VCE with PD high: {asleep_device}; while conducting: {awake_device}", file=sys.stderr)
    return {"wakeup_ns": float(wakeup * 1e9), "wake_settled_gain_db": float(gain_db(reference)), **stress}


if __name__ == "__main__":
    run(measure, "wakeup")
