"""Parameters of the real-number model from block simulations: Gm polynomial, load pole, LO timing."""

import math
from dataclasses import dataclass

import numpy as np

SOURCE_RESISTANCE = 200.0
FIT_ORDER = 5
RESIDUAL_LIMIT = 0.02
SLOPE_TOLERANCE = 0.15
FLAT_CURRENT = 1e-9
POLE_MISFIT = 0.1


class FitError(ValueError):
    """A sweep or waveform that the model cannot be built from."""


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{what} is empty or not a list of numbers")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{what} holds a value that is not finite")
    return array


# Source levels

def emf_peak(dbm):
    """Peak EMF of a tone with this power available from the 200 ohm source."""
    return math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (dbm / 10))


def available_dbm(peak):
    return 10 * math.log10(peak ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


# Gm polynomial

@dataclass
class GmFit:
    coefficients: tuple
    fit_range: float
    residual: float
    points: int

    @property
    def a1(self):
        return self.coefficients[0]

    def current(self, voltage):
        voltage = np.asarray(voltage, dtype=float)
        return sum(a * voltage ** (2 * k + 1) for k, a in enumerate(self.coefficients))


def fit_odd(voltage, current, fit_range, order=FIT_ORDER, residual_limit=RESIDUAL_LIMIT):
    """Odd polynomial through the odd part of a differential sweep, over plus and minus fit_range.

    The residual is the rms misfit over the largest current in the range, so that a kink that
    the polynomial cannot follow fails the fit instead of being smoothed into it."""
    voltage = _finite(voltage, "sweep voltage")
    current = _finite(current, "sweep current")
    if voltage.size != current.size:
        raise FitError(f"the sweep has {voltage.size} voltages and {current.size} currents")
    if order < 1 or order % 2 == 0:
        raise FitError(f"order {order} is not odd")
    if np.any(np.diff(voltage) <= 0):
        raise FitError("sweep voltages do not rise monotonically")
    if voltage[0] > -fit_range or voltage[-1] < fit_range:
        raise FitError(f"the sweep spans {voltage[0]:.4g} to {voltage[-1]:.4g} V, "
                       f"short of plus and minus {fit_range:.4g} V")

    inside = voltage[(voltage >= 0) & (voltage <= fit_range * (1 + 1e-9))]
    terms = (order + 1) // 2
    if inside.size < 2 * terms + 2:
        raise FitError(f"only {inside.size} sweep points lie in the fit range, {2 * terms + 2} needed")
    odd = (np.interp(inside, voltage, current) - np.interp(-inside, voltage, current)) / 2
    full_scale = float(np.max(np.abs(odd)))
    if full_scale < FLAT_CURRENT:
        raise FitError(f"the sweep is flat: its odd part reaches only {full_scale:.3g} A")

    scale = fit_range
    basis = np.stack([(inside / scale) ** (2 * k + 1) for k in range(terms)], axis=1)
    solution, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    misfit = odd - basis @ solution
    residual = float(np.sqrt(np.mean(misfit ** 2)) / full_scale)
    coefficients = tuple(float(value / scale ** (2 * k + 1)) for k, value in enumerate(solution))
    if not coefficients[0] > 0:
        raise FitError(f"the fitted slope {coefficients[0]:.4g} A/V is not positive; "
                       "the current sense or the gate drive is reversed")
    if residual > residual_limit:
        raise FitError(f"an odd polynomial of order {order} misses the sweep by {100 * residual:.2f} % rms "
                       f"of full scale, more than {100 * residual_limit:.2f} %")
    return GmFit(coefficients, fit_range, residual, int(inside.size))


def check_slope(a1, geff_operating_point, tolerance=SLOPE_TOLERANCE):
    """The fitted slope must agree with Geff from the operating point."""
    if not (geff_operating_point > 0 and math.isfinite(geff_operating_point)):
        raise FitError(f"Geff from the operating point is {geff_operating_point!r}")
    ratio = a1 / geff_operating_point
    if abs(ratio - 1) > tolerance:
        raise FitError(f"fitted slope {1e3 * a1:.4g} mS is {100 * (ratio - 1):+.1f} % off Geff "
                       f"{1e3 * geff_operating_point:.4g} mS from the operating point")
    return ratio


def degenerated_geff(gm, gmb, resistance):
    return gm / (1 + (gm + gmb) * resistance)


def device_gm(a1, gm_over_gmb, resistance):
    """Device gm that gives the fitted slope a1 behind RE, with the body effect share gmb/gm."""
    denominator = 1 - a1 * (1 + gm_over_gmb) * resistance
    if denominator <= 0:
        raise FitError(f"a slope of {1e3 * a1:.4g} mS cannot come from a pair behind {resistance:.4g} ohm")
    return a1 / denominator


# Two tones

def two_tone_amplitudes(coefficients, amplitude):
    """Fundamental and third-order products at the output of an odd polynomial, two equal tones."""
    a1, a3, a5 = (tuple(coefficients) + (0.0, 0.0))[:3]
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3 + 25 / 4 * a5 * amplitude ** 5
    third = 3 / 4 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5
    return fundamental, third


def iip3_from_bins(tone_dbm, fundamentals, thirds):
    """IIP3 per tone, from the mean of the two tones and the larger IM3 product (the worse side)."""
    fundamentals = _finite(fundamentals, "fundamental amplitudes")
    thirds = _finite(thirds, "IM3 amplitudes")
    if fundamentals.size != 2 or thirds.size != 2:
        raise FitError("two fundamentals and two IM3 products are needed")
    if np.any(fundamentals <= 0):
        raise FitError("a fundamental is zero")
    worst = float(np.max(np.abs(thirds)))
    if worst == 0:
        raise FitError("both IM3 products are zero")
    level = float(np.mean(20 * np.log10(np.abs(fundamentals))))
    return tone_dbm + (level - 20 * math.log10(worst)) / 2


def iip3_dbm(fit, gate_gain, tone_dbm):
    """IIP3 of the fitted polynomial, from two tones of tone_dbm each behind the input network."""
    fundamental, third = two_tone_amplitudes(fit.coefficients, gate_gain * emf_peak(tone_dbm))
    if third == 0:
        return math.inf
    return tone_dbm + 10 * math.log10(abs(fundamental / third))


# Load pole

def one_pole(frequency, impedance, highest):
    """RL and its pole from an impedance sweep, as 1/Z = G + j omega C up to the highest frequency."""
    frequency = _finite(frequency, "load frequencies")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise FitError("the load impedance is missing or not finite")
    used = frequency <= highest
    if np.count_nonzero(used) < 3:
        raise FitError(f"fewer than three load points lie below {highest:.4g} Hz")
    admittance = 1 / impedance[used]
    omega = 2 * math.pi * frequency[used]
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if not (conductance > 0 and capacitance > 0):
        raise FitError(f"the load gives G {conductance:.4g} S and C {capacitance:.4g} F, not a resistor and a pole")
    model = 1 / (conductance + 1j * omega * capacitance)
    misfit = float(np.max(np.abs(model / impedance[used] - 1)))
    if misfit > POLE_MISFIT:
        raise FitError(f"one pole misses the load by {100 * misfit:.1f} % below {highest:.4g} Hz")
    return 1 / conductance, conductance / (2 * math.pi * capacitance)


# LO steering

def crossings(time, values, rising):
    """Times at which values pass through zero, by linear interpolation."""
    before, after = values[:-1], values[1:]
    hits = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    return time[hits] - before[hits] * (time[hits + 1] - time[hits]) / (after[hits] - before[hits])


def lo_timing(time, steering, period):
    """Duty (share of each period with steering above zero) and full edge time of the quad's steering.

    steering runs from -1 to +1. The edge is the 10 to 90 % time of each edge over 0.8, so a linear
    edge of that length would have the same slope through the crossing."""
    time = _finite(time, "steering time")
    steering = _finite(steering, "steering")
    if time.size != steering.size or np.any(np.diff(time) <= 0):
        raise FitError("steering time and values do not match or time does not rise")
    if np.max(steering) < 0.9 or np.min(steering) > -0.9:
        raise FitError(f"the steering spans {np.min(steering):.3f} to {np.max(steering):.3f}, not -1 to +1")
    rises = crossings(time, steering, rising=True)
    falls = crossings(time, steering, rising=False)
    if rises.size < 2 or falls.size < 1:
        raise FitError("the steering holds fewer than two whole periods")
    spacing = np.diff(rises)
    if np.max(np.abs(spacing / period - 1)) > 0.02:
        raise FitError(f"rising crossings are {spacing.min():.4g} to {spacing.max():.4g} s apart, not {period:.4g} s")

    shares, edges = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise FitError(f"the period from {start:.4g} s holds {fall.size} falling crossings")
        shares.append((fall[0] - start) / (stop - start))
    for low, high in ((-0.8, 0.8), (0.8, -0.8)):
        upward = low < high
        starts = crossings(time, steering - low, rising=upward)
        ends = crossings(time, steering - high, rising=upward)
        for start in starts:
            later = ends[ends > start]
            if later.size and later[0] - start < period / 2:
                edges.append(later[0] - start)
    if len(edges) < 2:
        raise FitError("no whole steering edge was found")
    return float(np.mean(shares)), float(np.mean(edges)) / 0.8


# Fourier bins

def fourier_amplitude(time, values, frequency):
    """Peak amplitude at one frequency by a direct Fourier sum over the window, which must hold a
    whole number of its periods."""
    time = _finite(time, "window time")
    values = _finite(values, "window values")
    if time.size != values.size or time.size < 16 or np.any(np.diff(time) <= 0):
        raise FitError("the window is too short or its time does not rise")
    periods = (time[-1] - time[0]) * frequency
    if abs(periods - round(periods)) > 0.01 or round(periods) < 1:
        raise FitError(f"the window holds {periods:.4f} periods of {frequency:.6g} Hz, not a whole number")
    product = values * np.exp(-2j * math.pi * frequency * (time - time[0]))
    integral = np.sum((product[1:] + product[:-1]) / 2 * np.diff(time))
    return float(2 * abs(integral) / (time[-1] - time[0]))
