import json
import math
import pathlib
from dataclasses import dataclass

import numpy as np

from laotaperosc import line

BITS = 5
CODES = 1 << BITS
AC_FREQUENCY = 15.0e9  # Hz, where load_ac and bank_ac read the blocks


@dataclass(frozen=True)
class ModelParams:
    c_fixed: float  # F, differential, bank empty
    c_bits: tuple  # F, differential, bit 0 first

    def __post_init__(self):
        bits = tuple(self.c_bits)
        if len(bits) != BITS:
            raise ValueError(f"need {BITS} bit capacitances, got {len(bits)}")
        for name, item in [("c_fixed", self.c_fixed)] + [(f"c_bits[{i}]", c) for i, c in enumerate(bits)]:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item < 0.0:
                raise ValueError(f"{name} must be a finite capacitance of at least 0 F, got {item!r}")
        object.__setattr__(self, "c_fixed", float(self.c_fixed))
        object.__setattr__(self, "c_bits", tuple(float(item) for item in bits))

    def capacitance(self, code):
        code = check_code(code)
        return self.c_fixed + sum(c for bit, c in enumerate(self.c_bits) if code >> bit & 1)

    def to_json(self):
        return json.dumps({"c_fixed": self.c_fixed, "c_bits": list(self.c_bits)}, indent=2) + "\n"

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        if not isinstance(data, dict) or not {"c_fixed", "c_bits"} <= set(data) <= {"c_fixed", "c_bits", "generated_by"}:
            raise ValueError("model JSON must be an object with c_fixed and c_bits, and at most generated_by")
        if not isinstance(data["c_bits"], list):
            raise ValueError("c_bits must be a list")
        return cls(data["c_fixed"], tuple(data["c_bits"]))

    def save(self, path):
        pathlib.Path(path).write_text(self.to_json())

    @classmethod
    def load(cls, path):
        return cls.from_json(pathlib.Path(path).read_text())


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer 0 to {CODES - 1}, got {code!r}")
    return int(code)


# LOADED LINE
def line_susceptance(frequency, sections=None):
    sections = line.tapered_sections() if sections is None else sections
    return np.imag(line.input_admittance(sections, frequency))


def load_frequency(capacitance, sections=None, iterations=60):
    """Frequency where Im(Y_line) + omega C = 0, below the bare quarter wave.

    capacitance may be an array, solved together by bisection.
    """
    sections = line.tapered_sections() if sections is None else sections
    load = np.atleast_1d(np.asarray(capacitance, dtype=float))
    if np.any(~np.isfinite(load)) or np.any(load < 0.0):
        raise ValueError("load capacitance must be finite and not negative")

    # Im(Y_line) runs from -inf near DC up to 0 at the bare resonance
    low = np.full(load.shape, 1e-3 * line.F_QUARTER)
    high = np.full(load.shape, line.quarter_wave_frequency(sections))
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        residual = line_susceptance(middle, sections) + 2.0 * np.pi * middle * load
        below = residual < 0.0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    result = 0.5 * (low + high)
    return result if np.ndim(capacitance) else float(result[0])


def load_capacitance(susceptance, frequency=AC_FREQUENCY, sections=None):
    """Capacitance across the line ends that adds susceptance to the bare line's."""
    omega = 2.0 * math.pi * frequency
    return float((susceptance - line_susceptance(frequency, sections)) / omega)


def frequency(code, params, scale=1.0, sections=None):
    return load_frequency(scale * params.capacitance(code), sections)


def frequencies(params, scale=1.0, sections=None):
    load = np.array([scale * params.capacitance(code) for code in range(CODES)])
    return load_frequency(load, sections)


def fit_scale(params, code, f_measured, sections=None):
    """Whole-load factor that puts code exactly at f_measured.

    The line susceptance is known at f_measured, so the load that resonates
    with it follows directly and no search is needed.
    """
    f_measured = float(f_measured)
    if not math.isfinite(f_measured) or f_measured <= 0.0:
        raise ValueError(f"measured frequency must be a positive number, got {f_measured!r}")
    needed = -line_susceptance(f_measured, sections) / (2.0 * math.pi * f_measured)
    if needed <= 0.0:
        raise ValueError(f"{f_measured / 1e9:.4g} GHz is at or above the bare line resonance")
    return float(needed / params.capacitance(code))


# AGREEMENT
def fitted_frequencies(params, reference_code, measured, sections=None):
    """Model frequency of every code after the one-point fit to measured[reference_code].

    Returns (scale, predicted). measured holds one frequency for each code.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (CODES,):
        raise ValueError(f"need {CODES} measured frequencies, got shape {measured.shape}")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0.0):
        raise ValueError("measured frequencies must be positive and finite")
    scale = fit_scale(params, check_code(reference_code), measured[reference_code], sections)
    return scale, frequencies(params, scale, sections)


def error_pct(predicted, measured):
    """|f_model - f_transistors| / f_transistors of each code, in percent."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.shape != measured.shape:
        raise ValueError(f"shapes differ: {predicted.shape} and {measured.shape}")
    return 100.0 * np.abs(predicted - measured) / measured
