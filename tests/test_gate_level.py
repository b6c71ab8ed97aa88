import os
import shutil
import subprocess

import pytest

from phaseshifter import gate_level
from signals import ROOT

CASES = ROOT / "tests/cases"
CELLS = CASES / "gate_cells.v"
TESTBENCH = CASES / "gate_cells_tb.v"

# q and q_n after the reset, three clock edges loading 1, 0 and 1, and a reset without an edge
EXPECTED = ["q 0 q_n 1", "q 1 q_n 0", "q 0 q_n 1", "q 1 q_n 0", "q 0 q_n 1"]


def simulate(folder, cells_text):
    cells = folder / "cells.v"
    cells.write_text(cells_text)
    primitives = gate_level.kit_models() / gate_level.PRIMITIVES
    subprocess.run(["iverilog", "-g2012", "-o", "cells.vvp", str(primitives), str(cells), str(TESTBENCH)],
                   cwd=folder, capture_output=True, check=True)
    run = subprocess.run(["vvp", "-n", "cells.vvp"], cwd=folder, capture_output=True, text=True, check=True)
    return [line for line in run.stdout.splitlines() if line.startswith("q ")]


def test_stripped_text():
    text = gate_level.strip_models(CELLS.read_text())
    assert "specify" not in text and "delayed_" not in text and "ifnone" not in text
    assert "ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);" in text
    assert "not (int_fwire_r, RESET_B);" in text
    assert "wire int_fwire_IQ, int_fwire_r, xcr_0;" in text
    assert "wire D" not in text
    assert text.count("endmodule") == 2 and "`celldefine" in text


def test_stripped_cells_clock_and_clear(tmp_path):
    assert simulate(tmp_path, gate_level.strip_models(CELLS.read_text())) == EXPECTED


def test_specify_stripped_alone_leaves_the_register_unknown(tmp_path):
    text = CELLS.read_text()
    start, end = text.index("specify", text.index("test_dfrbpq_1")), text.rindex("endspecify") + len("endspecify")
    text = text[:start] + text[end:]
    start, end = text.index("specify"), text.index("endspecify") + len("endspecify")
    lines = simulate(tmp_path, text[:start] + text[end:])
    assert len(lines) == len(EXPECTED) and all(line == "q x q_n x" for line in lines)


def test_kit_models_compile(tmp_path):
    cells, primitives = gate_level.write_models(tmp_path)
    assert cells.parent == tmp_path and "specify" not in cells.read_text()
    subprocess.run(["iverilog", "-g2012", "-o", "kit.vvp", str(primitives), str(cells)], cwd=tmp_path, check=True,
                   capture_output=True)


@pytest.mark.parametrize("text, message", [
    (CELLS.read_text()[:CELLS.read_text().index("\t\t$recrem")], "no endmodule"),
    (CELLS.read_text().replace("endspecify", "", 1), "open specify block"),
    (CELLS.read_text().replace("(int_fwire_r, delayed_RESET_B)", "(int_fwire_r, delayed_RESET)"),
     "delayed_RESET has no pin RESET"),
    (CELLS.read_text().replace("endmodule", "", 1), "opens inside another"),
    ("// no cells\n", "no module"),
])
def test_garbled_models_fail(text, message):
    with pytest.raises(ValueError, match=message):
        gate_level.strip_models(text)


def test_missing_model_file_fails(tmp_path):
    (tmp_path / gate_level.CELLS).write_text(CELLS.read_text())
    with pytest.raises(ValueError, match="sg13g2_udp.v: no such file"):
        gate_level.write_models(tmp_path / "run", library=tmp_path)
    with pytest.raises(ValueError, match="sg13g2_stdcell.v: no such file"):
        gate_level.write_models(tmp_path, library=tmp_path / "empty")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="no routed netlist"):
        gate_level.run(tmp_path, tmp_path / "6_final.v")


def test_unsupported_construct_fails():
    gate_level.check_log("cells.v:40: warning: timescale inherited\n")
    with pytest.raises(RuntimeError, match="left part of the design out: cells.v:42: sorry: ifnone"):
        gate_level.check_log("cells.v:42: sorry: ifnone with an edge-sensitive path is not supported.\n")


def synthesise(folder, rtl):
    """The decoder mapped to the kit's cells by Yosys alone, a quick stand-in for the routed netlist."""
    liberty = f"{os.environ['FLOW_HOME']}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    netlist = folder / "synthesised.v"
    script = (f"read_slang {rtl}; synth -top phase_decoder -flatten; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; write_verilog -noattr {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], cwd=folder, check=True, capture_output=True)
    return netlist


def test_gate_level_decoder_meets_the_table(tmp_path):
    figures, _ = gate_level.run(tmp_path, synthesise(tmp_path, ROOT / "rtl/phase_decoder.sv"))
    assert figures == {"gate_failures": 0, "gate_checked_states": 64, "gate_unknown_outputs": 0}


def test_gate_level_sign_fault_fails_sixteen_states(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = (ROOT / "tests/faults/decoder_sign.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, input=patch, text=True, check=True)
    figures, _ = gate_level.run(tmp_path, synthesise(tmp_path, tmp_path / "rtl/phase_decoder.sv"))
    assert figures["gate_failures"] == 16
    assert figures["gate_unknown_outputs"] == 0
