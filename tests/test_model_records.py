import numpy as np
import pytest

from phaseshifter import model, model_decks, model_fit, model_records
from test_model_fit import whole_model

GRID = np.round(np.linspace(2.0e9, 3.0e9, 101))


def write_run(folder, corner, temperature, curve, name):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {corner}\n.lib x.lib mos_tt\n.temp {temperature}\n.param vdd=2.5\n")
    lines = [model_records.SUMMARY_HEADER]
    lines += [f"{frequency / 1e9:.6f},{phase:.6f},{phase / 6:.6f}" for frequency, phase in zip(GRID, curve)]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_band_table_known_answer(tmp_path):
    curve = 0.4 + 8 * ((GRID - 2.45e9) / 1e9) ** 2
    write_run(tmp_path / "spec/model_band/fast_hot", "fast_hot", 85, curve, "model_band.csv")
    write_run(tmp_path / "spec/model_band/tt", "tt", 27, curve / 2, "model_band.csv")
    text = model_records.band_table(tmp_path)
    assert text.index("* - tt") < text.index("* - fast_hot")
    assert "2.00 (sweep start) to 2.96 GHz" in text
    assert "2.00 to 3.00 GHz, the whole sweep" in text
    assert "0.90 at 2.70 GHz" in text and "0.45 at 2.70 GHz" in text


def test_temperature_table_sorted_by_temperature(tmp_path):
    for temperature, folder in ((85, "tt_temp_85"), (-20, "tt_temp_-20"), (5, "tt_temp_5")):
        curve = np.full(GRID.size, 0.4 + temperature / 1000)
        curve[40] += 0.1
        write_run(tmp_path / "spec/model_temperature" / folder, "tt", temperature, curve, "model_summary.csv")
    text = model_records.temperature_table(tmp_path)
    assert text.index("* - -20") < text.index("* - 5") < text.index("* - 85")
    assert "0.585" in text and "2.40" in text


def test_records_refuse_a_failed_run(tmp_path):
    write_run(tmp_path / "spec/model_band/tt", "tt", 27, np.full(GRID.size, 0.4), "model_band.csv")
    (tmp_path / "spec/model_band/slow_cold").mkdir()
    with pytest.raises(ValueError, match="did the run fail"):
        model_records.band_table(tmp_path)
    with pytest.raises(ValueError, match="no runs"):
        model_records.temperature_table(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("frequency,phase,amplitude\n2.3,0.4,0.1\n2.4,0.4,0.1\n", "first line"),
    (model_records.SUMMARY_HEADER + "\n2.3,0.4,0.1\n", "fewer than two"),
    (model_records.SUMMARY_HEADER + "\n2.3,0.4,0.1\n2.4,0.4\n", "three finite numbers"),
    (model_records.SUMMARY_HEADER + "\n2.3,0.4,0.1\n2.4,zero,0.1\n", "is not three numbers"),
    (model_records.SUMMARY_HEADER + "\n2.4,0.4,0.1\n2.3,0.4,0.1\n", "not increasing"),
])
def test_garbled_summary_refused(tmp_path, text, message):
    path = tmp_path / "model_summary.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        model_records.read_summary(path)


def test_header_without_temperature_refused(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=2.5\n")
    with pytest.raises(ValueError, match="single .temp"):
        model_records.run_conditions(tmp_path)


# VERILOG-A AGAINST THE PYTHON NETWORK

def test_verilog_a_model_solves_the_python_network(tmp_path):
    parameters = {name: whole_model()[name] for name in model_fit.PARAMETERS}
    sweep = model.model_sweep(tmp_path, parameters, wide=False)
    assert sorted(sweep) == list(range(64))
    phase, gain = model.cross_check(parameters, sweep)
    assert phase < 1e-3 and gain < 1e-4

    # a model that drops the DAC's top bit must not pass as the same network
    weakened = dict(parameters, dac_half_4=parameters["dac_half_4"] / 2)
    phase, _ = model.cross_check(weakened, sweep)
    assert phase > 1.0


def test_failed_simulation_raises(tmp_path):
    deck = model_decks.model_deck("missing.osdi", {"gm_buf": 1e-3})
    with pytest.raises(model.BenchError, match="ngspice failed"):
        model.simulate(tmp_path, "model", deck)
