import os
import subprocess
import sys

import numpy as np
import pytest

from phaseshifter import figures
from signals import ROOT
from test_beam import GRID, write_states_folder
from test_post_wakeup import write_run

SUMMARY = "frequency_ghz,rms_phase_error_deg,rms_amplitude_error_db\n"


def test_wake_record_against_settled(tmp_path):
    write_run(tmp_path, 400, phase_tail_deg=3.0, phase_tau=50e-9, pd_fall_ns=50.0)
    time_ns, gain, phase = figures.read_wake(tmp_path)
    assert time_ns[0] == pytest.approx(-50.0)
    late = np.argmin(np.abs(time_ns - 300))
    assert gain[late] == pytest.approx(0.0, abs=0.01)
    assert phase[late] == pytest.approx(3.0 * np.exp(-300 / 50), abs=0.02)
    early = np.argmin(np.abs(time_ns - 50))
    assert phase[early] == pytest.approx(3.0 * np.exp(-50.2 / 50), abs=0.1)


def test_summary_read_and_garbled_refused(tmp_path):
    path = tmp_path / "states_summary.csv"
    path.write_text(SUMMARY + "2.3,0.5,0.07\n2.7,0.4,0.06\n")
    ghz, phase, amplitude = figures.read_summary(path)
    assert ghz.tolist() == [2.3, 2.7] and phase.tolist() == [0.5, 0.4] and amplitude.tolist() == [0.07, 0.06]

    path.write_text(SUMMARY + "2.3,0.5,0.07\n2.7,0.4x,0.06\n")
    with pytest.raises(ValueError, match="states_summary.csv:3: not three numbers"):
        figures.read_summary(path)
    path.write_text("frequency_ghz,rms_phase_error_deg\n2.3,0.5\n2.7,0.4\n")
    with pytest.raises(ValueError, match="states_summary.csv: header"):
        figures.read_summary(path)


def test_states_folder_read(tmp_path):
    phasors = np.exp(1j * np.radians(5.625 * np.arange(64)))[np.newaxis, :] * np.ones((len(GRID), 1))
    frequency, transfers = figures.read_states(write_states_folder(tmp_path, phasors))
    assert transfers.shape == (64, len(GRID))
    assert np.angle(transfers[16, 0], deg=True) == pytest.approx(90.0)


def test_missing_runs_fail(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "phaseshifter.figures", "--reuse", "--doc", str(tmp_path)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "figures: build/figures_states/spec/states/tt: missing" in result.stderr
    assert not list(tmp_path.glob("*.png"))
