import argparse
import math
import re
import sys
from pathlib import Path

from phaseshifter.files import finite_number
from phaseshifter.model import MODEL_SOURCE
from phaseshifter.model_fit import PARAMETERS

_DEFAULT = re.compile(r"^(parameter real (\w+) = )([^\s;]+)(.*)$")


def read_parameters(path):
    """The name,value table that the model bench writes, with every parameter of the model."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != "name,value":
        raise ValueError(f"{path}: no 'name,value' header")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 2 or not fields[0]:
            raise ValueError(f"{path}:{number}: expected name,value")
        if fields[0] in values:
            raise ValueError(f"{path}:{number}: '{fields[0]}' given twice")
        values[fields[0]] = finite_number(fields[1], path, number, fields[0])
    missing = [name for name in PARAMETERS if name not in values]
    unknown = [name for name in values if name not in PARAMETERS]
    if missing or unknown:
        raise ValueError(f"{path}: missing {', '.join(missing) or 'none'}; unknown {', '.join(unknown) or 'none'}")
    return values


def engineering(value):
    """Five significant digits and an exponent that is a multiple of 3, as the model source writes them."""
    if value == 0:
        return "0"
    exponent = 3 * math.floor(math.log10(abs(value)) / 3)
    mantissa = f"{value / 10.0 ** exponent:.5g}"
    if abs(float(mantissa)) >= 1000:
        exponent += 3
        mantissa = f"{value / 10.0 ** exponent:.5g}"
    return mantissa if exponent == 0 else f"{mantissa}e{exponent}"


def write_defaults(source, values):
    """The model source with each listed parameter's default replaced, the comments kept in their column."""
    lines = source.splitlines(keepends=True)
    found = {}
    for index, line in enumerate(lines):
        match = _DEFAULT.match(line.rstrip("\n"))
        if not match or match.group(2) not in values:
            continue
        name = match.group(2)
        if name in found:
            raise ValueError(f"parameter '{name}' is declared twice")
        found[name] = index
        head, rest = match.group(1) + engineering(values[name]), match.group(4)
        comment = line.find("//")
        if comment >= 0:
            code, note = rest[:rest.find("//")].rstrip(), rest[rest.find("//"):]
            line = (head + code).ljust(comment - 1) + " " + note + "\n"
        else:
            line = head + rest + "\n"
        lines[index] = line
    missing = [name for name in values if name not in found]
    if missing:
        raise ValueError(f"no declaration of {', '.join(missing)} in the model source")
    return "".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.model_defaults")
    parser.add_argument("parameters", help="model_parameters.csv of a model bench run")
    parser.add_argument("--source", default=str(MODEL_SOURCE))
    options = parser.parse_args(arguments)
    try:
        values = read_parameters(options.parameters)
        source = Path(options.source)
        source.write_text(write_defaults(source.read_text(), values))
    except (OSError, ValueError) as error:
        print(f"model_defaults: {error}", file=sys.stderr)
        return 1
    print(f"wrote the defaults of {len(values)} parameters into {options.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
