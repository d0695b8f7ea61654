import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


# WRDATA FILES
def read_wrdata(path, count):
    """Read an ngspice wrdata file of count real vectors.

    Returns (time, [values, ...]). wrdata writes a scale column ahead of every
    vector, so each row holds 2 * count fields.
    """
    if not isinstance(count, int) or count < 1:
        raise MeasureError(f"vector count must be a positive integer, got {count!r}")
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    with path.open() as handle:
        for number, text in enumerate(handle, start=1):
            fields = text.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: non-numeric field in {text.strip()!r}") from None
            if not all(math.isfinite(item) for item in row):
                raise MeasureError(f"{path}:{number}: non-finite value in {text.strip()!r}")
            rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    time = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: scale column of vector {index + 1} differs from the first")
    backward = np.flatnonzero(np.diff(time) < 0.0)
    if backward.size:
        raise MeasureError(f"{path}: time goes backward after row {backward[0] + 1}")
    return time, [data[:, 2 * index + 1] for index in range(count)]


# INPUT CHECKS
def _arrays(time, *values):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be a 1-D array of at least 2 points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError(f"value has shape {array.shape}, time has {time.shape}")
    if not np.all(np.isfinite(time)) or any(not np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) < 0.0):
        raise MeasureError("time goes backward")
    return (time, *arrays)


# CROSSINGS
def crossings(time, value, level=0.0, edge="rise"):
    """All linearly interpolated crossings of level on one edge."""
    time, value = _arrays(time, value)
    before, after = value[:-1] - level, value[1:] - level
    if edge == "rise":
        hits = np.flatnonzero((before < 0.0) & (after >= 0.0))
    elif edge == "fall":
        hits = np.flatnonzero((before > 0.0) & (after <= 0.0))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = -before[hits] / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def crossing_time(time, value, level, edge="rise", after=0.0):
    times = crossings(time, value, level, edge)
    times = times[times >= after]
    if not times.size:
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
    return float(times[0])


def frequency(time, value, start, stop):
    """Frequency from the rising zero crossings inside [start, stop]."""
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    times = crossings(time, value, 0.0, "rise")
    times = times[(times >= start) & (times <= stop)]
    if times.size < 4:
        raise MeasureError(f"{times.size} rising zero crossings between {start:g} and {stop:g} s, need 4")
    return float((times.size - 1) / (times[-1] - times[0]))



# INTEGRATION STEP AND SETTLING
def trapezoidal_frequency(time, value, start, stop):
    """Frequency in [start, stop] of a trace from trapezoidal steps, corrected for the step.

    The trapezoidal rule advances an oscillator's phase by 2 atan(w h / 2) a step, not w h,
    so the trace runs slow by close to (w h)^2 / 12. For equal steps the true frequency of
    a reading f_m is tan(pi f_m h) / (pi h). Unequal steps (a source's breakpoints) lose
    phase as h^3, so they take the step whose cube, averaged over time, is theirs.
    """
    measured = frequency(time, value, start, stop)
    time = np.asarray(time, dtype=float)
    steps = np.diff(time[(time >= start) & (time <= stop)])
    if steps.size < 2 or not np.all(steps > 0.0):
        raise MeasureError(f"no time steps between {start:g} and {stop:g} s")
    step = math.sqrt(float(np.sum(steps**3) / np.sum(steps)))
    angle = math.pi * measured * step
    if not angle < 0.15:
        raise MeasureError(f"step {step:g} s is too coarse for {measured:g} Hz")
    return math.tan(angle) / (math.pi * step)


def settled_frequency(time, value, window=3e-9, later=5e-9, reading=trapezoidal_frequency):
    """(frequency, drift) at the end of a trace.

    The frequency is read over the last window seconds, and the drift is its fractional
    change from the same reading taken later seconds earlier.
    """
    time = np.asarray(time, dtype=float)
    if not window > 0.0 or not later > 0.0:
        raise MeasureError("window and delay must be positive")
    end = float(time[-1])
    if end - later - window < time[0]:
        raise MeasureError(f"trace of {end - time[0]:g} s is shorter than {later + window:g} s")
    last = reading(time, value, end - window, end)
    earlier = reading(time, value, end - later - window, end - later)
    return last, (last - earlier) / last


# ENVELOPE AND SETTLING
def envelope(time, value):
    """Zero-to-peak amplitude of every full cycle between rising zero crossings.

    Returns (peak_time, amplitude). The amplitude is half the peak-to-peak swing
    of the cycle, so a small common offset does not bias it.
    """
    time, value = _arrays(time, value)
    edges = np.flatnonzero((value[:-1] < 0.0) & (value[1:] >= 0.0)) + 1
    if edges.size < 2:
        raise MeasureError("no full cycle in the signal")
    peak_times = []
    amplitudes = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = value[first:last + 1]
        top = first + int(np.argmax(cycle))
        peak_times.append(time[top])
        amplitudes.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(peak_times), np.array(amplitudes)


