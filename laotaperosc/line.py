import math
from dataclasses import dataclass

import numpy as np

# LINE CONSTANTS
Z0 = 25.0  # ohm, differential
F_QUARTER = 26.79e9  # Hz, bare ladder is a quarter wave here
DEGREES = 90


@dataclass(frozen=True)
class Config:
    number: int
    r_per_degree: float  # ohm, both conductors
    g_per_degree: float  # S, across the pair
    start: float  # degrees from the short
    stop: float


# CONFIGURATION TABLE
CONFIGS = (
    Config(5, 1.96e-3, 25.3e-6, 0.0, 30.0),
    Config(4, 3.26e-3, 19.0e-6, 30.0, 33.0),
    Config(3, 6.16e-3, 7.96e-6, 33.0, 50.0),
    Config(2, 9.72e-3, 4.00e-6, 50.0, 67.0),
    Config(1, 12.4e-3, 3.23e-6, 67.0, 90.0),
)


@dataclass(frozen=True)
class Section:
    r: float  # ohm, series, both conductors
    l: float  # H, series, both conductors
    g: float  # S, shunt
    c: float  # F, shunt
    config: int = 0


def inductance_per_degree():
    return Z0 * math.radians(1.0) / (2.0 * math.pi * F_QUARTER)


def capacitance_per_degree():
    return math.radians(1.0) / (2.0 * math.pi * F_QUARTER * Z0)


def config(number):
    for entry in CONFIGS:
        if entry.number == number:
            return entry
    raise ValueError(f"no line configuration {number}")


def config_at(degree):
    for entry in CONFIGS:
        if entry.start <= degree < entry.stop:
            return entry
    raise ValueError(f"{degree} degrees is outside the line")


def section(entry):
    return Section(entry.r_per_degree, inductance_per_degree(), entry.g_per_degree,
                   capacitance_per_degree(), entry.number)


# SECTION LISTS
# Index 0 is the section next to the short. Every section is a T: half its series
# R and L on each side of its shunt G and C. A shunt at the section edge would put
# the whole ladder half a degree long and pull the resonance 0.55 % low.

def tapered_sections():
    return [section(config_at(index + 0.5)) for index in range(DEGREES)]


def uniform_sections(number):
    return [section(config(number))] * DEGREES


def lossless_sections(count=DEGREES):
    return [Section(0.0, inductance_per_degree(), 0.0, capacitance_per_degree())] * count


def ladder_elements(sections):
    """Merged ladder from the short to the port.

    Returns (series, shunt): series[k] = (r, l) between shunt node k-1 (the short
    for k = 0) and shunt node k (the port for k = len(sections)), shunt[k] = (g, c).
    Values are differential totals over both conductors.
    """
    halves = [(0.0, 0.0)] + [(item.r / 2.0, item.l / 2.0) for item in sections] + [(0.0, 0.0)]
    series = [(halves[k][0] + halves[k + 1][0], halves[k][1] + halves[k + 1][1])
              for k in range(len(sections) + 1)]
    shunt = [(item.g, item.c) for item in sections]
    return series, shunt


# INPUT ADMITTANCE
def input_admittance(sections, frequency):
    """Differential admittance at LP/LN with the far end shorted."""
    f = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2.0 * np.pi * f
    series, shunt = ladder_elements(sections)

    # ABCD from the port toward the short
    a = np.ones_like(omega, dtype=complex)
    b = np.zeros_like(omega, dtype=complex)
    c = np.zeros_like(omega, dtype=complex)
    d = np.ones_like(omega, dtype=complex)
    for k in range(len(series) - 1, -1, -1):
        r, l = series[k]
        z = r + 1j * omega * l
        a, b, c, d = a, a * z + b, c, c * z + d
        if k > 0:
            g, cap = shunt[k - 1]
            y = g + 1j * omega * cap
            a, b, c, d = a + b * y, b, c + d * y, d

    # shorted far end, so I1/V1 = D/B
    admittance = d / b
    return admittance if np.ndim(frequency) else admittance[0]


# RESONANCE AND Q
def quarter_wave_frequency(sections, iterations=80):
    """Bare-ladder parallel resonance, where Im(Y) first rises through zero."""
    grid = np.linspace(0.5, 1.5, 101) * F_QUARTER
    susceptance = input_admittance(sections, grid).imag
    rising = np.flatnonzero((susceptance[:-1] < 0.0) & (susceptance[1:] >= 0.0))
    if not rising.size:
        raise ValueError("no quarter-wave resonance between 0.5 and 1.5 times F_QUARTER")
    low, high = grid[rising[0]], grid[rising[0] + 1]
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if input_admittance(sections, middle).imag < 0.0:
            low = middle
        else:
            high = middle
    return float(0.5 * (low + high))


def ladder_q(sections, relative_step=1e-6):
    """Q as a 1-port at its own resonance, (f0/2) dB/df / G."""
    f0 = quarter_wave_frequency(sections)
    step = relative_step * f0
    y = input_admittance(sections, np.array([f0 - step, f0, f0 + step]))
    slope = (y[2].imag - y[0].imag) / (2.0 * step)
    return float(0.5 * f0 * slope / y[1].real)


def loss_integral_q(spans):
    """Q = omega W / P with V ~ sin(theta) and I ~ cos(theta) from the short.

    spans holds (start, stop, r_per_degree, g_per_degree) with angles in degrees.
    """
    length = 0.0
    loss = 0.0
    for start, stop, r, g in spans:
        a, b = math.radians(start), math.radians(stop)
        ripple = 0.25 * (math.sin(2.0 * b) - math.sin(2.0 * a))
        cos_squared = math.degrees(0.5 * (b - a) + ripple)
        sin_squared = math.degrees(0.5 * (b - a) - ripple)
        loss += r * cos_squared + g * Z0**2 * sin_squared
        length += stop - start

    # omega C' = (pi/180) / Z0 at the quarter-wave frequency
    return math.radians(1.0) * Z0 * length / (2.0 * loss)


def tapered_spans():
    return [(entry.start, entry.stop, entry.r_per_degree, entry.g_per_degree) for entry in CONFIGS]


def uniform_spans(number):
    entry = config(number)
    return [(0.0, float(DEGREES), entry.r_per_degree, entry.g_per_degree)]


def best_uniform():
    """(configuration number, Q) of the best uniform ladder."""
    scores = [(ladder_q(uniform_sections(entry.number)), entry.number) for entry in CONFIGS]
    q, number = max(scores)
    return number, q


def loss_density(entry, degree):
    theta = math.radians(degree)
    return entry.r_per_degree * math.cos(theta) ** 2 + entry.g_per_degree * Z0**2 * math.sin(theta) ** 2


def crossover(lower, upper):
    """Angle from the short where two configurations lose equally."""
    r_step = upper.r_per_degree - lower.r_per_degree
    g_step = lower.g_per_degree - upper.g_per_degree
    if r_step * g_step <= 0.0:
        raise ValueError(f"configurations {lower.number} and {upper.number} never cross")
    return math.degrees(math.atan(math.sqrt(r_step / (Z0**2 * g_step))))


def boundaries():
    """Equal-loss angles between neighbouring configurations, from the short."""
    return [crossover(lower, upper) for lower, upper in zip(CONFIGS, CONFIGS[1:])]
