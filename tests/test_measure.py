import math
import pathlib

import numpy as np
import pytest

from laotaperosc import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 15e9


def sine(amplitude, stop=12e-9, step=0.5e-12, f=15e9, offset=0.0):
    time = np.arange(0.0, stop, step)
    return time, amplitude(time) * np.sin(2 * np.pi * f * time) + offset


# WRDATA
def test_read_wrdata_two_vectors():
    time, values = measure.read_wrdata(CASES / "wrdata_two.txt", 2)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert values[0].tolist() == [0.1, 0.15, 0.2]
    assert values[1].tolist() == [-0.2, -0.25, -0.3]


def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    path = tmp_path / "trace.txt"
    rows = [f" {t:.8e}  {np.sin(t * 1e10):.8e}  {t:.8e}  {np.cos(t * 1e10):.8e} " for t in time]
    path.write_text("\n".join(rows) + "\n")
    read_time, (first, second) = measure.read_wrdata(path, 2)
    assert np.allclose(read_time, time, rtol=1e-8, atol=0.0)
    assert np.allclose(first, np.sin(time * 1e10), atol=1e-8)
    assert np.allclose(second, np.cos(time * 1e10), atol=1e-8)


@pytest.mark.parametrize("name, count, message", [
    ("wrdata_missing.txt", 2, "no such file"),
    ("wrdata_empty.txt", 2, "0 data rows"),
    ("wrdata_garbled.txt", 2, "non-numeric"),
    ("wrdata_ragged.txt", 2, "3 columns"),
    ("wrdata_two.txt", 1, "4 columns, expected 2"),
    ("wrdata_two.txt", 3, "4 columns, expected 6"),
    ("wrdata_backward.txt", 2, "backward"),
    ("wrdata_scale.txt", 2, "scale column"),
    ("wrdata_two.txt", 0, "positive integer"),
])
def test_read_wrdata_refuses(name, count, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / name, count)


# FREQUENCY
@pytest.mark.parametrize("f", [7.5e9, 15e9, 16.2e9])
def test_frequency_of_a_sine(f):
    time, value = sine(lambda t: 0.4, f=f)
    assert measure.frequency(time, value, 2e-9, 10e-9) == pytest.approx(f, rel=1e-5)


def test_frequency_ignores_outside_window():
    time = np.arange(0.0, 8e-9, 0.5e-12)
    value = np.where(time < 4e-9, np.sin(2 * np.pi * 10e9 * time), np.sin(2 * np.pi * 15e9 * time))
    assert measure.frequency(time, value, 0.5e-9, 3.9e-9) == pytest.approx(10e9, rel=1e-5)
    assert measure.frequency(time, value, 4.1e-9, 7.9e-9) == pytest.approx(15e9, rel=1e-5)


def test_frequency_needs_four_crossings():
    time, value = sine(lambda t: 0.4)
    with pytest.raises(measure.MeasureError, match="need 4"):
        measure.frequency(time, value, 1e-9, 1e-9 + 2.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 2e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.0, 10e-9)


def test_measurements_refuse_bad_arrays():
    time, value = sine(lambda t: 0.4)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value[:-1], 0.0, 10e-9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, broken)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time[::-1], value, 0.0, 10e-9)


# CROSSINGS
def triangle():
    time = np.linspace(0.0, 4e-9, 401)
    return time, 1.0 - np.abs((time % 2e-9) - 1e-9) / 1e-9


def test_crossing_time_rise_and_fall():
    time, value = triangle()  # 0 at t = 0, 1 at 1 ns, 0 at 2 ns
    assert measure.crossing_time(time, value, 0.25) == pytest.approx(0.25e-9, rel=1e-9)
    assert measure.crossing_time(time, value, 0.25, edge="fall") == pytest.approx(1.75e-9, rel=1e-9)
    assert measure.crossing_time(time, value, 0.255, after=1e-9) == pytest.approx(2.255e-9, rel=1e-9)
    assert measure.crossing_time(time, value, 0.6, edge="fall", after=2e-9) == pytest.approx(3.4e-9, rel=1e-9)


def test_crossing_time_refuses():
    time, value = triangle()
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.crossing_time(time, value, 1.5)
    with pytest.raises(measure.MeasureError, match="no fall crossing"):
        measure.crossing_time(time, value, 0.5, edge="fall", after=3.6e-9)
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.crossing_time(time, value, 0.5, edge="both")


