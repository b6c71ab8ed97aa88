import re
from pathlib import Path

from phaseshifter import decoder
from phaseshifter.files import kit_path

CELLS = "sg13g2_stdcell.v"
PRIMITIVES = "sg13g2_udp.v"
STRIPPED = "sg13g2_stdcell_stripped.v"
FIGURES = {"failures": "gate_failures", "checked_states": "gate_checked_states",
           "unknown_outputs": "gate_unknown_outputs"}

KEYWORD = re.compile(r"\b(module|endmodule|specify|endspecify)\b")
HEADER = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;")
WIRES = re.compile(r"\bwire\s+([^;]*);")
DELAYED = re.compile(r"\bdelayed_(\w+)\b")


def kit_models():
    return kit_path("libs.ref/sg13g2_stdcell/verilog")


# MODELS

def _modules(text):
    """(start, end) of each module, with every specify block closed inside its own module."""
    spans, start, inside = [], None, False
    for match in KEYWORD.finditer(text):
        word = match.group(1)
        if word == "module":
            if start is not None:
                raise ValueError(f"module at offset {match.start()} opens inside another")
            start = match.start()
        elif word == "endmodule":
            if start is None or inside:
                raise ValueError(f"endmodule at offset {match.start()} closes no module or an open specify block")
            spans.append((start, match.end()))
            start = None
        elif word == "specify":
            if start is None or inside:
                raise ValueError(f"specify at offset {match.start()} outside a module or inside another")
            inside = True
        else:
            if not inside:
                raise ValueError(f"endspecify at offset {match.start()} closes no specify block")
            inside = False
    if start is not None:
        raise ValueError("the last module has no endmodule")
    if not spans:
        raise ValueError("no module")
    return spans


def _strip_module(text):
    header = HEADER.search(text)
    if not header:
        raise ValueError(f"cannot read the module header '{text[:60].strip()}'")
    name = header.group(1)
    ports = {port.strip() for port in header.group(2).split(",")}

    # Icarus does not support the kit's ifnone edge-sensitive paths, and a zero-delay run needs no timing.
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)

    # Only the specify block drives the delayed_X nets, so without it they stay unknown and each is
    # replaced by its pin X.
    for pin in DELAYED.findall(text):
        if pin not in ports:
            raise ValueError(f"{name}: delayed_{pin} has no pin {pin}")

    def wires(match):
        kept = [net.strip() for net in match.group(1).split(",") if not DELAYED.fullmatch(net.strip())]
        return f"wire {', '.join(kept)};" if kept else ""

    text = WIRES.sub(wires, text)
    return DELAYED.sub(r"\1", text)


def strip_models(text):
    """The kit's cell models as Icarus reads them: no comments, no specify blocks and no delayed_X nets."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    pieces, position = [], 0
    for start, end in _modules(text):
        pieces += [text[position:start], _strip_module(text[start:end])]
        position = end
    pieces.append(text[position:])
    return "".join(pieces)


def write_models(folder, library=None):
    """The stripped cell models in folder, and the kit's primitives beside them; returns both paths."""
    library = Path(library).resolve() if library else kit_models()
    cells, primitives = library / CELLS, library / PRIMITIVES
    for path in (cells, primitives):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
    stripped = Path(folder) / STRIPPED
    stripped.write_text(strip_models(cells.read_text()))
    return stripped, primitives


# SIMULATION

def check_log(text):
    """Icarus goes on after a 'sorry' for a construct it does not support, which must not pass unseen."""
    for line in text.splitlines():
        if "sorry:" in line:
            raise RuntimeError(f"Icarus left part of the design out: {line.strip()}")


def run(folder, netlist, library=None):
    """The decoder's testbench on the routed netlist; returns its figures under gate-level names."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ValueError(f"{netlist}: no routed netlist")
    models = write_models(folder, library)
    output = decoder.simulate(folder, design=netlist, models=models)
    check_log((folder / "decoder.log").read_text())
    figures = decoder.parse(output)
    return {FIGURES[name]: value for name, value in figures.items()}, output
