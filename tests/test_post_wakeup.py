import numpy as np
import pytest

from phaseshifter.post import wakeup
from signals import carrier, time_axis, write_wrdata

GAIN = 2.5
STEP_S = 20e-12
PHASE = 40.0


def write_run(folder, record_ns, gain_tail_db=0.0, gain_tau=1e-6, phase_tail_deg=0.0,
              phase_tau=200e-9, pd_fall_ns=50.0):
    """Output off until PD falls, then a gain and phase that decay onto GAIN and PHASE."""
    pd_fall = pd_fall_ns * 1e-9
    time = time_axis(record_ns * 1e-9, STEP_S)
    awake = np.clip(time - pd_fall, 0, None)
    gain = GAIN * 10 ** (gain_tail_db * np.exp(-awake / gain_tau) / 20) * (time >= pd_fall)
    phase = PHASE + phase_tail_deg * np.exp(-awake / phase_tau)
    vin = carrier(time, 0.05, 15.0)
    vout = carrier(time, 0.05 * gain, 15.0 + phase) + 0.01 * (time >= pd_fall)
    write_wrdata(folder / "wake.txt", "time", time, [("vout", vout), ("vin", vin)])

    settled_time = time_axis(60e-9, STEP_S)
    write_wrdata(folder / "settled.txt", "time", settled_time, [
        ("vout", carrier(settled_time, 0.05 * GAIN, 15.0 + PHASE)),
        ("vin", carrier(settled_time, 0.05, 15.0)),
    ])
    (folder / "pd_fall_ns.txt").write_text(f"{pd_fall_ns}\n")

    # one npn13G2 at 0.4 V with PD high and 1.2 V once its 1 mA flows, 2 ns after PD falls
    conducting = time >= pd_fall + 2e-9
    collector = np.where(conducting, 2.0, 2.5)
    emitter = np.where(conducting, 0.8, 2.1)
    write_wrdata(folder / "npn.txt", "time", time, [
        ("@q.xdut.xq1.qnpn13g2[ic]", 1e-3 * conducting), ("xdut.c", collector), ("xdut.e", emitter)])
    (folder / "npn_map.txt").write_text("q.xdut.xq1.qnpn13g2 xdut.c xdut.e\n")


def test_slow_gain_tail(tmp_path):
    write_run(tmp_path, 50 + 1500, gain_tail_db=0.5)
    figures = wakeup.measure(tmp_path)
    assert figures["wakeup_ns"] == pytest.approx(1000 * np.log(2.5), abs=2.0)
    assert figures["wake_settled_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-3)


def test_slow_tail_past_record_end_refused(tmp_path):
    write_run(tmp_path, 50 + 600, gain_tail_db=0.5)
    with pytest.raises(ValueError, match="still outside"):
        wakeup.measure(tmp_path)


@pytest.mark.parametrize("pd_fall_ns", [50.0, 83.0])
def test_phase_tail(tmp_path, pd_fall_ns):
    write_run(tmp_path, pd_fall_ns + 400, phase_tail_deg=3.0, pd_fall_ns=pd_fall_ns)
    assert wakeup.measure(tmp_path)["wakeup_ns"] == pytest.approx(200 * np.log(3.0), abs=1.0)


def test_negative_phase_tail(tmp_path):
    write_run(tmp_path, 450, phase_tail_deg=-3.0, phase_tau=100e-9)
    assert wakeup.measure(tmp_path)["wakeup_ns"] == pytest.approx(100 * np.log(3.0), abs=1.0)


def test_fast_wakeup(tmp_path):
    write_run(tmp_path, 150)
    figures = wakeup.measure(tmp_path)
    assert 0 < figures["wakeup_ns"] < 0.5
    assert figures["npn_vce_asleep_v"] == pytest.approx(0.4)
    assert figures["npn_vce_conducting_v"] == pytest.approx(1.2)


def test_missing_npn_record_refused(tmp_path):
    write_run(tmp_path, 150)
    (tmp_path / "npn.txt").unlink()
    with pytest.raises(ValueError, match="npn.txt"):
        wakeup.measure(tmp_path)


def test_output_on_before_pd_falls_refused(tmp_path):
    write_run(tmp_path, 150, pd_fall_ns=0.0)
    (tmp_path / "pd_fall_ns.txt").write_text("50\n")
    with pytest.raises(ValueError, match="settled band throughout"):
        wakeup.measure(tmp_path)
    write_run(tmp_path, 150, pd_fall_ns=10.0)
    (tmp_path / "pd_fall_ns.txt").write_text("50\n")
    with pytest.raises(ValueError, match="settled band before PD falls"):
        wakeup.measure(tmp_path)


def test_garbled_pd_fall_refused(tmp_path):
    write_run(tmp_path, 150)
    (tmp_path / "pd_fall_ns.txt").write_text("50\n60\n")
    with pytest.raises(ValueError, match="2 lines, expected one number"):
        wakeup.measure(tmp_path)
    (tmp_path / "pd_fall_ns.txt").write_text("500\n")
    with pytest.raises(ValueError, match="outside the wake record"):
        wakeup.measure(tmp_path)
