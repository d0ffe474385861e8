"""Frozen-phase DSB noise figure of the mixer.

The LO period is sampled at K uniform phases. At each phase the circuit is a linear one, with a
transfer H_k from the differential source EMF to the IF output and a noise density N_gk at the IF
for every generator g. The conversion gain comes from the first Fourier coefficient of H_k, and
the output noise from the time average of the N_gk, after the generators ahead of the quad have
been moved from 10.7 MHz to the density that they have around the LO harmonics.
"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 200.0
MIN_PHASES = 64

GROUPS = ("source", "rf_input", "gm_pair", "bias", "quad", "lo_limiter", "if_buffer")
FRONT_GROUPS = ("rf_input", "gm_pair", "bias")

# A generator whose density at the Gm output lies this far below the total in both bands does not
# reach the IF through the Gm stage (tail and bias noise are common mode), so it keeps its own value.
NEGLIGIBLE = 1e-9


class EstimateError(ValueError):
    """Input that the estimate cannot use."""


@dataclass
class Estimate:
    phases: int
    c1: complex
    gain: float
    first_harmonic_share: float
    noise: float
    noise_uncorrected: float
    factor: float
    factor_uncorrected: float
    group_noise: dict = field(default_factory=dict)
    generator_noise: dict = field(default_factory=dict)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)

    @property
    def nf_uncorrected_db(self):
        return 10 * math.log10(self.factor_uncorrected)

    def shares(self):
        """Percent of the corrected output noise in each group."""
        return {group: 100 * value / self.noise for group, value in self.group_noise.items()}


def source_density():
    """Differential EMF noise density of the 200 ohm source at T0, in V^2/Hz."""
    return 4 * BOLTZMANN * T0 * SOURCE_RESISTANCE


# Input checks

def _finite_array(values, what):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise EstimateError(f"{what} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise EstimateError(f"{what} must be a non-empty list of numbers, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise EstimateError(f"{what} is not finite at phase index {bad[0]} ({array[bad[0]]})")
    return array


def check_phases(phases):
    """Phases are fractions of one LO period and must be exactly k/K for k = 0 .. K-1."""
    array = _finite_array(phases, "phases")
    if np.any(array.imag != 0):
        raise EstimateError("phases must be real fractions of the LO period")
    fractions = array.real
    count = fractions.size
    if count < MIN_PHASES:
        raise EstimateError(f"{count} phases given, at least {MIN_PHASES} are needed")
    expected = np.arange(count) / count
    offset = fractions - fractions[0]
    worst = int(np.argmax(np.abs(offset - expected)))
    if abs(offset[worst] - expected[worst]) > 1e-6:
        raise EstimateError(
            f"phases do not cover one LO period in {count} uniform steps: phase {worst} is at "
            f"{offset[worst]:.6f} of a period, expected {expected[worst]:.6f}")
    return count


def _transfer(transfer, count):
    array = _finite_array(transfer, "transfer")
    if array.size != count:
        raise EstimateError(f"transfer has {array.size} phases, the phases list has {count}")
    if not np.any(np.abs(array) > 0):
        raise EstimateError("transfer is zero at every phase")
    return array


# Conversion gain

def first_harmonic(transfer):
    """c1 = (2/K) sum_k H_k exp(-j 2 pi k / K)."""
    array = _finite_array(transfer, "transfer")
    count = array.size
    return complex(2 / count * np.sum(array * np.exp(-2j * np.pi * np.arange(count) / count)))


def conversion_gain(transfer):
    return abs(first_harmonic(transfer)) / 2


def first_harmonic_share(transfer):
    """Share of the white input noise that reaches the IF from the first LO harmonic bands."""
    array = _finite_array(transfer, "transfer")
    return 2 * conversion_gain(array) ** 2 / float(np.mean(np.abs(array) ** 2))


# Front-end scaling

def scaling_ratios(density_rf, density_if):
    """Ratio of each generator's density at the Gm output at 433.92 MHz to that at 10.7 MHz.

    Both arguments map generator names to densities (any unit, the same for both) from one noise
    run of the input network and the Gm pair.
    """
    if not density_if:
        raise EstimateError("the front-end noise run gave no generators")
    if set(density_rf) != set(density_if):
        missing = sorted(set(density_rf) ^ set(density_if))
        raise EstimateError(f"front-end generators differ between the two frequencies: {missing[:5]}")
    rf = {name: _density(value, name, "433.92 MHz") for name, value in density_rf.items()}
    low = {name: _density(value, name, "10.7 MHz") for name, value in density_if.items()}
    total_rf, total_if = sum(rf.values()), sum(low.values())
    if total_rf <= 0 or total_if <= 0:
        raise EstimateError("the front-end noise run gave no noise at the Gm output")

    ratios = {}
    for name in low:
        if rf[name] <= NEGLIGIBLE * total_rf and low[name] <= NEGLIGIBLE * total_if:
            ratios[name] = 1.0
        elif low[name] <= 0:
            raise EstimateError(f"generator {name} has no density at 10.7 MHz but has one at 433.92 MHz")
        else:
            ratios[name] = rf[name] / low[name]
    return ratios


def _density(value, name, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise EstimateError(f"density of {name} at {where} is not a number: {value!r}") from None
    if not math.isfinite(number) or number < 0:
        raise EstimateError(f"density of {name} at {where} is {number}")
    return number


# Noise factor

def estimate(phases, transfer, contributions, groups, ratios):
    """DSB noise factor from the frozen phases.

    contributions maps each generator to its K output densities (V^2/Hz at 10.7 MHz), groups maps
    it to one of GROUPS, and ratios must hold every generator of FRONT_GROUPS.
    """
    count = check_phases(phases)
    transfer = _transfer(transfer, count)
    if not contributions:
        raise EstimateError("no noise contributions given")

    corrected, uncorrected, by_group = {}, {}, {}
    for name, values in contributions.items():
        group = groups.get(name)
        if group not in GROUPS:
            raise EstimateError(f"generator {name} has no known group ({group!r})")
        densities = _finite_array(values, f"noise of {name}").real
        if densities.size != count:
            raise EstimateError(f"noise of {name} has {densities.size} phases, expected {count}")
        if np.any(densities < 0):
            raise EstimateError(f"noise of {name} is negative at phase index {int(np.argmax(densities < 0))}")
        ratio = 1.0
        if group in FRONT_GROUPS:
            if name not in ratios:
                raise EstimateError(f"generator {name} ({group}) is missing from the scaling table")
            ratio = _density(ratios[name], name, "the scaling table")
        uncorrected[name] = float(np.mean(densities))
        corrected[name] = ratio * uncorrected[name]
        by_group[group] = by_group.get(group, 0.0) + corrected[name]

    if by_group.get("source", 0.0) <= 0:
        raise EstimateError("the source resistors are missing from the noise, so F has no reference")

    c1 = first_harmonic(transfer)
    gain = abs(c1) / 2
    reference = 2 * gain ** 2 * source_density()
    noise, noise_uncorrected = sum(corrected.values()), sum(uncorrected.values())
    return Estimate(
        phases=count, c1=c1, gain=gain, first_harmonic_share=first_harmonic_share(transfer),
        noise=noise, noise_uncorrected=noise_uncorrected,
        factor=noise / reference, factor_uncorrected=noise_uncorrected / reference,
        group_noise=by_group, generator_noise=corrected)


def largest(values, count=10):
    """The count largest entries of a name-to-number mapping, largest first, ties by name."""
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]


def factor_at_gain(result, gain_db):
    """Noise factor with the output noise referred to a conversion gain given in dB."""
    if not math.isfinite(gain_db):
        raise EstimateError(f"the reference gain is {gain_db} dB")
    gain = 10 ** (gain_db / 20)
    return result.noise / (2 * gain ** 2 * source_density())


def figures(result, transient_gain_db):
    """The bench's figures, in print order.

    The frozen phases can show a larger gain than the circuit has, since a static operating point
    holds the Gm drain where node charge would not, so the figure taken is the larger of F referred
    to Gc and F referred to the transient gain.
    """
    nf_gc_db = result.nf_db
    nf_tran_db = 10 * math.log10(factor_at_gain(result, transient_gain_db))
    lines = [
        ("nf_dsb_db", max(nf_gc_db, nf_tran_db)),
        ("nf_gc_db", nf_gc_db),
        ("nf_tran_db", nf_tran_db),
        ("nf_dsb_uncorrected_db", result.nf_uncorrected_db),
        ("gc_db", result.gain_db),
        ("gain_tran_db", transient_gain_db),
    ]
    shares = result.shares()
    lines += [(f"share_{group}_pct", shares[group]) for group in GROUPS if group in shares]
    for name, value in lines:
        if not math.isfinite(value):
            raise EstimateError(f"figure {name} is {value}")
    return lines


# Reading ngspice results

def read_raw(path):
    """Every plot of an ASCII raw file, as a list of {vector name: numpy array}."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise EstimateError(f"{path} is empty")

    plots = []
    for chunk in re.split(r"(?m)^(?=Title:)", text):
        if chunk.strip():
            plots.append(_read_plot(chunk, f"{path} plot {len(plots) + 1}"))
    if not plots:
        raise EstimateError(f"{path} holds no plot")
    return plots


