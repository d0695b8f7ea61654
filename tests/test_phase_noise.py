import pathlib

import numpy as np
import pytest

from laotaperosc import measure, phase_noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
KT4 = 4 * phase_noise.BOLTZMANN * 300.0


def parallel_rlc(r, q, f0, frequency):
    return 1 / (1 / r + 1j * q / r * (frequency / f0 - f0 / frequency))


# LEESON
def test_leeson_known_answer():
    # 2FkT/Ps = 1.6567788e-17 and (f0 / (2 Q df))^2 = 375^2 at F = 2, 300 K, 1 mW, 15 GHz, Q = 20, 1 MHz
    assert phase_noise.leeson(1e6, 15e9, 20.0, 2.0, 1e-3, 300.0) == pytest.approx(-116.3267, abs=1e-3)
    assert phase_noise.leeson(1e6, 15e9, 20.0, 2.0, 1e-3, 300.0, corner=1e6) == pytest.approx(-113.3164, abs=1e-3)


def test_leeson_over_offsets():
    levels = phase_noise.leeson(np.array([1e5, 1e6, 1e7]), 15e9, 20.0, 2.0, 1e-3, 300.0)
    assert levels == pytest.approx([-96.3267, -116.3267, -136.3267], abs=1e-3)


@pytest.mark.parametrize("arguments", [
    (0.0, 15e9, 20.0, 2.0, 1e-3, 300.0),
    (1e6, 15e9, -20.0, 2.0, 1e-3, 300.0),
    (1e6, 15e9, 20.0, float("nan"), 1e-3, 300.0),
    (1e6, 15e9, 20.0, 2.0, 0.0, 300.0),
])
def test_leeson_refuses(arguments):
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.leeson(*arguments)


def test_signal_power():
    assert phase_noise.signal_power(1.0, 500.0) == pytest.approx(1e-3)
    assert phase_noise.signal_power(0.5, 250.0) == pytest.approx(0.5e-3)


# TANK
def test_tank_of_a_parallel_rlc():
    frequency = np.linspace(10e9, 20e9, 2001)
    impedance = parallel_rlc(500.0, 23.0, 15.3e9, frequency)
    assert phase_noise.zero_phase_frequency(frequency, impedance) == pytest.approx(15.3e9, rel=1e-6)
    assert phase_noise.parallel_resistance(frequency, impedance) == pytest.approx(500.0, rel=1e-4)
    assert phase_noise.phase_slope_q(frequency, impedance) == pytest.approx(23.0, rel=1e-3)


def test_tank_from_a_wrdata_file():
    frequency, impedance = phase_noise.read_impedance(CASES / "pnoise_impedance.txt")
    assert phase_noise.zero_phase_frequency(frequency, impedance) == pytest.approx(15e9, rel=1e-6)
    assert phase_noise.parallel_resistance(frequency, impedance) == pytest.approx(500.0, rel=1e-6)
    assert phase_noise.phase_slope_q(frequency, impedance) == pytest.approx(20.0, rel=1e-2)


def test_tank_needs_one_resonance():
    frequency = np.linspace(10e9, 20e9, 2001)
    with pytest.raises(phase_noise.PhaseNoiseError, match="0 parallel resonances"):
        phase_noise.phase_slope_q(frequency, parallel_rlc(500.0, 23.0, 25e9, frequency))
    both = parallel_rlc(500.0, 23.0, 12e9, frequency) + parallel_rlc(300.0, 23.0, 18e9, frequency)
    with pytest.raises(phase_noise.PhaseNoiseError, match="2 parallel resonances"):
        phase_noise.parallel_resistance(frequency, both)


# NOISE
def test_noise_factor_of_a_passive_tank_is_one():
    frequency = np.linspace(10e9, 20e9, 2001)
    impedance = parallel_rlc(500.0, 23.0, 15e9, frequency)
    rp = phase_noise.parallel_resistance(frequency, impedance)
    assert phase_noise.noise_factor(KT4 * rp, rp, 300.0) == pytest.approx(1.0, rel=1e-9)


def test_noise_factor_with_device_noise():
    # a device current of three times the tank's 4kT/Rp gives F = 4
    frequency = np.linspace(10e9, 20e9, 2001)
    impedance = parallel_rlc(400.0, 23.0, 15e9, frequency)
    psd = (KT4 / 400.0 + 3 * KT4 / 400.0) * np.abs(impedance) ** 2
    f0 = phase_noise.zero_phase_frequency(frequency, impedance)
    rp = phase_noise.parallel_resistance(frequency, impedance)
    assert phase_noise.noise_factor(np.interp(f0, frequency, psd), rp, 300.0) == pytest.approx(4.0, rel=1e-3)


def test_noise_factor_refuses_missing_noise():
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.noise_factor(0.0, 500.0, 300.0)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.noise_factor(float("nan"), 500.0, 300.0)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 9, 121)
    psd = 2e-22 * (1 + 3e5 / frequency)
    assert phase_noise.flicker_corner(frequency, psd, 1e3, 3e6) == pytest.approx(3e5, rel=1e-6)
    assert phase_noise.flicker_fit(frequency, psd, 1e3, 3e6) == pytest.approx((6e-17, 2e-22), rel=1e-6)
    # against a white level four times lower, the corner is four times higher
    assert phase_noise.flicker_corner(frequency, psd, 1e3, 3e6, white=5e-23) == pytest.approx(1.2e6, rel=1e-6)


