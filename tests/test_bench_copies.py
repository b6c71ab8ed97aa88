from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuit/phaseshifter_core.sp"
OFFSETS = ROOT / "benches/blocks/offsets.sp"


def subcircuit(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.upper().split()
        if words[0] == ".SUBCKT" and words[1] == name.upper():
            inside = True
        if not inside:
            continue
        if words[0] == "+":
            lines[-1] += words[1:]
        else:
            lines.append(words)
        if words[0] == ".ENDS":
            return lines
    raise ValueError(f"no subcircuit {name}")


def without_meters(lines):
    meters = [words for words in lines if words[0].startswith("VMETER")]
    for words in meters:
        if len(words) != 4 or words[3] != "0":
            raise ValueError(f"meter {words[0]} is not a 0 V source")
    rename = {words[2]: words[1] for words in meters}
    return [[rename.get(word, word) for word in words] for words in lines if words not in meters]


def test_offsets_core_is_the_macro_with_meters():
    core = subcircuit(CORE.read_text(), "phaseshifter_core")
    copy = subcircuit(OFFSETS.read_text(), "phaseshifter_core")
    assert len(copy) > len(core)
    assert without_meters(copy) == core


def test_changed_copy_is_caught():
    text = OFFSETS.read_text().replace("XVQ Q_P Q_N", "XVQ Q_N Q_P")
    core = subcircuit(CORE.read_text(), "phaseshifter_core")
    assert without_meters(subcircuit(text, "phaseshifter_core")) != core


def test_meter_with_a_voltage_is_refused():
    text = OFFSETS.read_text().replace("VMETER_IA TAIL_IA TAIL_IA_DAC 0", "VMETER_IA TAIL_IA TAIL_IA_DAC 0.1")
    with pytest.raises(ValueError, match="VMETER_IA"):
        without_meters(subcircuit(text, "phaseshifter_core"))