def _read_plot(chunk, where):
    header, marker, values = chunk.partition("\nValues:\n")
    if not marker:
        raise EstimateError(f"{where} has no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header.split("\nVariables:")[0]))
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise EstimateError(f"{where} has no valid variable or point count") from None
    complex_values = "complex" in fields.get("Flags", "")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:")[-1])
    if len(names) != variables:
        raise EstimateError(f"{where} lists {len(names)} variables, its header says {variables}")

    numbers = []
    for token in values.split():
        if complex_values and "," in token:
            real, imag = token.split(",", 1)
            numbers.append(complex(_number(real, where), _number(imag, where)))
        else:
            numbers.append(_number(token, where))
    # Each point starts with its index, then one value per variable.
    if len(numbers) != points * (variables + 1):
        raise EstimateError(f"{where} is cut off: {len(numbers)} numbers for {points} points of {variables} variables")
    table = np.array(numbers, dtype=complex if complex_values else float).reshape(points, variables + 1)[:, 1:]
    plot = {name: table[:, column] for column, name in enumerate(names)}
    for name, column in plot.items():
        if not np.all(np.isfinite(column)):
            raise EstimateError(f"{where}: vector {name} is not finite")
    return plot


def _number(token, where):
    try:
        return float(token)
    except ValueError:
        raise EstimateError(f"{where} holds a value that is not a number: {token!r}") from None