# ENVELOPE
def test_envelope_of_a_steady_sine():
    time, value = sine(lambda t: 0.3, stop=2e-9, offset=0.02)
    peak_times, amplitudes = measure.envelope(time, value)
    assert amplitudes == pytest.approx(np.full(amplitudes.shape, 0.3), rel=1e-3)
    assert amplitudes.size == 29
    # the offset puts t = 0 above zero, so the first full cycle starts near one period
    assert peak_times[0] == pytest.approx(1.25 * PERIOD, abs=1e-12)


def test_envelope_follows_growth():
    time, value = sine(lambda t: 0.1 + 0.1 * t / 2e-9, stop=2e-9)
    peak_times, amplitudes = measure.envelope(time, value)
    assert np.all(np.diff(amplitudes) > 0)
    assert amplitudes == pytest.approx(0.1 + 0.1 * (peak_times + 0.25 * PERIOD) / 2e-9, rel=2e-3)


def test_envelope_needs_a_full_cycle():
    time, value = sine(lambda t: 0.3, stop=1.5 * PERIOD)
    with pytest.raises(measure.MeasureError, match="full cycle"):
        measure.envelope(time, value)


# SETTLING
ENABLE = 1e-9
TAU = 0.5e-9


def rising(t):
    return np.where(t > ENABLE, 0.3 * (1 - np.exp(-(t - ENABLE) / TAU)), 0.0)


def overshoot(t):
    return np.where(t > ENABLE, 0.3 * (1 + 0.5 * np.exp(-(t - ENABLE) / TAU)), 0.0)


def test_settle_time_of_a_growing_sine():
    time, value = sine(rising)
    assert measure.settle_time(time, value, ENABLE) == pytest.approx(TAU * math.log(10), abs=0.03e-9)
    assert measure.settle_time(time, value, ENABLE, band=0.02) == pytest.approx(TAU * math.log(50), abs=0.03e-9)


def test_settle_time_from_above():
    time, value = sine(overshoot)
    assert measure.settle_time(time, value, ENABLE) == pytest.approx(TAU * math.log(5), abs=0.03e-9)


def steps(first, second):
    def amplitude(t):
        return np.select([t < 3e-9, t < 5e-9], [first, second], 0.3)
    return amplitude


@pytest.mark.parametrize("first, second", [(0.15, 0.4), (0.4, 0.15)])
def test_settle_time_takes_the_last_excursion(first, second):
    time, value = sine(steps(first, second))
    assert measure.settle_time(time, value, 0.5e-9) == pytest.approx(4.5e-9, abs=PERIOD)


@pytest.mark.parametrize("first, second, expected", [
    (0.15, 0.3, 3e-9), (0.45, 0.3, 3e-9), (0.3, 0.15, 5e-9), (0.3, 0.45, 5e-9),
])
def test_settle_time_with_one_excursion(first, second, expected):
    time, value = sine(steps(first, second))
    assert measure.settle_time(time, value, 0.0) == pytest.approx(expected, abs=PERIOD)


def test_settle_time_of_a_settled_sine():
    time, value = sine(lambda t: 0.3)
    assert measure.settle_time(time, value, 0.0) == pytest.approx(1.25 * PERIOD, abs=2e-12)


def test_settle_time_refuses():
    time, value = sine(lambda t: 0.05 + 0.3 * t / 12e-9)
    with pytest.raises(measure.MeasureError, match="final window"):
        measure.settle_time(time, value, 0.0)

    time, value = sine(lambda t: np.where(t < 5e-9, 0.3, 0.0))
    with pytest.raises(measure.MeasureError, match="final"):
        measure.settle_time(time, value, 0.0)

    time, value = sine(rising)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, ENABLE, final_window=0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 20e-9)


