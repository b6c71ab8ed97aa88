import os
import re
import subprocess
import sys

import pytest

from phaseshifter import nodeset
from phaseshifter.files import read_operating_point
from signals import ROOT

HEADER = """.option seed=3
.temp 27
.param vdd=2
.param load=4k
"""

NETLIST = """.subckt divider top out bottom
R1 top mid 1k
D1 mid out diode_rs
R2 out bottom {load}
.model diode_rs d is=1e-14 rs=10
.ends divider
"""

DECK = """divider: its output with and without a nodeset
.include parts/source.sp
.param load=1k gain = 3
Xdut top out 0 divider
Bscaled scaled 0 V = {gain}*v(out)
.control
op
let scaled = v(scaled)
echo "scaled $&scaled" > out.txt
.endc
.end
"""


def write_case(folder, deck=DECK):
    (folder / "parts").mkdir()
    (folder / "parts/source.sp").write_text("Vtop top 0 {vdd}\n")
    (folder / "bench.in").write_text(deck)
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text(NETLIST)
    run_folder = folder / "run"
    run_folder.mkdir()
    return run_folder


def run_nodeset(folder, run_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "phaseshifter.nodeset", "bench.in"], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_bench_runs_from_its_own_operating_point(tmp_path):
    run_folder = write_case(tmp_path)
    result = run_nodeset(tmp_path, run_folder)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr

    # the corner's load of 4k replaces the deck's default, and the deck's own gain stays
    scaled = float((run_folder / "out.txt").read_text().split()[1])
    assert 3 * 4e3 * (2 - 0.8) / 5e3 < scaled < 3 * 4e3 * (2 - 0.4) / 5e3

    lines = (run_folder / "nodeset.inc").read_text().splitlines()
    names = [re.match(r"\.nodeset (\S+)=\S+$", line)[1] for line in lines]
    assert "v(out)" in names and "v(xdut.mid)" in names
    assert not any("#" in name for name in names)
    assert '.include "' + str(run_folder / "nodeset.inc") + '"' in (run_folder / "bench.sp").read_text()


def test_deck_without_control_refused(tmp_path):
    run_folder = write_case(tmp_path, DECK.replace(".control\n", "").replace(".endc\n", ""))
    result = run_nodeset(tmp_path, run_folder)
    assert result.returncode != 0
    assert "no .control block" in result.stderr


def test_ngspice_error_fails_the_command(tmp_path):
    run_folder = write_case(tmp_path, DECK.replace("Xdut top out 0 divider", "Xdut top out 0 no_such_cell"))
    result = run_nodeset(tmp_path, run_folder)
    assert result.returncode != 0
    assert "nodeset: start.sp" in result.stderr


def test_outside_signoff_refused(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "phaseshifter.nodeset", "benches/states.sp"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "run it as a signoff command bench" in result.stderr


def test_deck_lines(tmp_path):
    run_folder = write_case(tmp_path)
    lines = nodeset.deck_lines(tmp_path / "bench.in", tmp_path, nodeset.header_params(HEADER))
    assert lines[0] == f'.include "{tmp_path / "parts/source.sp"}"'
    assert lines[1] == ".param gain=3"
    assert ".end" not in lines and not any(line.startswith("divider:") for line in lines)
    assert run_folder.exists()


def test_nodeset_lines_keep_node_voltages_only():
    point = {"v(out)": ("voltage", 1.25), "v(n.xdut.r1#i1)": ("voltage", 0.5), "i(vtop)": ("current", -1e-3)}
    assert nodeset.nodeset_lines(point) == [".nodeset v(out)=1.250000000000e+00"]


def test_garbled_operating_point_refused(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                   "Variables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(ValueError, match="1 values for 2 variables"):
        read_operating_point(raw)
    raw.write_text(raw.read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(ValueError, match="not one real operating point"):
        read_operating_point(raw)
