import numpy as np
import pytest

from laotaperosc import measure


def exponential(start_level, final, tau, stop=20e-9, step=1e-12, t0=2e-9):
    time = np.arange(0.0, stop, step)
    value = np.where(time < t0, start_level, final + (start_level - final) * np.exp(-(time - t0) / tau))
    return time, value


@pytest.mark.parametrize("start_level, final", [(0.0, 0.5), (0.9, 0.5)])
def test_exponential_known_answer(start_level, final):
    # 10 mV out of a 0.5 V or 0.4 V step decays at t0 + tau ln(step / 10 mV)
    tau = 1e-9
    time, value = exponential(start_level, final, tau)
    expected = 2e-9 + tau * np.log(abs(start_level - final) / 0.01) - 1e-9
    found = measure.level_settle_time(time, value, 1e-9, 0.01, final_window=5e-9, smooth=0.05e-9)
    assert found == pytest.approx(expected, abs=0.1e-9)


def test_slower_decay_settles_later():
    fast = measure.level_settle_time(*exponential(0.0, 0.5, 0.5e-9), 0.0, 0.01)
    slow = measure.level_settle_time(*exponential(0.0, 0.5, 1.0e-9), 0.0, 0.01)
    assert slow == pytest.approx(2 * fast - 2e-9, abs=0.1e-9)


def test_ripple_is_averaged():
    time, value = exponential(0.0, 0.5, 0.5e-9)
    ripple = value + 0.05 * np.sin(2 * np.pi * 30e9 * time)
    clean = measure.level_settle_time(time, value, 0.0, 0.01, smooth=0.2e-9)
    noisy = measure.level_settle_time(time, ripple, 0.0, 0.01, smooth=0.2e-9)
    assert noisy == pytest.approx(clean, abs=0.25e-9)


def test_never_settled_fails():
    time = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.level_settle_time(time, time * 1e8, 0.0, 0.01)


@pytest.mark.parametrize("start, tolerance", [(19e-9, 0.01), (0.0, 0.0), (0.0, float("nan"))])
def test_bad_arguments_fail(start, tolerance):
    time, value = exponential(0.0, 0.5, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.level_settle_time(time, value, start, tolerance)


def test_garbled_trace_fails():
    time, value = exponential(0.0, 0.5, 1e-9)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.level_settle_time(time, value, 0.0, 0.01)
