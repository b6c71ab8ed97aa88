import argparse
import re
import sys
from pathlib import Path

import numpy as np

from phaseshifter.files import read_wrdata

CONDUCTING_FRACTION = 0.1
IDLE_CURRENT_A = 1e-6
SETTLED_WINDOW_S = 10e-9
MACRO_PREFIX = "q.xdut."

# "   74 : q.x1.qnpn13g2 c b 0 x1.s1 x1.t x1:npn13g2_nx_vbic dtemp= ..."
_LISTED = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(\S+)", re.I)


# DEVICES OF THE FLATTENED NETLIST

def devices(listing):
    """(device, collector, emitter) of every npn13G2 in the macro, from ngspice's 'listing e'."""
    found = []
    for line in listing.splitlines():
        match = _LISTED.match(line)
        if not match:
            continue
        name, collector, _, emitter, model = match.groups()
        name = name.lower()
        if not name.startswith(MACRO_PREFIX) or "npn13g2_" not in model.lower():
            continue
        found.append((name, collector.lower(), emitter.lower()))
    if not found:
        raise ValueError("the listing holds no npn13G2 of the macro")
    if len({name for name, _, _ in found}) != len(found):
        raise ValueError("a device is listed twice")
    return found


def node_vector(node):
    return None if node == "0" else f"v({node})"


def saves(found):
    """Vectors to save: each device's collector current and each node that a collector or emitter uses."""
    nodes = sorted({node for _, collector, emitter in found for node in (collector, emitter) if node != "0"})
    return [f"@{name}[ic]" for name, _, _ in found] + [f"v({node})" for node in nodes]


def write_map(path, found):
    Path(path).write_text("".join(f"{name} {collector} {emitter}\n" for name, collector, emitter in found))


def read_map(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected device, collector and emitter")
        rows.append(tuple(fields))
    if not rows:
        raise ValueError(f"{path}: no devices")
    return rows


# FIGURES

def _voltage(vectors, node, path):
    if node == "0":
        return np.zeros_like(next(iter(vectors.values())))
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise ValueError(f"{path}: no vector for node {node}")


def stress(time, currents, vce, pd_fall):
    """Highest VCE with PD high, and highest VCE while a device carries more than a tenth of its settled
    current after PD falls. currents and vce map each device to its waveform on the time axis."""
    if not time[0] <= pd_fall < time[-1] - SETTLED_WINDOW_S:
        raise ValueError("PD must fall inside the record, a settled window before its end")
    asleep = time <= pd_fall
    awake = time > pd_fall
    settled_window = time >= time[-1] - SETTLED_WINDOW_S

    worst_asleep, worst_awake = (-np.inf, None), (-np.inf, None)
    for name, current in currents.items():
        voltage = vce[name]
        worst_asleep = max(worst_asleep, (float(np.max(voltage[asleep])), name))
        settled = float(np.mean(current[settled_window]))
        if settled < IDLE_CURRENT_A:
            continue
        conducting = awake & (current > CONDUCTING_FRACTION * settled)
        if np.any(conducting):
            worst_awake = max(worst_awake, (float(np.max(voltage[conducting])), name))
    if worst_awake[1] is None:
        raise ValueError("no npn13G2 carries current after PD falls")
    return worst_asleep, worst_awake


def measure(data_path, map_path, pd_fall):
    vectors = read_wrdata(data_path)
    time = next(iter(vectors.values()))
    currents, vce = {}, {}
    for name, collector, emitter in read_map(map_path):
        key = f"@{name}[ic]"
        if key not in vectors:
            raise ValueError(f"{data_path}: no vector {key}")
        currents[name] = vectors[key]
        vce[name] = _voltage(vectors, collector, data_path) - _voltage(vectors, emitter, data_path)
    (asleep, asleep_device), (awake, awake_device) = stress(time, currents, vce, pd_fall)
    return {"npn_vce_asleep_v": asleep, "npn_vce_conducting_v": awake}, (asleep_device, awake_device)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.safe_area")
    parser.add_argument("listing", help="output of ngspice's 'listing e'")
    parser.add_argument("map", help="device, collector and emitter of each npn13G2, written here")
    parser.add_argument("saves", help="the vectors to save, on one line, written here")
    options = parser.parse_args(arguments)
    try:
        found = devices(Path(options.listing).read_text())
    except (ValueError, OSError) as error:
        sys.exit(f"safe_area: {error}")
    write_map(options.map, found)
    Path(options.saves).write_text(" ".join(saves(found)) + "\n")


if __name__ == "__main__":
    main()
