import math

import numpy as np
import pytest

from laotaperosc import line


# TABLE
def test_table_spans_cover_the_line():
    spans = [(entry.start, entry.stop) for entry in line.CONFIGS]
    assert spans[0][0] == 0.0 and spans[-1][1] == line.DEGREES
    assert all(first[1] == second[0] for first, second in zip(spans, spans[1:]))
    assert [entry.number for entry in line.CONFIGS] == [5, 4, 3, 2, 1]
    assert line.config(3).r_per_degree == pytest.approx(6.16e-3, abs=0.0)
    assert line.config(3).g_per_degree == pytest.approx(7.96e-6, abs=0.0)


def test_section_lists():
    tapered = line.tapered_sections()
    assert len(tapered) == 90
    assert [tapered[index].config for index in (0, 29, 30, 32, 33, 49, 50, 66, 67, 89)] == [5, 5, 4, 4, 3, 3, 2, 2, 1, 1]
    for number in range(1, 6):
        uniform = line.uniform_sections(number)
        assert len(uniform) == 90 and {item.config for item in uniform} == {number}
    with pytest.raises(ValueError):
        line.config(6)
    with pytest.raises(ValueError):
        line.config_at(90.0)


def test_per_degree_values():
    omega = 2 * math.pi * line.F_QUARTER
    assert line.inductance_per_degree() == pytest.approx(25.0 * math.pi / 180 / omega, rel=1e-12, abs=0.0)
    assert line.capacitance_per_degree() == pytest.approx(math.pi / 180 / (omega * 25.0), rel=1e-12, abs=0.0)


# ADMITTANCE
def test_one_section_lossless_against_hand_formula():
    l, c = 1e-9, 0.4e-12
    sections = [line.Section(0.0, l, 0.0, c)]
    f = np.array([1e9, 5e9, 12e9])
    w = 2 * np.pi * f
    expected = 1.0 / (1j * w * l / 2 + 1.0 / (1j * w * c + 2.0 / (1j * w * l)))
    assert np.allclose(line.input_admittance(sections, f), expected, rtol=1e-12)
    assert np.all(np.abs(expected.real) < 1e-15)
    assert line.input_admittance(sections, 5e9) == pytest.approx(expected[1], rel=1e-12, abs=0.0)


def test_one_section_lossy_against_hand_formula():
    r, l, g, c = 0.3, 1e-9, 2e-3, 0.4e-12
    w = 2 * np.pi * 7e9
    half = (r + 1j * w * l) / 2
    expected = 1.0 / (half + 1.0 / (g + 1j * w * c + 1.0 / half))
    assert line.input_admittance([line.Section(r, l, g, c)], 7e9) == pytest.approx(expected, rel=1e-12, abs=0.0)


def test_lossless_ladder_follows_ideal_line():
    f = np.array([5e9, 10e9, 15e9, 17e9])
    ideal = -1j / (line.Z0 * np.tan(0.5 * np.pi * f / line.F_QUARTER))
    assert np.allclose(line.input_admittance(line.lossless_sections(), f), ideal, rtol=2e-4)


# RESONANCE
@pytest.mark.parametrize("sections", [
    line.lossless_sections(), line.tapered_sections(), *[line.uniform_sections(n) for n in range(1, 6)],
])
def test_quarter_wave_at_f_quarter(sections):
    assert line.quarter_wave_frequency(sections) == pytest.approx(line.F_QUARTER, rel=1e-3)


def test_quarter_wave_follows_the_constant(monkeypatch):
    monkeypatch.setattr(line, "F_QUARTER", 16.0e9)
    assert line.quarter_wave_frequency(line.tapered_sections()) == pytest.approx(16.0e9, rel=1e-3)


# Q
def test_uniform_q():
    number, q = line.best_uniform()
    assert number == 3
    assert q == pytest.approx(39.2, abs=0.1)
    assert line.loss_integral_q(line.uniform_spans(3)) == pytest.approx(39.2, abs=0.05)


def test_tapered_q_and_ratio():
    q = line.ladder_q(line.tapered_sections())
    assert q == pytest.approx(57.3, abs=0.1)
    assert line.loss_integral_q(line.tapered_spans()) == pytest.approx(57.3, abs=0.05)
    assert q / line.best_uniform()[1] == pytest.approx(1.46, abs=0.005)


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
def test_admittance_q_matches_loss_integral(number):
    ladder = line.ladder_q(line.uniform_sections(number))
    assert ladder == pytest.approx(line.loss_integral_q(line.uniform_spans(number)), rel=2e-3)


def test_uniform_q_ranking():
    scores = {n: line.ladder_q(line.uniform_sections(n)) for n in range(1, 6)}
    assert sorted(scores, key=scores.get) == [5, 4, 1, 2, 3]


# BOUNDARIES
def test_equal_loss_boundaries():
    assert line.boundaries() == pytest.approx([29.9, 33.0, 50.2, 67.0], abs=0.06)
    for (lower, upper), angle in zip(zip(line.CONFIGS, line.CONFIGS[1:]), line.boundaries()):
        assert line.loss_density(lower, angle) == pytest.approx(line.loss_density(upper, angle), rel=1e-9)
        assert abs(lower.stop - angle) < 0.2


def test_every_section_uses_the_lowest_loss_config():
    for index, item in enumerate(line.tapered_sections()):
        losses = {entry.number: line.loss_density(entry, index + 0.5) for entry in line.CONFIGS}
        assert item.config == min(losses, key=losses.get)


def test_crossover_refuses_configs_that_never_cross():
    better = line.Config(9, 1e-3, 1e-6, 0.0, 90.0)
    for pair in ((better, line.config(3)), (line.config(3), better), (better, better)):
        with pytest.raises(ValueError):
            line.crossover(*pair)
