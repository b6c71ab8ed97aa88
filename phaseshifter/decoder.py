import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/phase_decoder.sv"
TESTBENCH = ROOT / "benches/decoder/phase_decoder_tb.sv"
VECTORS = ROOT / "benches/decoder/vectors.hex"
FIGURES = ("failures", "checked_states", "unknown_outputs")


def parse(text):
    """The testbench's figures from its output, which must end in its 'finished' line."""
    figures = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] in FIGURES:
            if len(fields) != 2 or not fields[1].isdigit():
                raise ValueError(f"line {number}: cannot read '{line.strip()}'")
            if fields[0] in figures:
                raise ValueError(f"line {number}: {fields[0]} printed twice")
            figures[fields[0]] = int(fields[1])
        elif fields == ["finished"]:
            finished = True
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the testbench output")
    if not finished:
        raise ValueError("the testbench did not finish")
    return {name: figures[name] for name in FIGURES}


def _run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError(f"{command[0]} is not installed") from None
    log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(folder, design=RTL, models=()):
    """The testbench on the RTL, or on a netlist with the cell models it needs."""
    folder = Path(folder)
    sources = [str(path) for path in models] + [str(design), str(TESTBENCH)]
    with open(folder / "decoder.log", "w") as log:
        _run(["iverilog", "-g2012", "-o", "decoder.vvp", *sources], folder, log)
        return _run(["vvp", "-n", "decoder.vvp", f"+vectors={VECTORS}"], folder, log)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="decoder_")
    try:
        output = simulate(folder)
        figures = parse(output)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"decoder: {error}")
    for line in output.splitlines():
        if line.startswith(("mismatch:", "unknown:")):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
