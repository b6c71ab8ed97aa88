from phaseshifter import netlist
from signals import ROOT
from test_bench_copies import subcircuit

CORE = ROOT / "circuit/phaseshifter_core.sp"
TOP = ROOT / "circuit/phaseshifter_top.sp"
REFERENCE = ROOT / "benches/cells/top_code_ports.sp"
CODE_PORTS = ["I_SIGN"] + [f"I_MAG{bit}" for bit in range(5)] + ["Q_SIGN"] + [f"Q_MAG{bit}" for bit in range(5)]


def instances(lines):
    """Instance name to (nets by port name of its subcircuit, subcircuit name)."""
    return {words[0]: (words[1:-1], words[-1]) for words in lines if words[0].startswith("X")}


def decoder_ports():
    return [port.replace("[", "").replace("]", "") for port in netlist.PORTS] + ["VDDL", "VSS"]


def core_ports():
    return subcircuit(CORE.read_text(), "phaseshifter_core")[0][2:]


def code_nets(text, name):
    cells = instances(subcircuit(text, name))
    decoder = dict(zip(decoder_ports(), cells["XDEC"][0]))
    core = dict(zip(core_ports(), cells["XCORE"][0]))
    return decoder, core, cells


def test_top_cell_joins_each_code_bit_to_its_own_port():
    decoder, core, cells = code_nets(TOP.read_text(), "phaseshifter_top")
    assert [cells[name][1] for name in ("XDEC", "XCORE")] == ["PHASE_DECODER", "PHASESHIFTER_CORE"]
    for port in CODE_PORTS:
        assert decoder[port] == core[port] == port
    assert decoder["VDDL"] == core["VDDL"] == "VDDL" and decoder["VSS"] == core["VSS"] == "VSS"


def test_reversed_bus_is_caught():
    text = TOP.read_text().replace("I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN",
                                   "I_MAG4 I_MAG3 I_MAG2 I_MAG1 I_MAG0 Q_SIGN", 1)
    decoder, core, _ = code_nets(text, "phaseshifter_top")
    assert any(decoder[port] != core[port] for port in CODE_PORTS)


def test_reference_cell_keeps_the_order_and_opens_the_decoder():
    top = instances(subcircuit(TOP.read_text(), "phaseshifter_top"))
    reference = instances(subcircuit(REFERENCE.read_text(), "top_code_ports"))
    assert list(reference) == list(top)
    decoder, core, _ = code_nets(REFERENCE.read_text(), "top_code_ports")
    for port in CODE_PORTS:
        assert core[port] == port
        assert decoder[port] == f"OPEN_{port}"


def wire_loads(text, name):
    """Net to capacitance (F) of each cparasitic in a subcircuit."""
    loads = {}
    for words in subcircuit(text, name):
        if words[0].startswith("X") and "CPARASITIC" in words:
            assert words[2] == "VSS" and words[4].startswith("C=") and words[4].endswith("F")
            assert words[1] not in loads
            loads[words[1]] = float(words[4][2:-1]) * 1e-15
    return loads


def test_decoder_nets_carry_wire_loads():
    loads = wire_loads(TOP.read_text(), "phaseshifter_top")
    assert sorted(loads) == sorted(CODE_PORTS + ["STROBE", "RST_N"] + [f"STATE{bit}" for bit in range(6)])
    assert all(10e-15 <= value <= 100e-15 for value in loads.values())
    assert wire_loads(REFERENCE.read_text(), "top_code_ports") == loads
