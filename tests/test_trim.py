import dataclasses
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from laotaperosc import model, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_FILE = ROOT / "tests" / "cases" / "trim_model.json"
SHIPPED = model.ModelParams.load(MODEL_FILE)
REFERENCE = 13
TARGET = 15.0e9


def scaled(params, whole=1.0, bank=1.0):
    return dataclasses.replace(params, c_fixed=whole * params.c_fixed,
                               c_bits=tuple(whole * bank * c for c in params.c_bits))


def nearest(params):
    return int(np.argmin(np.abs(model.frequencies(params) - TARGET)))


def test_shipped_model_puts_target_near_code_13():
    table = model.frequencies(SHIPPED)
    assert nearest(SHIPPED) == 13
    assert table[14] < TARGET < table[13]


# KNOWN ANSWERS
@pytest.mark.parametrize("whole", [0.95, 1.0, 1.05])
def test_whole_load_error_gives_true_nearest_code(whole):
    true = scaled(SHIPPED, whole=whole)
    measured = model.frequency(REFERENCE, true)
    code = trim.pick_code(SHIPPED, REFERENCE, measured)
    assert code == nearest(true)


def test_whole_load_error_moves_the_code():
    assert trim.pick_code(SHIPPED, REFERENCE, model.frequency(REFERENCE, scaled(SHIPPED, whole=1.05))) < 13
    assert trim.pick_code(SHIPPED, REFERENCE, model.frequency(REFERENCE, scaled(SHIPPED, whole=0.95))) > 13


@pytest.mark.parametrize("bank", [0.9, 1.1])
@pytest.mark.parametrize("whole", [0.95, 1.0, 1.05])
def test_bank_slope_error_stays_within_half_percent(bank, whole):
    true = scaled(scaled(SHIPPED, bank=bank), whole=whole)
    measured = model.frequency(REFERENCE, true)
    code = trim.pick_code(SHIPPED, REFERENCE, measured)
    assert abs(model.frequency(code, true) / TARGET - 1.0) < 0.005


def test_other_target():
    code = trim.pick_code(SHIPPED, REFERENCE, model.frequency(REFERENCE, SHIPPED), target_hz=14.5e9)
    table = model.frequencies(SHIPPED)
    assert code == int(np.argmin(np.abs(table - 14.5e9)))


# REFUSALS
@pytest.mark.parametrize("reading", [13.0e9, 16.5e9])
def test_garbled_reading_is_refused(reading):
    with pytest.raises(trim.TrimError, match="load scale"):
        trim.pick_code(SHIPPED, REFERENCE, reading)


@pytest.mark.parametrize("reading", [None, float("nan"), float("inf"), -15e9, 0.0, "15e9", True])
def test_missing_or_non_numeric_reading_is_refused(reading):
    with pytest.raises(trim.TrimError, match="measured frequency"):
        trim.pick_code(SHIPPED, REFERENCE, reading)


@pytest.mark.parametrize("code", [32, -1, None, 2.5])
def test_bad_reference_code_is_refused(code):
    with pytest.raises(trim.TrimError, match="reference code"):
        trim.pick_code(SHIPPED, code, 15.0e9)


@pytest.mark.parametrize("end", [0, 31])
def test_target_off_the_bank_is_refused(end):
    table = model.frequencies(SHIPPED)
    step = abs(table[end] - table[1 if end == 0 else 30])
    beyond = 1 if end == 0 else -1
    measured = model.frequency(REFERENCE, SHIPPED)
    assert trim.pick_code(SHIPPED, REFERENCE, measured, table[end] + beyond * 0.4 * step) == end
    with pytest.raises(trim.TrimError, match="no code reaches"):
        trim.pick_code(SHIPPED, REFERENCE, measured, table[end] + beyond * 0.6 * step)


def test_scale_limits():
    for whole in (0.82, 1.18):
        measured = model.frequency(REFERENCE, SHIPPED, whole)
        trim.pick_code(SHIPPED, REFERENCE, measured, target_hz=model.frequency(REFERENCE, SHIPPED, whole))
    for whole in (0.78, 1.22):
        with pytest.raises(trim.TrimError, match="load scale"):
            trim.pick_code(SHIPPED, REFERENCE, model.frequency(REFERENCE, SHIPPED, whole))


# COMMAND LINE
def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "laotaperosc.trim", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def test_command_line_prints_code():
    measured = model.frequency(REFERENCE, scaled(SHIPPED, whole=1.05))
    result = run("--model", str(MODEL_FILE), "--reference-code", "13", "--measured-ghz", repr(measured / 1e9))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"code = {trim.pick_code(SHIPPED, REFERENCE, measured)}"


@pytest.mark.parametrize("arguments, message", [
    (["--reference-code", "13", "--measured-ghz", "16.5"], "load scale"),
    (["--reference-code", "13", "--measured-ghz", "nan"], "measured frequency"),
    (["--reference-code", "13", "--measured-ghz", "fifteen"], "fifteen"),
    (["--reference-code", "40", "--measured-ghz", "15.0"], "reference code"),
])
def test_command_line_refuses(arguments, message):
    result = run("--model", str(MODEL_FILE), *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_line_refuses_missing_model(tmp_path):
    result = run("--model", str(tmp_path / "missing.json"), "--reference-code", "13", "--measured-ghz", "15.0")
    assert result.returncode != 0 and "error" in result.stderr


def test_command_line_needs_the_reading():
    result = run("--model", str(MODEL_FILE), "--reference-code", "13")
    assert result.returncode != 0 and "--measured-ghz" in result.stderr
