#!/usr/bin/env python3
"""pd_lo: wake times of the LO and of the IF common mode after pd falls, from the deck's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(vdd)", "v(pd)", "v(xdut.lo_gate_p)", "v(xdut.lo_gate_n)", "v(cm)")
CM_BAND = 20e-3
# The final common mode is the mean of the last 0.2 us; the 0.2 us before it may differ by this much
FINAL_SPAN = 0.2e-6
DRIFT_LIMIT = 5e-3
DUTY_LOW, DUTY_HIGH = 0.45, 0.55
# Full swing: at least a quarter of each period above 0.9 vdd and a quarter below 0.1 vdd
SWING_SHARE = 0.25
# Periods that must follow the last failing one before the end of the run
SETTLED_PERIODS = 20


class WakeError(RuntimeError):
    """The waveforms do not hold what the figures need."""


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise WakeError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(COLUMNS):
        raise WakeError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WakeError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise WakeError(f"{path} holds {data.shape} values, not a waveform of {len(COLUMNS)} columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WakeError(f"time does not rise in {path}")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, wave, level, rising):
    """Interpolated times at which the wave crosses level in the given direction."""
    above = wave > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pd_fall(time, pd, vdd):
    falls = crossings(time, pd, vdd / 2, rising=False)
    if falls.size != 1:
        raise WakeError(f"pd falls through vdd/2 {falls.size} times, not once")
    return falls[0]


def common_mode_wake(time, cm, start):
    """Time from start until the common mode stays within CM_BAND of its final value."""
    end = time[-1]
    last = time >= end - FINAL_SPAN
    before = (time >= end - 2 * FINAL_SPAN) & ~last
    if start > end - 2 * FINAL_SPAN or not before.any():
        raise WakeError("the run ends too soon after pd falls to hold a final common mode")
    final, earlier = np.mean(cm[last]), np.mean(cm[before])
    if abs(final - earlier) > DRIFT_LIMIT:
        raise WakeError(f"the IF common mode still drifts {1e3 * (final - earlier):.1f} mV over the last "
                        f"{1e6 * FINAL_SPAN:.1f} us, so it has not settled within the run")
    outside = (time >= start) & (np.abs(cm - final) > CM_BAND)
    return (time[outside].max() - start) if outside.any() else 0.0, final


def lo_wake(time, gate_p, gate_n, vdd, start):
    """End of the last LO period after start that is short of full swing or outside 45 to 55 % duty."""
    last_bad = start
    periods = 0
    for wave in (gate_p, gate_n):
        rises = crossings(time, wave, vdd / 2, rising=True)
        falls = crossings(time, wave, vdd / 2, rising=False)
        rises = rises[rises >= start]
        if rises.size < SETTLED_PERIODS + 2:
            raise WakeError(f"only {rises.size} LO periods after pd falls")
        periods = rises.size - 1
        for first, second in zip(rises[:-1], rises[1:]):
            inside = falls[(falls > first) & (falls < second)]
            span = (time >= first) & (time < second)
            good = inside.size == 1 and span.sum() >= 8
            if good:
                duty = (inside[0] - first) / (second - first)
                samples = wave[span]
                weights = np.diff(np.append(time[span], second))
                share_high = weights[samples > 0.9 * vdd].sum() / (second - first)
                share_low = weights[samples < 0.1 * vdd].sum() / (second - first)
                good = DUTY_LOW <= duty <= DUTY_HIGH and share_high >= SWING_SHARE and share_low >= SWING_SHARE
            if not good:
                last_bad = max(last_bad, second)
        if last_bad > rises[-SETTLED_PERIODS - 1]:
            raise WakeError("the LO fails a period within the last "
                            f"{SETTLED_PERIODS} periods of the run, so it has not settled")
    return last_bad - start, periods


def figures(path):
    waves = read_waves(path)
    time = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"][time >= time[-1] - FINAL_SPAN]))
    start = pd_fall(time, waves["v(pd)"], vdd)
    cm_wake, cm_final = common_mode_wake(time, waves["v(cm)"], start)
    lo_time, periods = lo_wake(time, waves["v(xdut.lo_gate_p)"], waves["v(xdut.lo_gate_n)"], vdd, start)
    return [("wake_lo_us", 1e6 * lo_time), ("wake_if_us", 1e6 * cm_wake), ("if_cm_v", cm_final),
            ("wake_periods", periods), ("wake_us", 1e6 * max(lo_time, cm_wake))]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WakeError("SIGNOFF_DIR is not set; run this script through signoff")
    for name, value in figures(Path(folder) / "pd_lo.txt"):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WakeError as error:
        print(f"pd_wake: {error}", file=sys.stderr)
        sys.exit(1)
