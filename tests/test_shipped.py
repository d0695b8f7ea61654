import json
import pathlib
import re
import subprocess
import sys

import pytest

from laotaperosc import model, trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
SHIPPED = ROOT / "laotaperosc/shipped_model.json"


def deck_param(deck, name):
    match = re.search(rf"^\.param .*\b{name}=(\S+)", (ROOT / "benches" / deck).read_text(), re.MULTILINE)
    assert match, f"{deck} has no .param {name}"
    return match.group(1)


def femto(text):
    assert text.endswith("f")
    return float(text[:-1]) * 1e-15


@pytest.fixture(scope="module")
def shipped():
    return model.ModelParams.load(SHIPPED)


def test_decks_run_the_reference_code(shipped):
    reference = trim.reference_code(shipped)
    for deck in ("wake.sp", "sleep.sp"):
        assert int(deck_param(deck, "refcode")) == reference, deck


def test_ladder_bench_loads_match_the_model(shipped):
    reference = trim.reference_code(shipped)
    assert femto(deck_param("ladder.sp", "c_reference")) == pytest.approx(shipped.capacitance(reference), abs=0.1e-15)
    assert femto(deck_param("ladder.sp", "c_full")) == pytest.approx(shipped.capacitance(31), abs=0.1e-15)


def test_reference_code_is_near_target(shipped):
    frequencies = model.frequencies(shipped)
    reference = trim.reference_code(shipped)
    step = abs(frequencies[reference] - frequencies[reference + 1])
    assert abs(frequencies[reference] - 15.0e9) < 0.5 * step


def test_shipped_model_is_not_stale(tmp_path):
    # The build's own model target, with the cells it names, writes a fresh copy.
    fresh = tmp_path / "model.json"
    subprocess.run(["make", "model", f"MODEL_OUT={fresh}", f"PYTHON={sys.executable}"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    committed = json.loads(SHIPPED.read_text())
    rebuilt = json.loads(fresh.read_text())
    assert rebuilt["c_fixed"] == pytest.approx(committed["c_fixed"], rel=1e-6, abs=0.0)
    assert rebuilt["c_bits"] == pytest.approx(committed["c_bits"], rel=1e-6, abs=0.0)
