import pytest

from phaseshifter import model_defaults as defaults
from phaseshifter.model_fit import PARAMETERS

SOURCE = defaults.MODEL_SOURCE.read_text()


def declared(text):
    values = {}
    for line in text.splitlines():
        match = defaults._DEFAULT.match(line)
        if match and match.group(2) in PARAMETERS:
            values[match.group(2)] = float(match.group(3))
    return values


def table(values):
    return "name,value\n" + "".join(f"{name},{value!r}\n" for name, value in values.items())


# FORMAT

@pytest.mark.parametrize("value, text", [
    (0.01001, "10.01e-3"), (121.4177, "121.42"), (2.158481e-13, "215.85e-15"), (0.0, "0"),
    (999.996, "1e3"), (-4.5e-6, "-4.5e-6"), (2.168, "2.168")])
def test_engineering_form(value, text):
    assert defaults.engineering(value) == text


# REWRITE

def test_committed_source_holds_every_parameter_once_and_rewrites_to_itself():
    values = declared(SOURCE)
    assert sorted(values) == sorted(PARAMETERS)
    assert defaults.write_defaults(SOURCE, values) == SOURCE


def test_new_values_land_on_their_own_lines_only():
    values = declared(SOURCE)
    changed = dict(values, gm_buf=8.5e-3, r_sum=301.0)
    text = defaults.write_defaults(SOURCE, changed)
    assert declared(text) == pytest.approx(changed, rel=1e-5)
    moved = [line for old, line in zip(SOURCE.splitlines(), text.splitlines()) if old != line]
    assert len(moved) == 2
    original = next(line for line in SOURCE.splitlines() if line.startswith("parameter real gm_buf "))
    assert moved[0].startswith("parameter real gm_buf = 8.5e-3 from (0:inf);")
    assert moved[0].index("//") == original.index("//")


def test_a_parameter_the_source_lacks_fails():
    with pytest.raises(ValueError, match="no declaration of gm_3"):
        defaults.write_defaults(SOURCE, {"gm_3": 1e-3})


# TABLE

def test_table_is_read(tmp_path):
    values = {name: float(index + 1) for index, name in enumerate(PARAMETERS)}
    path = tmp_path / "model_parameters.csv"
    path.write_text(table(values))
    assert defaults.read_parameters(path) == values


def test_missing_parameter_fails(tmp_path):
    values = {name: 1.0 for name in PARAMETERS[1:]}
    path = tmp_path / "model_parameters.csv"
    path.write_text(table(values))
    with pytest.raises(ValueError, match=f"missing {PARAMETERS[0]}"):
        defaults.read_parameters(path)


@pytest.mark.parametrize("text", ["", "gm_buf,1e-3\n", "name,value\ngm_buf,nan\n", "name,value\ngm_buf;1e-3\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "model_parameters.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        defaults.read_parameters(path)


def test_command_fails_on_a_garbled_table(tmp_path, capsys):
    path = tmp_path / "model_parameters.csv"
    path.write_text("name,value\ngm_buf,x\n")
    source = tmp_path / "model.va"
    source.write_text(SOURCE)
    assert defaults.main([str(path), "--source", str(source)]) == 1
    assert source.read_text() == SOURCE
    assert "model_defaults:" in capsys.readouterr().err
