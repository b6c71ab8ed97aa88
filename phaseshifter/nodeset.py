import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from phaseshifter.files import read_operating_point

INCLUDE = re.compile(r"""(?i)^(\s*\.inc\w*\s+)['"]?([^'"\s]+)['"]?\s*$""")
PARAM = re.compile(r"(?i)^\s*\.param\s+(.*)$")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
FAILURE = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal|FATAL)\b.*$|^.*(?:simulation\(s\) aborted|Timestep too small).*$")
START_CONTROL = [".control", "op", "set filetype=ascii", "write start.raw", ".endc"]


# DECKS

def header_params(header):
    """Names of the parameters that the corner's header sets."""
    names = set()
    for line in header.splitlines():
        match = PARAM.match(line)
        if match:
            names.update(name.lower() for name, _ in ASSIGNMENT.findall(match[1]))
    return names


def deck_lines(deck, root, corner_params):
    """The deck less its title and .end, with whole include paths and without the defaults the corner sets."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), deck.read_text())
    lines = []
    for line in text.splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        include = INCLUDE.match(line)
        if include:
            name = Path(include[2])
            path = name if name.is_absolute() else deck.parent / name
            if not path.exists():
                path = root / name
            line = f'{include[1]}"{path.resolve()}"'
        param = PARAM.match(line)
        if param:
            # A parameter defined twice confuses ngspice, so the corner's value replaces the deck's.
            kept = [f"{name}={value}" for name, value in ASSIGNMENT.findall(param[1])
                    if name.lower() not in corner_params]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        lines.append(line)
    return lines


def replace_control(lines, control):
    marks = [line.strip().lower() for line in lines]
    if ".control" not in marks or ".endc" not in marks[marks.index(".control"):]:
        raise ValueError("the deck has no .control block")
    start = marks.index(".control")
    end = marks.index(".endc", start)
    return lines[:start] + control + lines[end + 1:]


def compose(title, header, netlist, lines, nodeset=None):
    includes = [header, netlist] + ([nodeset] if nodeset else [])
    return "\n".join([title, *(f'.include "{path}"' for path in includes), *lines, ".end"]) + "\n"


def nodeset_lines(point):
    """A .nodeset for every node voltage of an operating point, less the device-internal nodes (with #) that ngspice refuses."""
    return [f".nodeset {name}={value:.12e}" for name, (kind, value) in point.items()
            if kind == "voltage" and "#" not in name]


# NGSPICE

def simulate(deck, folder):
    """Run one deck in the run folder, copy its log to stdout, and fail on any error that ngspice reports."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    log = deck.with_suffix(".log")
    log.write_text(done.stdout)
    sys.stdout.write(done.stdout)
    sys.stdout.flush()
    failure = FAILURE.search(done.stdout)
    if failure:
        raise RuntimeError(f"{deck.name}: {failure[0].strip()}; see {log}")
    if done.returncode != 0:
        raise RuntimeError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    return done.stdout


def run(deck, root, folder, header, netlist):
    title = deck.read_text().splitlines()[0]
    lines = deck_lines(deck, root, header_params(header.read_text()))

    # START
    start = folder / "start.sp"
    start.write_text(compose(title, header, netlist, replace_control(lines, START_CONTROL)))
    log = simulate(start, folder)
    # ngspice falls back to a transient when an operating point fails, which can leave a latch anywhere.
    if "Transient op finished" in log:
        raise RuntimeError("the start operating point converged only through ngspice's transient fallback")
    nodes = nodeset_lines(read_operating_point(folder / "start.raw"))
    if not nodes:
        raise RuntimeError("the start operating point holds no node voltage")
    nodeset = folder / "nodeset.inc"
    nodeset.write_text("\n".join(nodes) + "\n")

    # BENCH
    bench = folder / "bench.sp"
    bench.write_text(compose(title, header, netlist, lines, nodeset))
    simulate(bench, folder)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m phaseshifter.nodeset",
        description="Run a bench deck from a .nodeset of its own operating point, inside a signoff command bench.")
    parser.add_argument("deck", type=Path)
    options = parser.parse_args(arguments)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        sys.exit(f"nodeset: {', '.join(missing)} not set; run it as a signoff command bench")
    root = Path.cwd()
    deck = (root / options.deck).resolve()
    try:
        run(deck, root, Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"nodeset: {error}")


if __name__ == "__main__":
    sys.exit(main())
