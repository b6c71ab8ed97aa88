import os
import shutil
import subprocess
import sys

import pytest

from phaseshifter import decoder
from signals import ROOT

CLEAN = """\
failures 0
checked_states 64
unknown_outputs 0
finished
"""


def test_parse_reads_each_figure_by_name():
    text = "mismatch: state 3 after its strobe\nunknown_outputs 2\nfailures 3\nchecked_states 61\nfinished\n"
    assert decoder.parse(text) == {"failures": 3, "checked_states": 61, "unknown_outputs": 2}


@pytest.mark.parametrize("text, message", [
    ("", "no failures"),
    (CLEAN.replace("checked_states 64\n", ""), "no checked_states"),
    (CLEAN.replace("finished\n", ""), "did not finish"),
    (CLEAN.replace("failures 0", "failures x"), "cannot read"),
    (CLEAN.replace("failures 0", "failures -1"), "cannot read"),
    (CLEAN + "failures 0\n", "printed twice"),
])
def test_parse_refuses_garbled_output(text, message):
    with pytest.raises(ValueError, match=message):
        decoder.parse(text)


def test_decoder_meets_the_table(tmp_path):
    figures = decoder.parse(decoder.simulate(tmp_path))
    assert figures == {"failures": 0, "checked_states": 64, "unknown_outputs": 0}


def test_planted_sign_fault_fails_sixteen_states(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = (ROOT / "tests/faults/decoder_sign.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, input=patch, text=True, check=True)
    figures = decoder.parse(decoder.simulate(tmp_path, design=tmp_path / "rtl/phase_decoder.sv"))
    assert figures["failures"] == 16
    assert figures["unknown_outputs"] == 0


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "phaseshifter.decoder"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert result.stdout == ""


def test_broken_rtl_fails_to_compile(tmp_path):
    broken = tmp_path / "phase_decoder.sv"
    broken.write_text((ROOT / "rtl/phase_decoder.sv").read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="iverilog exited"):
        decoder.simulate(tmp_path, design=broken)