# AVERAGES
def test_average_of_a_ramp_off_the_samples():
    time = np.linspace(0.0, 1e-9, 11)
    value = 2.0 * time / 1e-9
    assert measure.average(time, value, 0.13e-9, 0.57e-9) == pytest.approx(0.7, rel=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.average(time, value, 0.5e-9, 1.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.average(time, value, 0.5e-9, 0.5e-9)


def test_mean_power_of_a_supply():
    time = np.arange(0.0, 4e-9, 0.25e-12)
    voltage = np.full(time.shape, 1.2)
    current = -0.01 * (1 + 0.5 * np.sin(2 * np.pi * 15e9 * time))
    window = (1e-9, 1e-9 + 30 * PERIOD)
    assert measure.mean_power(time, voltage, current, *window) == pytest.approx(-0.012, rel=1e-5)
    assert measure.mean_power(time, current, voltage, *window) == pytest.approx(-0.012, rel=1e-5)

    # in-phase ripple on both adds v i / 2 to the product
    ripple = 1.2 + 0.1 * np.sin(2 * np.pi * 15e9 * time)
    expected = -0.01 * (1.2 + 0.5 * 0.1 / 2)
    assert measure.mean_power(time, ripple, current, *window) == pytest.approx(expected, rel=1e-5)


# CYCLE MEANS
def biased_sine(step, tau, level=0.8, t0=4e-9, stop=20e-9, f=15e9, amplitude=0.3):
    """A gate node: a large sine at f on a level that recovers by step from t0 with tau."""
    time = np.arange(0.0, stop, 0.5e-12)
    offset = np.where(time < t0, level + step, level + step * np.exp(-(time - t0) / tau))
    reference = np.sin(2 * np.pi * f * time)
    return time, offset + amplitude * reference, reference


def test_cycle_means_remove_the_ripple():
    time, value, reference = biased_sine(0.0, 1e-9)
    ends, means = measure.cycle_means(time, value, reference)
    assert means == pytest.approx(np.full(means.size, 0.8), abs=2e-4)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, PERIOD), rel=1e-3)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_mean_settle_known_answer(step):
    # 10 mV out of 100 mV is left tau ln(10) after t0, from either side
    time, value, reference = biased_sine(step, 1e-9)
    found = measure.mean_settle_time(time, value, reference, 3e-9, 0.01)
    assert found == pytest.approx(1e-9 + 1e-9 * math.log(10), abs=PERIOD)


def test_mean_settle_scales_with_tau():
    fast = measure.mean_settle_time(*biased_sine(0.1, 0.5e-9), 4e-9, 0.01)
    slow = measure.mean_settle_time(*biased_sine(0.1, 1e-9), 4e-9, 0.01)
    assert slow == pytest.approx(2 * fast, abs=2 * PERIOD)


def test_mean_settle_of_a_steady_level():
    assert measure.mean_settle_time(*biased_sine(0.0, 1e-9), 3e-9, 0.01) == 0.0


@pytest.mark.parametrize("change", ["nan", "flat_reference", "late_start", "zero_tolerance", "drifting"])
def test_mean_settle_refuses(change):
    time, value, reference = biased_sine(0.1, 1e-9)
    start, tolerance = 3e-9, 0.01
    if change == "nan":
        value[500] = np.nan
    elif change == "flat_reference":
        reference = np.zeros_like(reference)
    elif change == "late_start":
        start = 16e-9
    elif change == "zero_tolerance":
        tolerance = 0.0
    elif change == "drifting":
        value = value + time * 1e7
    with pytest.raises(measure.MeasureError):
        measure.mean_settle_time(time, value, reference, start, tolerance)


# CODE SWEEPS
def test_falls_with_code():
    assert measure.falls_with_code([15.9e9, 15.2e9, 14.1e9])
    assert not measure.falls_with_code([15.9e9, 15.9e9, 14.1e9])
    assert not measure.falls_with_code([14.1e9, 15.2e9, 15.9e9])
    assert not measure.falls_with_code([15.9e9, 14.1e9, 15.2e9])