def test_flicker_fit_refuses_a_shelf_in_the_band():
    frequency = np.logspace(3, 9, 121)
    psd = 6e-17 / frequency + 2e-22 + 4e-21 / (1 + (frequency / 5e5) ** 2)
    with pytest.raises(phase_noise.PhaseNoiseError, match="misses"):
        phase_noise.flicker_fit(frequency, psd, 1e3, 1e8)


def test_flicker_fit_refuses_bad_spectra():
    frequency = np.logspace(3, 9, 121)
    psd = 2e-22 * (1 + 3e5 / frequency)
    with pytest.raises(phase_noise.PhaseNoiseError, match="negative"):
        phase_noise.flicker_fit(frequency, np.where(frequency > 1e5, -psd, psd), 1e3, 3e6)
    with pytest.raises(phase_noise.PhaseNoiseError, match="need 4"):
        phase_noise.flicker_fit(frequency, psd, 1e3, 1.2e3)
    with pytest.raises(phase_noise.PhaseNoiseError, match="not flicker"):
        phase_noise.flicker_fit(frequency, 2e-22 * (1 - 5e2 / frequency), 1e3, 3e6)


# RESISTOR CHECK
def test_resistor_noise_ratio():
    resistance = np.array([1e4, 2e4])
    assert phase_noise.resistor_noise_ratio(KT4 * resistance, resistance, 300.0) == pytest.approx(1.0)
    assert phase_noise.resistor_noise_ratio(2 * KT4 * resistance, resistance, 300.0) == pytest.approx(2.0)


@pytest.mark.parametrize("scale, worst", [([1.01, 0.95], 0.95), ([0.95, 1.01], 0.95),
                                          ([1.04, 0.99], 1.04), ([0.99, 1.04], 1.04)])
def test_resistor_noise_ratio_picks_the_worst(scale, worst):
    resistance = np.array([1e4, 2e4])
    psd = KT4 * resistance * np.array(scale)
    assert phase_noise.resistor_noise_ratio(psd, resistance, 300.0) == pytest.approx(worst)


def test_resistor_noise_ratio_refuses_nan():
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.resistor_noise_ratio([float("nan")], [1e4], 300.0)


def test_kit_resistors_of_a_netlist():
    text = ("XRB1 GP VBN VSS rppd w=0.5u l=19u m=1 b=0\n"
            "X2 bit3_b net VSS rhigh l=8u w=0.5u\n"
            "XRB2 GN VBN VSS rppd w=1u l=4u m=1 b=0\n"
            "XMN1 LP GP TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16\n")
    assert phase_noise.kit_resistors(text) == {"rppd": "w=0.5u l=19u b=0", "rhigh": "l=8u w=0.5u"}


# SWING
def test_settled_swing():
    time = np.arange(0.0, 14e-9, 0.5e-12)
    value = 0.45 * np.sin(2 * np.pi * 15e9 * time)
    assert phase_noise.settled_swing(time, value, 3e-9) == pytest.approx(0.45, rel=1e-3)


def test_settled_swing_refuses_a_growing_swing():
    time = np.arange(0.0, 14e-9, 0.5e-12)
    value = 0.45 * (time / 14e-9) * np.sin(2 * np.pi * 15e9 * time)
    with pytest.raises(phase_noise.PhaseNoiseError, match="moves"):
        phase_noise.settled_swing(time, value, 3e-9)


# FILES
@pytest.mark.parametrize("name", ["pnoise_missing.txt", "pnoise_garbled.txt", "pnoise_nan.txt", "pnoise_repeated.txt"])
def test_read_spectrum_refuses(name):
    with pytest.raises(measure.MeasureError):
        phase_noise.read_spectrum(CASES / name)


def test_read_impedance_refuses_a_spectrum():
    with pytest.raises(measure.MeasureError, match="columns"):
        phase_noise.read_impedance(CASES / "pnoise_garbled.txt")


# NOISE SOURCES
def test_check_contributions():
    assert phase_noise.check_contributions(CASES / "pnoise_contributions.txt") == 3


@pytest.mark.parametrize("name, message", [
    ("pnoise_contributions_nan.txt", "contribution"),
    ("pnoise_contributions_negative.txt", "contribution"),
    ("pnoise_contributions_garbled.txt", "no number"),
    ("pnoise_contributions_none.txt", "no noise contributions"),
])
def test_check_contributions_refuses(name, message):
    with pytest.raises(phase_noise.PhaseNoiseError, match=message):
        phase_noise.check_contributions(CASES / name)


def test_check_contributions_needs_its_file():
    with pytest.raises(phase_noise.PhaseNoiseError, match="no such file"):
        phase_noise.check_contributions(CASES / "pnoise_missing.txt")
