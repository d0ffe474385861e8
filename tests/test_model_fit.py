"""The model bench's fits and measurements against signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model_fit as fit  # noqa: E402

GATE_GAIN = 0.96
TONE_DBM = -34.0
FIT_RANGE = 0.053
SWEEP = np.arange(-600, 601) * 1e-3


def tanh_pair(voltage, current=1.4e-3, scale=0.25):
    return current * np.tanh(voltage / scale)


def degenerated_pair(voltage, k=20e-3, threshold=0.5, tail=2e-3, resistance=100.0):
    """Square-law pair behind RE per leg, solved for each differential gate voltage."""
    out = []
    for drive in voltage:
        low, high = 0.0, tail
        for _ in range(200):
            side = (low + high) / 2
            other = tail - side
            # gate difference that this split needs, from vgs = vt + sqrt(i/k) + RE i on each side
            needed = (math.sqrt(side / k) + resistance * side) - (math.sqrt(other / k) + resistance * other)
            low, high = (side, high) if needed < drive else (low, side)
        out.append(2 * side - tail)
    return np.array(out)


# Source levels

def test_available_power_round_trip():
    assert fit.available_dbm(fit.emf_peak(-34.0)) == pytest.approx(-34.0)
    # 0 dBm from 200 ohm is 0.4 V rms across a matched load, so 1.265 V peak EMF
    assert fit.emf_peak(0.0) == pytest.approx(math.sqrt(8 * 200 * 1e-3))


# Gm polynomial

def test_tanh_pair_iip3_is_recovered():
    gm = fit.fit_odd(SWEEP, tanh_pair(SWEEP), FIT_RANGE)
    # tanh(x) = x - x^3/3 gives an input intercept of 2 x scale at the gates
    known = fit.available_dbm(2 * 0.25 / GATE_GAIN)
    assert fit.iip3_dbm(gm, GATE_GAIN, TONE_DBM) == pytest.approx(known, abs=0.2)
    assert gm.a1 == pytest.approx(1.4e-3 / 0.25, rel=1e-3)


def test_fit_is_not_fooled_by_offset_and_even_terms():
    current = tanh_pair(SWEEP) + 3e-6 + 2e-3 * SWEEP ** 2
    assert fit.fit_odd(SWEEP, current, FIT_RANGE).coefficients == pytest.approx(
        fit.fit_odd(SWEEP, tanh_pair(SWEEP), FIT_RANGE).coefficients, rel=1e-6)


def test_flat_sweep_fails():
    with pytest.raises(fit.FitError, match="flat"):
        fit.fit_odd(SWEEP, np.full(SWEEP.size, 1e-3), FIT_RANGE)


@pytest.mark.parametrize("voltage, current", [
    ([], []),
    (SWEEP, tanh_pair(SWEEP)[:-1]),
    (SWEEP, np.where(np.arange(SWEEP.size) == 600, np.nan, tanh_pair(SWEEP))),
    (SWEEP[::-1], tanh_pair(SWEEP[::-1])),
    (SWEEP[SWEEP > -0.02], tanh_pair(SWEEP[SWEEP > -0.02])),
    (SWEEP[::100], tanh_pair(SWEEP[::100])),
])
def test_missing_or_garbled_sweep_fails(voltage, current):
    with pytest.raises(fit.FitError):
        fit.fit_odd(voltage, current, FIT_RANGE)


def test_noisy_sweep_fails_the_residual_limit():
    noise = np.random.default_rng(7).normal(0, 1e-5, SWEEP.size)
    with pytest.raises(fit.FitError, match="misses the sweep"):
        fit.fit_odd(SWEEP, tanh_pair(SWEEP) + noise, FIT_RANGE)


def test_reversed_current_sense_fails():
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_odd(SWEEP, -tanh_pair(SWEEP), FIT_RANGE)


def test_kink_inside_the_fit_range_reads_lower():
    smooth = tanh_pair(SWEEP)
    # past 35 mV one side's quad device is cut off and the slope halves
    knee = 0.035
    kinked = np.where(np.abs(SWEEP) < knee, smooth,
                      np.sign(SWEEP) * (tanh_pair(knee) + (tanh_pair(np.abs(SWEEP)) - tanh_pair(knee)) / 2))
    clean = fit.iip3_dbm(fit.fit_odd(SWEEP, smooth, FIT_RANGE), GATE_GAIN, TONE_DBM)
    with_kink = fit.iip3_dbm(fit.fit_odd(SWEEP, kinked, FIT_RANGE), GATE_GAIN, TONE_DBM)
    assert with_kink < clean - 3


def test_kink_outside_the_fit_range_leaves_it():
    smooth = tanh_pair(SWEEP)
    kinked = np.where(np.abs(SWEEP) < 0.2, smooth, np.sign(SWEEP) * tanh_pair(0.2))
    assert fit.iip3_dbm(fit.fit_odd(SWEEP, kinked, FIT_RANGE), GATE_GAIN, TONE_DBM) == pytest.approx(
        fit.iip3_dbm(fit.fit_odd(SWEEP, smooth, FIT_RANGE), GATE_GAIN, TONE_DBM), abs=1e-6)


def test_fitted_slope_agrees_with_geff_from_the_operating_point():
    k, threshold, tail, resistance = 20e-3, 0.5, 2e-3, 100.0
    gm = 2 * math.sqrt(k * tail / 2)
    geff = fit.degenerated_geff(gm, 0.0, resistance)
    sweep = np.arange(-200, 201) * 1e-3
    gm_fit = fit.fit_odd(sweep, degenerated_pair(sweep, k, threshold, tail, resistance), FIT_RANGE)
    assert fit.check_slope(gm_fit.a1, geff) == pytest.approx(1, abs=0.15)
    assert fit.device_gm(gm_fit.a1, 0.0, resistance) == pytest.approx(gm, rel=0.05)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_slope_off_by_a_factor_of_two_fails(factor):
    with pytest.raises(fit.FitError, match="off Geff"):
        fit.check_slope(factor * 5.5e-3, 5.5e-3)


def test_slope_check_needs_an_operating_point():
    with pytest.raises(fit.FitError):
        fit.check_slope(5.5e-3, float("nan"))


# Two tones

def test_two_tone_coefficients_match_a_spectrum():
    coefficients = (5e-3, -4e-3, -2e-2)
    amplitude = 0.08
    count = 4096
    phase = 2 * math.pi * np.arange(count) / count
    # tones in bins 40 and 44, so IM3 lands in bins 36 and 48
    tones = amplitude * (np.cos(40 * phase) + np.cos(44 * phase))
    output = sum(a * tones ** (2 * k + 1) for k, a in enumerate(coefficients))
    spectrum = 2 * np.abs(np.fft.rfft(output)) / count
    fundamental, third = fit.two_tone_amplitudes(coefficients, amplitude)
    assert spectrum[40] == pytest.approx(abs(fundamental), rel=1e-9)
    assert spectrum[36] == pytest.approx(abs(third), rel=1e-9)
    assert spectrum[48] == pytest.approx(abs(third), rel=1e-9)


@pytest.mark.parametrize("thirds", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_iip3_takes_the_worse_im3_side_in_either_order(thirds):
    # fundamentals at -20 dBV, worse IM3 at -94 dBV: (74 dB)/2 above the -34 dBm tone
    assert fit.iip3_from_bins(-34.0, (0.1, 0.1), thirds) == pytest.approx(-34 + (-20 - 20 * math.log10(2e-5)) / 2)


@pytest.mark.parametrize("fundamentals, thirds", [((0.1,), (1e-5, 1e-5)), ((0.1, 0.1), (0, 0)),
                                                  ((0.1, float("nan")), (1e-5, 1e-5)), ((0.0, 0.1), (1e-5, 1e-5))])
def test_iip3_from_missing_bins_fails(fundamentals, thirds):
    with pytest.raises(fit.FitError):
        fit.iip3_from_bins(-34.0, fundamentals, thirds)


def test_iip3_of_a_linear_pair_is_infinite():
    gm = fit.GmFit((5e-3, 0.0, 0.0), FIT_RANGE, 0.0, 54)
    assert fit.iip3_dbm(gm, GATE_GAIN, TONE_DBM) == math.inf


# Load pole

def test_one_pole_recovers_rl_and_its_pole():
    frequency = np.logspace(6, 8, 41)
    impedance = 900 / (1 + 1j * frequency / 400e6)
    resistance, pole = fit.one_pole(frequency, impedance, 100e6)
    assert resistance == pytest.approx(900, rel=1e-6)
    assert pole == pytest.approx(400e6, rel=1e-6)


def test_one_pole_refuses_a_response_that_is_no_pole():
    frequency = np.logspace(6, 8, 41)
    impedance = 900 / (1 + 1j * frequency / 40e6) ** 3
    with pytest.raises(fit.FitError):
        fit.one_pole(frequency, impedance, 100e6)


def test_one_pole_refuses_missing_points():
    with pytest.raises(fit.FitError):
        fit.one_pole([1e6, 2e6], [900, 900], 100e6)


# LO steering

def trapezoid(time, period, duty, edge):
    """-1 to +1 trapezoid, rising through zero at whole periods and falling duty x period later."""
    corners_t, corners_v = [], []
    for start in np.arange(math.floor(time[0] / period) - 1, math.ceil(time[-1] / period) + 2) * period:
        corners_t += [start - edge / 2, start + edge / 2, start + duty * period - edge / 2, start + duty * period + edge / 2]
        corners_v += [-1, 1, 1, -1]
    return np.interp(time, corners_t, corners_v)


def test_lo_timing_of_a_known_trapezoid():
    period = 1 / 423.22e6
    time = np.arange(0, 8 * period, 0.5e-12) + 0.3 * period
    duty, edge = fit.lo_timing(time, trapezoid(time, period, 0.56, 80e-12), period)
    assert duty == pytest.approx(0.56, abs=1e-3)
    assert edge == pytest.approx(80e-12, rel=0.02)


def test_lo_timing_of_the_swapped_phase_reads_the_other_duty():
    period = 1 / 423.22e6
    time = np.arange(0, 8 * period, 0.5e-12)
    duty, _ = fit.lo_timing(time, -trapezoid(time, period, 0.56, 80e-12), period)
    assert duty == pytest.approx(0.44, abs=1e-3)


@pytest.mark.parametrize("steering", [np.zeros(4000), 0.5 * np.sin(np.linspace(0, 40, 4000))])
def test_lo_timing_without_full_steering_fails(steering):
    with pytest.raises(fit.FitError):
        fit.lo_timing(np.linspace(0, 20e-9, 4000), steering, 1 / 423.22e6)


def test_lo_timing_at_the_wrong_rate_fails():
    period = 1 / 423.22e6
    time = np.arange(0, 8 * period, 0.5e-12)
    with pytest.raises(fit.FitError, match="apart"):
        fit.lo_timing(time, trapezoid(time, period / 2, 0.5, 40e-12), period)


# Fourier bins

def test_fourier_amplitude_of_a_known_tone():
    time = np.linspace(0, 4 / 10.7e6, 4001)
    values = 0.3 * np.sin(2 * math.pi * 10.7e6 * time + 0.4) + 0.1 * np.cos(2 * math.pi * 21.4e6 * time)
    assert fit.fourier_amplitude(time, values, 10.7e6) == pytest.approx(0.3, rel=1e-5)


def test_fourier_window_of_a_broken_period_fails():
    time = np.linspace(0, 3.5 / 10.7e6, 4001)
    with pytest.raises(fit.FitError, match="whole number"):
        fit.fourier_amplitude(time, np.sin(2 * math.pi * 10.7e6 * time), 10.7e6)
