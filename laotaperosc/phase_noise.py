import math
import pathlib

import numpy as np

from laotaperosc import measure

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K


class PhaseNoiseError(measure.MeasureError):
    pass


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise PhaseNoiseError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise PhaseNoiseError(f"{name}: {value!r} is not a positive finite number")
    return value


def kelvin(celsius):
    return _positive(float(celsius) + ZERO_CELSIUS, "temperature")


# NGSPICE FILES
def read_spectrum(path):
    """(frequency, values) of a wrdata file of one real vector over frequency."""
    frequency, (values,) = measure.read_wrdata(path, 1)
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise PhaseNoiseError(f"{path}: frequencies must be positive and rising")
    return frequency, values


def read_impedance(path):
    """(frequency, complex impedance) of a wrdata file of the real and imaginary parts."""
    frequency, (real, imaginary) = measure.read_wrdata(path, 2)
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise PhaseNoiseError(f"{path}: frequencies must be positive and rising")
    return frequency, real + 1j * imaginary


# TANK FROM ITS IMPEDANCE
def _resonance(frequency, impedance):
    phase = np.angle(impedance)
    falling = np.flatnonzero((phase[:-1] > 0.0) & (phase[1:] <= 0.0)
                             & (np.abs(phase[:-1] - phase[1:]) < np.pi / 2))
    if falling.size != 1:
        raise PhaseNoiseError(f"{falling.size} parallel resonances in {frequency[0]:g} to {frequency[-1]:g} Hz, need 1")
    index = int(falling[0])
    fraction = phase[index] / (phase[index] - phase[index + 1])
    f0 = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    slope = (phase[index + 1] - phase[index]) / (frequency[index + 1] - frequency[index])
    return f0, slope, index


def zero_phase_frequency(frequency, impedance):
    """Where the phase of a parallel tank falls through zero."""
    f0, _, _ = _resonance(frequency, impedance)
    return float(f0)


def parallel_resistance(frequency, impedance):
    """Rp, the real part of the impedance at its zero-phase frequency."""
    f0, _, index = _resonance(frequency, impedance)
    rp = float(np.interp(f0, frequency[index:index + 2], impedance.real[index:index + 2]))
    return _positive(rp, "parallel resistance")


def phase_slope_q(frequency, impedance):
    """Q = (f0 / 2) |d phase / df| at the zero-phase frequency."""
    f0, slope, _ = _resonance(frequency, impedance)
    return _positive(-0.5 * f0 * slope, "Q")


# NOISE
def noise_factor(output_psd, rp, temperature):
    """F = Sv(f0) / (4 k T Rp), the output noise over that of Rp alone."""
    output_psd = _positive(output_psd, "output noise")
    rp = _positive(rp, "parallel resistance")
    return output_psd / (4.0 * BOLTZMANN * _positive(temperature, "temperature") * rp)


def check_contributions(path):
    """Number of noise sources in an ngspice 'print all' of a noise summary.

    Fails on a negative or non-finite contribution, because the kit can give a
    device negative noise and the total would then read low.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: no such file")
    count = 0
    with path.open() as handle:
        for number, text in enumerate(handle, start=1):
            name, _, value = text.partition("=")
            if not name.strip().startswith("onoise_") or name.strip() == "onoise_spectrum":
                continue
            try:
                level = float(value)
            except ValueError:
                raise PhaseNoiseError(f"{path}:{number}: no number in {text.strip()!r}") from None
            if not math.isfinite(level) or level < 0.0:
                raise PhaseNoiseError(f"{path}:{number}: noise contribution {text.strip()!r}")
            count += 1
    if not count:
        raise PhaseNoiseError(f"{path}: no noise contributions")
    return count


def flicker_fit(frequency, psd, low, high, tolerance=0.1):
    """(K, W) of psd = K / f + W over [low, high], fitted in relative error.

    Fails when a point of the band lies more than tolerance from the fit, because
    then the band holds more than flicker and one white floor.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.ndim != 1:
        raise PhaseNoiseError("frequency and noise must be 1-D arrays of one length")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0.0):
        raise PhaseNoiseError("noise spectrum holds a zero, negative or non-finite value")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise PhaseNoiseError(f"{np.count_nonzero(band)} points between {low:g} and {high:g} Hz, need 4")
    f, s = frequency[band], psd[band]

    # relative least squares, linear in K and W
    basis = np.column_stack((1.0 / (f * s), 1.0 / s))
    (coefficient, white), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if not white > 0.0 or not coefficient >= 0.0:
        raise PhaseNoiseError(f"fit gives K = {coefficient:g}, W = {white:g}, which is not flicker over a white floor")
    error = np.max(np.abs((coefficient / f + white) / s - 1.0))
    if error > tolerance:
        raise PhaseNoiseError(f"fit misses the spectrum by {error:.0%} between {low:g} and {high:g} Hz")
    return float(coefficient), float(white)


