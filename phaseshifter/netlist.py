import argparse
import re
import sys
from pathlib import Path

from phaseshifter.files import kit_path

SUBCIRCUIT = "phase_decoder"
PORTS = ([f"STATE[{bit}]" for bit in range(6)] + ["STROBE", "RST_N", "I_SIGN"]
         + [f"I_MAG[{bit}]" for bit in range(5)] + ["Q_SIGN"] + [f"Q_MAG[{bit}]" for bit in range(5)])
POWER = {"VDD": "VDDL", "VSS": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDDL"}
DROPPED = re.compile(r"sg13g2_(fill|decap)_\d+$")
TOKEN = re.compile(r"\\\S+|\d+'[bB][01]|[A-Za-z_][A-Za-z0-9_$]*|\d+|[()\[\]:,.;=]")


def kit_library():
    return kit_path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def read_library(path):
    """Port order of every .subckt in a SPICE library, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    cells = {}
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        ports = fields[2:]
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            ports += following[1:].split()
        cells[fields[1]] = [port for port in ports if "=" not in port]
    if not cells:
        raise ValueError(f"{path}: no subcircuits")
    return cells


# VERILOG

def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in re.finditer(r"\s*(\S)", text):
        if match.start(1) < position:
            continue
        found = TOKEN.match(text, match.start(1))
        if not found:
            raise ValueError(f"cannot read '{text[match.start(1):match.start(1) + 30].strip()}'")
        tokens.append(found.group(0).rstrip() if found.group(0).startswith("\\") else found.group(0))
        position = found.end()
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule":
            if statement:
                raise ValueError(f"statement without ';' before endmodule: {' '.join(statement)}")
            yield ["endmodule"]
        else:
            statement.append(token)
    if statement:
        raise ValueError(f"statement without ';': {' '.join(statement)}")


def _name(token):
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        raise ValueError(f"'{token}' is not a name")
    return token


def _net(tokens):
    """A connection: empty, a constant, a name, or one bit of a bus."""
    if not tokens:
        return None
    if len(tokens) == 1 and tokens[0] in CONSTANTS:
        return tokens[0]
    if len(tokens) == 1:
        return _name(tokens[0])
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return f"{_name(tokens[0])}[{tokens[2]}]"
    raise ValueError(f"cannot read the connection '{' '.join(tokens)}'")


def _declaration(tokens):
    """Bits named by an input, output or wire declaration."""
    rest = tokens[1:]
    bits = None
    if rest[:1] == ["["]:
        if len(rest) < 6 or rest[2] != ":" or rest[4] != "]" or not (rest[1].isdigit() and rest[3].isdigit()):
            raise ValueError(f"cannot read the range in '{' '.join(tokens)}'")
        high, low = int(rest[1]), int(rest[3])
        bits = range(low, high + 1) if high >= low else range(low, high - 1, -1)
        rest = rest[5:]
    names = [_name(token) for token in rest if token != ","]
    if not names or len(names) != (len(rest) + 1) // 2:
        raise ValueError(f"cannot read '{' '.join(tokens)}'")
    if bits is None:
        return names
    return [f"{name}[{bit}]" for name in names for bit in bits]


def _instance(tokens):
    if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
        raise ValueError(f"cannot read the statement '{' '.join(tokens[:8])}'")
    cell, name = _name(tokens[0]), _name(tokens[1])
    body = tokens[3:-1]
    pins = {}
    index = 0
    while index < len(body):
        if body[index] == "," and index > 0:
            index += 1
        if index + 2 >= len(body) or body[index] != "." or body[index + 2] != "(":
            raise ValueError(f"{name}: connections must be named (.PIN(net))")
        pin = _name(body[index + 1])
        close = body.index(")", index + 3) if ")" in body[index + 3:] else -1
        if close < 0:
            raise ValueError(f"{name}: pin {pin} is not closed")
        if pin in pins:
            raise ValueError(f"{name}: pin {pin} connected twice")
        pins[pin] = _net(body[index + 3:close])
        index = close + 1
    return cell, name, pins


def read_verilog(text):
    """Module name, its port bits, and its instances (cell, name, pins) from a structural netlist."""
    module, ports, instances, aliases = None, [], [], {}
    declared = {}
    ended = False
    for tokens in _statements(text):
        if not tokens:
            raise ValueError("empty statement")
        if ended:
            raise ValueError("text after endmodule")
        keyword = tokens[0]
        if keyword == "module":
            if module is not None:
                raise ValueError("more than one module")
            if len(tokens) < 2:
                raise ValueError("module without a name")
            module = _name(tokens[1])
        elif module is None:
            raise ValueError(f"'{keyword}' before the module header")
        elif keyword in ("input", "output", "inout"):
            for bit in _declaration(tokens):
                declared[bit] = keyword
                ports.append(bit)
        elif keyword == "wire":
            _declaration(tokens)
        elif keyword == "assign":
            if len(tokens) < 4 or "=" not in tokens:
                raise ValueError(f"cannot read '{' '.join(tokens)}'")
            split = tokens.index("=")
            aliases[_net(tokens[1:split])] = _net(tokens[split + 1:])
        elif keyword == "endmodule":
            ended = True
        else:
            instances.append(_instance(tokens))
    if module is None or not ended:
        raise ValueError("no complete module")
    return module, ports, instances, aliases


# SPICE

def _spice_name(net, ports):
    if net in ports:
        return net.replace("[", "").replace("]", "")
    spice = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return f"n{spice}" if spice[0].isdigit() else spice


def convert(text, library, command):
    module, ports, instances, aliases = read_verilog(text)
    if sorted(ports) != sorted(PORTS):
        raise ValueError(f"module {module} has ports {' '.join(ports)}, not those of {SUBCIRCUIT}")

    # Nets joined by assign take the port's name if they hold one, else the driver's.
    parent = {}
    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net
    for target, driver in aliases.items():
        if target in CONSTANTS or driver in CONSTANTS:
            raise ValueError(f"assign of a constant ({target} = {driver})")
        first, second = root(target), root(driver)
        if first == second:
            continue
        if first in ports and second in ports:
            raise ValueError(f"assign joins the ports {first} and {second}")
        if first in ports:
            parent[second] = first
        else:
            parent[first] = second

    def resolve(net):
        return root(net)

    names = {}
    def node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        net = resolve(net)
        spice = _spice_name(net, ports)
        key = spice.lower()
        if names.setdefault(key, net) != net or key in ("vddl", "vss"):
            raise ValueError(f"nets '{names[key]}' and '{net}' map to one SPICE node {spice}")
        return spice

    lines = [f"* Generated by {command}. Do not edit.",
             f".subckt {SUBCIRCUIT} {' '.join(_spice_name(port, ports) for port in PORTS)} VDDL VSS"]
    for port in PORTS:
        node(port)
    dropped = 0
    for cell, name, pins in instances:
        if DROPPED.match(cell):
            dropped += 1
            continue
        if cell not in library:
            raise ValueError(f"{name}: cell {cell} is not in the kit's library")
        order = library[cell]
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise ValueError(f"{name}: {cell} has no pin {', '.join(unknown)}")
        instance = _spice_name(name, ())
        nodes = []
        for pin in order:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pins.get(pin) is None:
                nodes.append(node(f"{instance}_{pin}_open"))
            else:
                nodes.append(node(pins[pin]))
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {SUBCIRCUIT}")
    return "\n".join(lines) + "\n", len(instances) - dropped


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m phaseshifter.netlist")
    parser.add_argument("verilog", help="the routed netlist (6_final.v)")
    parser.add_argument("output")
    parser.add_argument("--library", help="SPICE library of the cells (default: the kit's sg13g2_stdcell)")
    options = parser.parse_args(arguments)
    command = f"python3 -m phaseshifter.netlist {options.verilog} {options.output}"
    try:
        library = read_library(options.library or kit_library())
        verilog = Path(options.verilog)
        if not verilog.is_file():
            raise ValueError(f"{verilog}: no such file")
        text, count = convert(verilog.read_text(), library, command)
    except ValueError as error:
        sys.exit(f"netlist: {error}")
    Path(options.output).write_text(text)
    print(f"{options.output}: {count} cells")


if __name__ == "__main__":
    main()