def settle_time(time, value, start, band=0.1, final_window=5e-9):
    """Time after start from which the envelope stays within final * (1 +- band).

    The final amplitude is the mean envelope over the last final_window seconds.
    """
    if not band > 0.0 or not final_window > 0.0:
        raise MeasureError("band and final window must be positive")
    time, value = _arrays(time, value)
    peak_times, amplitudes = envelope(time, value)

    keep = peak_times >= start
    peak_times, amplitudes = peak_times[keep], amplitudes[keep]
    window = peak_times >= time[-1] - final_window
    if not np.any(window):
        raise MeasureError(f"no full cycle in the final {final_window:g} s after {start:g} s")
    final = float(np.mean(amplitudes[window]))
    if not final > 0.0:
        raise MeasureError("final amplitude is zero")
    low, high = final * (1.0 - band), final * (1.0 + band)

    outside = np.flatnonzero((amplitudes < low) | (amplitudes > high))
    if not outside.size:
        return float(peak_times[0] - start)
    last = outside[-1]
    if window[last]:
        raise MeasureError(f"envelope still outside +-{band:g} of {final:g} in the final window")

    # interpolate to the band edge between the last excursion and the next cycle
    edge = low if amplitudes[last] < low else high
    t0, t1 = peak_times[last], peak_times[last + 1]
    a0, a1 = amplitudes[last], amplitudes[last + 1]
    return float(t0 + (edge - a0) / (a1 - a0) * (t1 - t0) - start)


# AVERAGES
def average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal with interpolated ends."""
    time, value = _arrays(time, value)
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the trace {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def mean_power(time, voltage, current, start, stop):
    """Average of v * i over [start, stop].

    ngspice gives a source current flowing into its positive node, so the power
    drawn from a supply source comes out negative.
    """
    time, voltage, current = _arrays(time, voltage, current)
    return average(time, voltage * current, start, stop)


# DC LEVELS
def level_settle_time(time, value, start, tolerance, final_window=5e-9, smooth=0.2e-9):
    """Time after start from which value, averaged over smooth seconds, stays within
    tolerance (volts) of its mean over the last final_window seconds.
    """
    if not tolerance > 0.0 or not final_window > 0.0 or not smooth > 0.0:
        raise MeasureError("tolerance, final window and smoothing must be positive")
    time, value = _arrays(time, value)
    if not time[0] <= start < time[-1] - final_window:
        raise MeasureError(f"start {start:g} s leaves no final window in the trace")
    final = average(time, value, time[-1] - final_window, time[-1])

    grid = np.arange(start, time[-1] - smooth, smooth)
    means = np.array([average(time, value, t, t + smooth) for t in grid])
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if not outside.size:
        return 0.0
    if grid[outside[-1]] + smooth >= time[-1] - final_window:
        raise MeasureError(f"level still outside +-{tolerance:g} V of {final:g} V in the final window")
    return float(grid[outside[-1]] + smooth - start)


# CYCLE MEANS
def cycle_means(time, value, reference):
    """Mean of value over every full cycle of reference, between its rising zero crossings.

    Returns (cycle_end, mean). A DC level riding under the oscillation is read without
    the ripple that a sample at one phase would carry.
    """
    time, value, reference = _arrays(time, value, reference)
    edges = crossings(time, reference, 0.0, "rise")
    if edges.size < 2:
        raise MeasureError("no full cycle of the reference")
    means = np.array([average(time, value, start, stop) for start, stop in zip(edges[:-1], edges[1:])])
    return edges[1:], means


def mean_settle_time(time, value, reference, start, tolerance, final_window=5e-9):
    """Time after start from which the cycle mean of value stays within tolerance (volts)
    of its average over the last final_window seconds.
    """
    if not tolerance > 0.0 or not final_window > 0.0:
        raise MeasureError("tolerance and final window must be positive")
    ends, means = cycle_means(time, value, reference)
    final_start = time[-1] - final_window
    if not start < final_start:
        raise MeasureError(f"start {start:g} s leaves no final window in the trace")
    final = average(time, value, final_start, time[-1])

    keep = ends > start
    if not np.any(ends[keep] >= final_start):
        raise MeasureError(f"no full reference cycle in the final {final_window:g} s")
    ends, means = ends[keep], means[keep]
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if not outside.size:
        return 0.0
    if ends[outside[-1]] >= final_start:
        raise MeasureError(f"cycle mean still outside +-{tolerance:g} V of {final:g} V in the final window")
    return float(ends[outside[-1]] - start)


# CODE SWEEPS
def _code_frequencies(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise MeasureError("need a 1-D array of at least 2 frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0.0):
        raise MeasureError("frequencies must be positive and finite")
    return frequencies


def falls_with_code(frequencies):
    """True when every code is below the one before it."""
    return bool(np.all(np.diff(_code_frequencies(frequencies)) < 0.0))


def code_step(frequencies, target):
    """(code, step) for the first code at or above target whose next code is below it.

    The step is the drop in Hz from that code to the next.
    """
    frequencies = _code_frequencies(frequencies)
    across = np.flatnonzero((frequencies[:-1] >= target) & (frequencies[1:] < target))
    if not across.size:
        raise MeasureError(f"no pair of codes brackets {target:g} Hz")
    code = int(across[0])
    return code, float(frequencies[code] - frequencies[code + 1])