def test_code_step_brackets_the_target():
    code, step = measure.code_step([15.3e9, 15.1e9, 14.95e9, 14.8e9], 15.0e9)
    assert code == 1
    assert step == pytest.approx(0.15e9, rel=1e-9, abs=0.0)
    code, step = measure.code_step([15.3e9, 15.0e9, 14.9e9], 15.0e9)
    assert code == 1 and step == pytest.approx(0.1e9, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("frequencies", [
    [14.8e9, 14.95e9, 15.1e9],
    [15.3e9, 15.2e9, 15.1e9],
    [14.9e9, 14.8e9],
])
def test_code_step_needs_a_falling_bracket(frequencies):
    with pytest.raises(measure.MeasureError):
        measure.code_step(frequencies, 15.0e9)


@pytest.mark.parametrize("frequencies", [[15e9], [15e9, float("nan")], [15e9, -1.0], [[15e9, 14e9]]])
def test_code_sweeps_refuse_bad_input(frequencies):
    with pytest.raises(measure.MeasureError):
        measure.falls_with_code(frequencies)
    with pytest.raises(measure.MeasureError):
        measure.code_step(frequencies, 15.0e9)


# INTEGRATION STEP AND SETTLING
def trapezoidal_sine(f, step, stop):
    """A sine as the trapezoidal rule gives it, at the slower rate of 2 atan(w h / 2) a step."""
    time = np.arange(0.0, stop + 0.5 * step, step)
    slow = math.atan(math.pi * f * step) / (math.pi * step)
    return time, np.sin(2 * math.pi * slow * time + 0.3)


@pytest.mark.parametrize("step", [0.5e-12, 1e-12, 1.5e-12, 2e-12])
def test_trapezoidal_frequency_takes_out_the_step(step):
    time, value = trapezoidal_sine(15.0e9, step, 12e-9)
    assert measure.frequency(time, value, 6e-9, 12e-9) < 15.0e9 * (1 - 0.2 * (2 * math.pi * 15e9 * step) ** 2 / 12)
    assert measure.trapezoidal_frequency(time, value, 6e-9, 12e-9) == pytest.approx(15.0e9, rel=1e-6, abs=0.0)


def test_trapezoidal_frequency_takes_unequal_steps():
    # Steps of 1 ps with every fifth cut to 0.25 ps, as a clock's breakpoints do.
    steps = np.tile([1e-12, 1e-12, 1e-12, 1e-12, 0.25e-12], 3000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(np.pi * 15.0e9 * steps))))
    value = np.sin(phase + 0.3)
    found = measure.trapezoidal_frequency(time, value, 5e-9, time[-1])
    assert found == pytest.approx(15.0e9, rel=1e-6, abs=0.0)
    # a single 0.85 ps step would leave 160 ppm
    assert abs(found / (math.tan(math.pi * measure.frequency(time, value, 5e-9, time[-1]) * 0.85e-12)
                        / (math.pi * 0.85e-12)) - 1) > 1e-4


def test_trapezoidal_frequency_takes_a_cut_last_step():
    time, value = trapezoidal_sine(15.0e9, 1e-12, 12e-9)
    time = np.append(time, time[-1] + 0.4e-12)
    value = np.append(value, value[-1])
    found = measure.trapezoidal_frequency(time, value, time[-1] - 6e-9, time[-1])
    assert found == pytest.approx(15.0e9, rel=1e-6, abs=0.0)


def test_trapezoidal_frequency_refuses_a_coarse_step():
    time, value = trapezoidal_sine(15.0e9, 4e-12, 12e-9)
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_frequency(time, value, 2e-9, 12e-9)


def two_tone(first, second, switch, stop=20e-9, step=0.25e-12):
    """A sine at first Hz that continues in phase at second Hz from switch on."""
    time = np.arange(0.0, stop + 0.5 * step, step)
    phase = np.where(time < switch, first * time, first * switch + second * (time - switch))
    return time, np.sin(2 * math.pi * phase)


@pytest.mark.parametrize("first, second", [(15.0e9, 15.003e9), (15.003e9, 15.0e9)])
def test_settled_frequency_reads_the_end_and_its_drift(first, second):
    time, value = two_tone(first, second, 15e-9)
    found, drift = measure.settled_frequency(time, value, reading=measure.frequency)
    assert found == pytest.approx(second, rel=1e-8, abs=0.0)
    assert drift == pytest.approx((second - first) / second, rel=1e-3, abs=0.0)


def test_settled_frequency_of_a_steady_sine_has_no_drift():
    time, value = trapezoidal_sine(15.0e9, 1e-12, 20e-9)
    found, drift = measure.settled_frequency(time, value)
    assert found == pytest.approx(15.0e9, rel=1e-6, abs=0.0)
    assert abs(drift) < 1e-6


def test_settled_frequency_needs_both_windows():
    time, value = trapezoidal_sine(15.0e9, 1e-12, 7e-9)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.settled_frequency(time, value)
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(time, value, window=0.0)
