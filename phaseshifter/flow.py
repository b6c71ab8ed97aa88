import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from phaseshifter import gate_level

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
TIMING = ROOT / "flow/timing.tcl"
DESIGN = "phase_decoder"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2
CORNER_FIELDS = ("setup_slack", "hold_slack", "max_slew_violations", "max_capacitance_violations",
                 "max_fanout_violations", "antenna_violations")
COUNT_FIELDS = CORNER_FIELDS[2:]
UNTIMED_NS = 1e6


# REPORTS

def parse_corner(text, corner):
    """The 'corner NAME FIELD VALUE' lines that flow/timing.tcl prints for one corner."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "corner":
            continue
        if len(fields) != 4 or fields[1] != corner or fields[2] not in CORNER_FIELDS:
            raise ValueError(f"{corner}: line {number}: cannot read '{line.strip()}'")
        name = fields[2]
        if name in values:
            raise ValueError(f"{corner}: {name} printed twice")
        try:
            value = int(fields[3]) if name in COUNT_FIELDS else float(fields[3])
        except ValueError:
            raise ValueError(f"{corner}: line {number}: '{fields[3]}' is not a number") from None
        if name in COUNT_FIELDS and value < 0:
            raise ValueError(f"{corner}: line {number}: negative count")
        # OpenSTA reports a huge slack, not an error, when no path is constrained.
        if not abs(value) < UNTIMED_NS:
            raise ValueError(f"{corner}: line {number}: {name} is {fields[3]}, so nothing was timed")
        values[name] = value
    missing = [name for name in CORNER_FIELDS if name not in values]
    if missing:
        raise ValueError(f"{corner}: no {', '.join(missing)} in the timing report")
    return values


def count_route_drc(path):
    """Violations in the detailed router's report, which it leaves empty when the routing is clean."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no routing DRC report")
    return sum(1 for line in path.read_text().splitlines() if line.strip().startswith("violation type:"))


def figures(corners, route_drc):
    """The bench's figures from each corner's values and the routing DRC count."""
    if not corners:
        raise ValueError("no corner was timed")
    antenna = max(values["antenna_violations"] for values in corners.values())
    electrical = sum(values[name] for values in corners.values()
                     for name in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"))
    result = {
        "violations": route_drc + antenna + electrical,
        "worst_slack_ns": min(min(values["setup_slack"], values["hold_slack"]) for values in corners.values()),
        "route_drc_violations": route_drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
    }
    for corner, values in corners.items():
        result[f"setup_slack_{corner}_ns"] = values["setup_slack"]
        result[f"hold_slack_{corner}_ns"] = values["hold_slack"]
    return result


# FLOW

def _liberty(corner):
    flow_home = os.environ["FLOW_HOME"]
    name = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}[corner]
    return f"{flow_home}/platforms/{PLATFORM}/lib/{name}"


def results_folder(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def run_flow(work):
    """The stock flow to the routed block; returns wall and CPU seconds."""
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    # The flow's make must not inherit the flags and job server of a make that runs this script.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise RuntimeError("make is not installed") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise RuntimeError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def time_corner(work, corner):
    results = results_folder(work)
    environment = dict(os.environ, RESULTS=str(results), LIBERTY=_liberty(corner), SDC=str(SDC), CORNER=corner)
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING)]
    try:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("openroad is not installed") from None
    (Path(work) / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"timing at {corner} exited with {result.returncode}, see timing_{corner}.log")
    return parse_corner(result.stdout, corner)


def measure(work):
    corners = {corner: time_corner(work, corner) for corner in ("slow", "fast")}
    route_drc = count_route_drc(Path(work) / "reports" / PLATFORM / DESIGN / "base/5_route_drc.rpt")
    return figures(corners, route_drc)


def check_gates(work):
    """The decoder's testbench on the routed netlist, with the kit's cell models stripped for Icarus."""
    result, output = gate_level.run(Path(work) / "gate_level", results_folder(work) / "6_final.v")
    for line in output.splitlines():
        if line.startswith(("mismatch:", "unknown:")):
            print(f"gate level {line}", file=sys.stderr)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.flow")
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/flow)")
    options = parser.parse_args(arguments)
    if options.work:
        work = Path(options.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        sys.exit("flow: give --work or set SIGNOFF_DIR")

    try:
        wall, cpu = run_flow(work)
        result = measure(work.resolve())
        result.update(check_gates(work.resolve()))
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"flow: {error}")
    result["flow_wall_s"] = wall
    result["flow_cpu_s"] = cpu
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
