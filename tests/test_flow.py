import os
import subprocess
import sys

import pytest

from phaseshifter import flow
from signals import ROOT

SLOW = """\
Startpoint: STATE[4] (input port clocked by strobe)
corner slow setup_slack 0.7845
corner slow hold_slack 1.8656
corner slow max_slew_violations 0
corner slow max_capacitance_violations 2
corner slow max_fanout_violations 1
[INFO ANT-0002] Found 0 net violations.
corner slow antenna_violations 3
"""


def fast(setup, hold):
    return (SLOW.replace("slow", "fast").replace("0.7845", str(setup)).replace("1.8656", str(hold))
            .replace("violations 2", "violations 0").replace("violations 1", "violations 0"))


def test_corner_values():
    values = flow.parse_corner(SLOW, "slow")
    assert values == {"setup_slack": 0.7845, "hold_slack": 1.8656, "max_slew_violations": 0,
                      "max_capacitance_violations": 2, "max_fanout_violations": 1, "antenna_violations": 3}


@pytest.mark.parametrize("text, message", [
    (SLOW.replace("corner slow hold_slack 1.8656\n", ""), "no hold_slack"),
    (SLOW.replace("0.7845", "nan"), "nothing was timed"),
    (SLOW.replace("0.7845", "1e+30"), "nothing was timed"),
    (SLOW.replace("violations 2", "violations two"), "not a number"),
    (SLOW.replace("violations 2", "violations -2"), "negative count"),
    (SLOW.replace("corner slow setup_slack", "corner fast setup_slack"), "cannot read"),
    (SLOW + "corner slow setup_slack 1.0\n", "printed twice"),
    ("", "no setup_slack"),
])
def test_garbled_corner_fails(text, message):
    with pytest.raises(ValueError, match=message):
        flow.parse_corner(text, "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_figures_take_the_worst_of_both_corners(order):
    corners = {"slow": flow.parse_corner(SLOW, "slow"), "fast": flow.parse_corner(fast(-0.25, 2.0), "fast")}
    figures = flow.figures({name: corners[name] for name in order}, route_drc=4)
    assert figures["worst_slack_ns"] == pytest.approx(-0.25)
    assert figures["antenna_violations"] == 3
    assert figures["electrical_violations"] == 3
    assert figures["violations"] == 4 + 3 + 3
    assert figures["setup_slack_fast_ns"] == pytest.approx(-0.25)
    assert figures["hold_slack_slow_ns"] == pytest.approx(1.8656)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_hold_can_be_the_worst(order):
    corners = {"slow": flow.parse_corner(SLOW, "slow"), "fast": flow.parse_corner(fast(1.5, 0.1), "fast")}
    figures = flow.figures({name: corners[name] for name in order}, route_drc=0)
    assert figures["worst_slack_ns"] == pytest.approx(0.1)


def test_route_drc_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.count_route_drc(report) == 0
    report.write_text("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
                      "violation type: Metal2.Spacing\n  srcs: net3\n")
    assert flow.count_route_drc(report) == 2
    with pytest.raises(ValueError, match="no routing DRC report"):
        flow.count_route_drc(tmp_path / "missing.rpt")


def test_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        flow.figures({}, route_drc=0)


def test_missing_flow_home_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, "-m", "phaseshifter.flow", "--work", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert result.stdout == ""


def test_missing_routed_block_fails(tmp_path):
    with pytest.raises(RuntimeError, match="timing at slow exited"):
        flow.measure(tmp_path)


def test_missing_routed_netlist_fails_the_gate_level_run(tmp_path):
    with pytest.raises(ValueError, match="no routed netlist"):
        flow.check_gates(tmp_path)
