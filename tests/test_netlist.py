import subprocess
import sys

import pytest

from phaseshifter import netlist
from signals import ROOT

CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def library():
    return netlist.read_library(netlist.kit_library())


def convert(path, library):
    return netlist.convert(path.read_text(), library, "test")


def test_known_netlist(library):
    text, count = convert(CASES / "decoder_netlist.v", library)
    lines = text.splitlines()
    assert lines[1] == (".subckt phase_decoder STATE0 STATE1 STATE2 STATE3 STATE4 STATE5 STROBE RST_N "
                        "I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4 "
                        "VDDL VSS")
    assert lines[2:] == [
        "XI_MAG_0___DFF_PN1_ _000_ I_MAG_0___DFF_PN1__Q_N_open STROBE q_magnitude_0_ RST_N VDDL VSS sg13g2_dfrbp_1",
        "X_1_ I_SIGN _000_ VDDL VSS sg13g2_inv_1",
        "Xoutput1 I_MAG0 I_SIGN VDDL VSS sg13g2_buf_1",
        "X_2_ q_magnitude_0_ STATE5 STATE0 VDDL VSS sg13g2_nand2_1",
        "Xtie1 Q_SIGN VDDL VSS sg13g2_tielo",
        ".ends phase_decoder",
    ]
    assert count == 5


def test_kit_port_order(library):
    assert library["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert library["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("decoder_netlist_garbled.v", "connections must be named"),
    ("decoder_netlist_unknown_cell.v", "sg13g2_inv_7 is not in the kit's library"),
])
def test_bad_netlists_fail(library, case, message):
    with pytest.raises(ValueError, match=message):
        convert(CASES / case, library)


@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "", "no complete module"),
    (" wire net1;", " wire net1", "is not a name"),
    (".Y(net1)", ".Z(net1)", "has no pin Z"),
    ("output [4:0] Q_MAG;", "output [3:0] Q_MAG;", "not those of phase_decoder"),
    ("assign I_SIGN = net1;", "assign I_SIGN = Q_SIGN;", "joins the ports"),
    (".A(_000_)", ".A(_000_), .A(net1)", "connected twice"),
])
def test_edited_netlists_fail(library, old, new, message):
    text = (CASES / "decoder_netlist.v").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        netlist.convert(text.replace(old, new, 1), library, "test")


def test_nets_that_differ_only_in_case_fail(library):
    text = (CASES / "decoder_netlist.v").read_text().replace(".Y(\\q_magnitude[0] )", ".Y(Q_magnitude_0_)")
    with pytest.raises(ValueError, match="one SPICE node"):
        netlist.convert(text, library, "test")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "phaseshifter.netlist", str(tmp_path / "none.v"),
                             str(tmp_path / "out.sp")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "out.sp").exists()
