import numpy as np
import pytest

from phaseshifter import safe_area

LISTING = """\
\ttest

    74 : q.xdut.xbuf.xqp1.qnpn13g2 xdut.buf_n xdut.xbuf.bp xdut.xbuf.ep xdut.xbuf.xqp1.s1 xdut.xbuf.xqp1.t xdut.xbuf.xqp1:npn13g2_nx_vbic dtemp=    0.0     m=1
    75 : .model xdut.xbuf.xqp1:npn13g2_nx_vbic npn level=9 vce_max=1.6
    74 : q.xdut.xppf.x90.qnpn13g2 0 0 0 xdut.xppf.x90.s1 xdut.xppf.x90.t xdut.xppf.x90:npn13g2_nx_vbic dtemp=    0.0     m=1
    74 : q.xcombiner.xq1.qnpn13g2 comb_p out_p xcombiner.e xcombiner.xq1.s1 xcombiner.xq1.t xcombiner.xq1:npn13g2_nx_vbic m=1
    12 : m.xdut.xbias.xmvb.nsg13_hv_nmos xdut.vb_rf xdut.vgt 0 0 sg13_hv_nmos w=3e-05
"""


def test_devices_of_the_macro_from_the_listing():
    found = safe_area.devices(LISTING)
    assert found == [("q.xdut.xbuf.xqp1.qnpn13g2", "xdut.buf_n", "xdut.xbuf.ep"),
                     ("q.xdut.xppf.x90.qnpn13g2", "0", "0")]
    assert safe_area.saves(found) == ["@q.xdut.xbuf.xqp1.qnpn13g2[ic]", "@q.xdut.xppf.x90.qnpn13g2[ic]",
                                      "v(xdut.buf_n)", "v(xdut.xbuf.ep)"]


def test_listing_without_macro_devices_fails():
    with pytest.raises(ValueError):
        safe_area.devices(LISTING.replace("q.xdut.", "q.xother."))


def _records():
    """Device a sits at 2.0 V with PD high, and its current rises through a tenth of its settled 1 mA
    at 20 ns, while its VCE falls from 1.8 V by 10 mV a nanosecond. Device b holds 1.0 V and 0.5 mA."""
    time = np.arange(0.0, 100.5e-9, 0.5e-9)
    pd_fall = 10e-9
    ramp = np.clip((time - pd_fall) / 100e-9, 0.0, None)
    current_a = np.where(time < 60e-9, 1e-3 * ramp, 1e-3)
    vce_a = np.where(time <= pd_fall, 2.0, 1.8 - 0.01e9 * (time - pd_fall))
    vce_a = np.maximum(vce_a, 1.3)
    current_b = np.where(time <= pd_fall, 0.0, 0.5e-3)
    vce_b = np.full_like(time, 1.0)
    return time, pd_fall, {"a": current_a, "b": current_b}, {"a": vce_a, "b": vce_b}


def test_stress_known_answer():
    time, pd_fall, currents, vce = _records()
    (asleep, asleep_device), (awake, awake_device) = safe_area.stress(time, currents, vce, pd_fall)
    assert asleep == pytest.approx(2.0) and asleep_device == "a"
    # a tenth of 1 mA is reached 10 ns after PD falls, where VCE is 1.8 - 0.1 V; the first sample past it counts
    assert awake == pytest.approx(1.695, abs=0.006) and awake_device == "a"


def test_stress_worst_in_both_orders():
    time, pd_fall, currents, vce = _records()
    forward = safe_area.stress(time, currents, vce, pd_fall)
    backward = safe_area.stress(time, dict(reversed(currents.items())), dict(reversed(vce.items())), pd_fall)
    assert forward == backward


def test_idle_device_does_not_count_as_conducting():
    time, pd_fall, currents, vce = _records()
    currents["idle"] = np.zeros_like(time)
    vce["idle"] = np.full_like(time, 3.0)
    (asleep, device), (awake, _) = safe_area.stress(time, currents, vce, pd_fall)
    assert device == "idle" and asleep == pytest.approx(3.0)
    assert awake < 1.8


def test_record_without_current_fails():
    time, pd_fall, currents, vce = _records()
    with pytest.raises(ValueError):
        safe_area.stress(time, {name: 0 * value for name, value in currents.items()}, vce, pd_fall)


def test_measure_reads_the_run_files(tmp_path):
    time, pd_fall, currents, vce = _records()
    lines = ["time @q.xdut.a[ic] xdut.c xdut.e"]
    for index, moment in enumerate(time):
        lines.append(f"{moment:.6e} {currents['a'][index]:.6e} {vce['a'][index] + 0.4:.6e} 0.4")
    (tmp_path / "npn.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "npn_map.txt").write_text("q.xdut.a xdut.c xdut.e\n")
    figures, devices = safe_area.measure(tmp_path / "npn.txt", tmp_path / "npn_map.txt", pd_fall)
    assert figures["npn_vce_asleep_v"] == pytest.approx(2.0)
    assert figures["npn_vce_conducting_v"] == pytest.approx(1.695, abs=0.006)


def test_measure_fails_on_a_missing_vector_or_map(tmp_path):
    (tmp_path / "npn.txt").write_text("time @q.xdut.a[ic]\n0 0\n1e-7 1e-3\n")
    (tmp_path / "npn_map.txt").write_text("q.xdut.a xdut.c xdut.e\n")
    with pytest.raises(ValueError):
        safe_area.measure(tmp_path / "npn.txt", tmp_path / "npn_map.txt", 10e-9)
    (tmp_path / "npn_map.txt").write_text("q.xdut.a xdut.c\n")
    with pytest.raises(ValueError):
        safe_area.read_map(tmp_path / "npn_map.txt")
    with pytest.raises(ValueError):
        safe_area.read_map(tmp_path / "absent.txt")
