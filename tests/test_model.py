import json
import math

import numpy as np
import pytest

from laotaperosc import line, model

LSB = 4.0e-15
PARAMS = model.ModelParams(297.0e-15, tuple(LSB * 2**bit for bit in range(5)))


# PARAMETERS
def test_capacitance_adds_set_bits():
    assert PARAMS.capacitance(0) == pytest.approx(297.0e-15, rel=1e-12, abs=0.0)
    assert PARAMS.capacitance(1) == pytest.approx(297.0e-15 + LSB, rel=1e-12, abs=0.0)
    assert PARAMS.capacitance(0b10100) == pytest.approx(297.0e-15 + 20 * LSB, rel=1e-12, abs=0.0)
    assert PARAMS.capacitance(31) == pytest.approx(297.0e-15 + 31 * LSB, rel=1e-12, abs=0.0)


def test_json_round_trip(tmp_path):
    path = tmp_path / "model.json"
    PARAMS.save(path)
    assert model.ModelParams.load(path) == PARAMS
    assert json.loads(path.read_text())["c_fixed"] == 297.0e-15


@pytest.mark.parametrize("text", [
    '{"c_fixed": 8e-14}',
    '{"c_fixed": 8e-14, "c_bits": [1e-15, 2e-15, 4e-15, 8e-15]}',
    '{"c_fixed": -8e-14, "c_bits": [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]}',
    '{"c_fixed": "80f", "c_bits": [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]}',
    '{"c_fixed": 8e-14, "c_bits": [1e-15, 2e-15, 4e-15, 8e-15, NaN]}',
    '{"c_fixed": 8e-14, "c_bits": 1e-15}',
    '{"c_fixed": 8e-14, "c_bits": [1e-15, 2e-15, 4e-15, 8e-15, 16e-15], "extra": 1}',
    'not json',
])
def test_bad_json_is_refused(text):
    with pytest.raises(ValueError):
        model.ModelParams.from_json(text)


@pytest.mark.parametrize("code", [-1, 32, 1.5, True, "3", None])
def test_bad_code_is_refused(code):
    with pytest.raises(ValueError):
        PARAMS.capacitance(code)


# KNOWN ANSWERS
def test_one_section_against_quadratic():
    # Load C at the port, L/2 in series, C1 across, L/2 to the short. With x = w^2:
    # La Lb C1 C x^2 - (La C + Lb C + Lb C1) x + 1 = 0, and the lower root is the mode.
    inductance = 1e-9
    c1 = 2.0 / ((2 * np.pi * line.F_QUARTER) ** 2 * inductance)
    load = 50e-15
    half = inductance / 2
    roots = np.roots([half * half * c1 * load, -(half * load + half * load + half * c1), 1.0])
    expected = math.sqrt(min(roots.real)) / (2 * np.pi)
    sections = [line.Section(0.0, inductance, 0.0, c1)]
    assert model.load_frequency(load, sections) == pytest.approx(expected, rel=1e-9)


def test_lossless_ladder_against_ideal_line():
    # cot(theta) / Z0 = w C with theta = (pi / 2) f / F_QUARTER, solved here by bisection
    load = 351e-15
    low, high = 1e9, line.F_QUARTER
    for _ in range(100):
        middle = 0.5 * (low + high)
        theta = 0.5 * np.pi * middle / line.F_QUARTER
        if 1.0 / (math.tan(theta) * line.Z0) > 2 * np.pi * middle * load:
            low = middle
        else:
            high = middle
    assert model.load_frequency(load, line.lossless_sections()) == pytest.approx(low, rel=2e-4)
    assert low == pytest.approx(15.0e9, rel=0.01)


def test_empty_load_gives_bare_resonance():
    assert model.load_frequency(0.0) == pytest.approx(line.quarter_wave_frequency(line.tapered_sections()), rel=1e-9)


# CODE SWEEP
def test_frequency_falls_with_code():
    table = model.frequencies(PARAMS)
    assert table.shape == (32,)
    assert np.all(np.diff(table) < 0.0)
    assert np.argmax(table) == 0 and np.argmin(table) == 31
    assert table[13] == pytest.approx(15.0e9, rel=0.005)


def test_single_code_matches_sweep():
    table = model.frequencies(PARAMS, 1.03)
    for code in (0, 13, 31):
        assert model.frequency(code, PARAMS, 1.03) == pytest.approx(table[code], rel=1e-12)


def test_scale_lowers_frequency():
    assert model.frequency(13, PARAMS, 1.1) < model.frequency(13, PARAMS) < model.frequency(13, PARAMS, 0.9)


# SCALE FIT
@pytest.mark.parametrize("code", [0, 13, 31])
@pytest.mark.parametrize("scale", [0.93, 1.0, 1.07])
def test_fit_scale_recovers_known_scale(code, scale):
    measured = model.frequency(code, PARAMS, scale)
    assert model.fit_scale(PARAMS, code, measured) == pytest.approx(scale, rel=1e-6)


@pytest.mark.parametrize("measured", [30e9, 0.0, -15e9, float("nan"), float("inf")])
def test_fit_scale_refuses_impossible_readings(measured):
    with pytest.raises(ValueError):
        model.fit_scale(PARAMS, 13, measured)


# BLOCK LOADS
@pytest.mark.parametrize("load", [0.0, 120e-15, 300e-15])
def test_load_capacitance_inverts_the_line(load):
    omega = 2 * np.pi * model.AC_FREQUENCY
    susceptance = model.line_susceptance(model.AC_FREQUENCY) + omega * load
    assert model.load_capacitance(susceptance) == pytest.approx(load, rel=1e-9, abs=1e-21)


def test_load_capacitance_sign():
    bare = model.line_susceptance(model.AC_FREQUENCY)
    assert model.load_capacitance(bare + 1e-3) > 0.0 > model.load_capacitance(bare - 1e-3)


# AGREEMENT AFTER THE FIT
def test_fit_to_a_scaled_model_leaves_no_error():
    measured = model.frequencies(PARAMS, 1.04)
    scale, predicted = model.fitted_frequencies(PARAMS, 14, measured)
    assert scale == pytest.approx(1.04, rel=1e-6)
    assert model.error_pct(predicted, measured).max() < 1e-6


def test_error_is_relative_to_the_transistors():
    errors = model.error_pct([110.0, 99.0, 100.0], [100.0, 100.0, 100.0])
    assert errors == pytest.approx([10.0, 1.0, 0.0], rel=1e-12, abs=1e-12)
    assert model.error_pct([100.0], [110.0]) == pytest.approx([100 * 10 / 110], rel=1e-12)


def test_reversed_bits_show_at_codes_off_the_fit():
    reversed_bank = model.ModelParams(PARAMS.c_fixed, PARAMS.c_bits[::-1])
    measured = model.frequencies(reversed_bank)
    _, predicted = model.fitted_frequencies(PARAMS, 14, measured)
    errors = model.error_pct(predicted, measured)
    # 14 is 01110, its own reverse, so the fit point agrees and code 1 (read as 16) does not
    assert errors[14] < 1e-6
    assert errors[1] > 5.0


@pytest.mark.parametrize("measured", [
    np.full(31, 15e9),
    np.append(np.full(31, 15e9), np.nan),
    np.append(np.full(31, 15e9), -1.0),
])
def test_fit_refuses_bad_measurements(measured):
    with pytest.raises(ValueError):
        model.fitted_frequencies(PARAMS, 14, measured)


def test_error_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        model.error_pct([1.0, 2.0], [1.0])
