import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("kind, path", [
    ("states", "benches/states_codes.inc"),
    ("switching-sources", "benches/switching_sources.inc"),
    ("switching", "benches/switching_codes.inc"),
    ("decoder-vectors", "benches/decoder/vectors.hex"),
])
def test_bench_includes_match_their_generator(kind, path, tmp_path):
    fresh = tmp_path / "fresh.inc"
    subprocess.run([sys.executable, "-m", "phaseshifter.decks", kind, str(fresh)], cwd=ROOT, check=True)
    committed = (ROOT / path).read_text().splitlines()[1:]
    assert fresh.read_text().splitlines()[1:] == committed


def test_dac_array_matches_its_generator():
    fresh = subprocess.run([sys.executable, "circuit/dac_array.py"], cwd=ROOT, check=True, capture_output=True, text=True).stdout
    assert fresh == (ROOT / "circuit/dac_array.sp").read_text()