def flicker_corner(frequency, psd, low, high, white=None):
    """fc = K / W, where flicker meets the white level.

    The white level is the fitted floor of the band unless white is given.
    """
    coefficient, floor = flicker_fit(frequency, psd, low, high)
    level = floor if white is None else _positive(white, "white level")
    return coefficient / level


# RESISTOR CHECK
def kit_resistors(text, kinds=("rsil", "rppd", "rhigh")):
    """{type: geometry} of the first instance of each kit resistor type in a netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1].lower() in kinds:
            geometry = [word for word in words[1:] if word.split("=")[0].lower() in ("w", "l", "b")]
            found.setdefault(nodes[-1].lower(), " ".join(geometry))
    return found


def resistor_noise_ratio(noise_psd, resistance, temperature):
    """Of the ratios Sv / (4 k T Re(Z)) of a lone resistor, the one furthest from 1."""
    noise_psd = np.atleast_1d(np.asarray(noise_psd, dtype=float))
    resistance = np.atleast_1d(np.asarray(resistance, dtype=float))
    if noise_psd.shape != resistance.shape or not noise_psd.size:
        raise PhaseNoiseError("noise and resistance must be arrays of one length")
    if not np.all(np.isfinite(noise_psd)) or not np.all(np.isfinite(resistance)) or np.any(resistance <= 0.0):
        raise PhaseNoiseError("resistor noise or resistance is not finite, or the resistance is not positive")
    ratios = noise_psd / (4.0 * BOLTZMANN * _positive(temperature, "temperature") * resistance)
    return float(ratios[np.argmax(np.abs(ratios - 1.0))])


# SWING
def settled_swing(time, value, window, tolerance=0.02):
    """Mean zero-to-peak swing over the last window seconds.

    Fails when the mean of the window's second half differs from that of its first
    half by more than tolerance, because the swing has not settled.
    """
    time = np.asarray(time, dtype=float)
    if not window > 0.0 or not time.size:
        raise PhaseNoiseError("window must be positive and the trace not empty")
    peaks, amplitudes = measure.envelope(time, value)
    start, middle = time[-1] - window, time[-1] - window / 2.0
    first = amplitudes[(peaks >= start) & (peaks < middle)]
    second = amplitudes[peaks >= middle]
    if not first.size or not second.size:
        raise PhaseNoiseError(f"no full cycle in one half of the last {window:g} s")
    if abs(second.mean() / first.mean() - 1.0) > tolerance:
        raise PhaseNoiseError(f"swing moves from {first.mean():g} to {second.mean():g} over the last {window:g} s")
    return float(amplitudes[peaks >= start].mean())


# LEESON
def signal_power(swing, rp):
    """Ps = V^2 / (2 Rp) for a zero-to-peak swing V across Rp."""
    return _positive(swing, "swing") ** 2 / (2.0 * _positive(rp, "parallel resistance"))


def leeson(offset, f0, q, factor, power, temperature, corner=0.0):
    """L(df) in dBc/Hz = 10 log10[(2FkT/Ps) (f0 / (2 Q df))^2 (1 + fc/df)]."""
    offset = np.asarray(offset, dtype=float)
    if not np.all(np.isfinite(offset)) or np.any(offset <= 0.0):
        raise PhaseNoiseError("offsets must be positive and finite")
    if not math.isfinite(corner) or corner < 0.0:
        raise PhaseNoiseError(f"flicker corner: {corner!r} is not a finite number of at least 0")
    factor = _positive(factor, "noise factor")
    white = 2.0 * factor * BOLTZMANN * _positive(temperature, "temperature") / _positive(power, "signal power")
    selectivity = (_positive(f0, "f0") / (2.0 * _positive(q, "Q") * offset)) ** 2
    level = 10.0 * np.log10(white * selectivity * (1.0 + corner / offset))
    return float(level) if level.ndim == 0 else level
