#!/usr/bin/env python3
"""pd_lo: wake times of the LO and of the IF common mode after pd falls, from the deck's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lo_settle  # noqa: E402

COLUMNS = ("time", "v(vdd)", "v(pd)", "v(xdut.lo_gate_p)", "v(xdut.lo_gate_n)", "v(cm)")
CM_BAND = 20e-3
# The final common mode is the mean of the last 0.2 us; the 0.2 us before it may differ by this much
FINAL_SPAN = 0.2e-6
DRIFT_LIMIT = 5e-3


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


def pd_fall(time, pd, vdd):
    """Interpolated time at which pd falls through vdd/2, which must happen exactly once."""
    above = pd > vdd / 2
    index = np.nonzero(~above[1:] & above[:-1])[0]
    if index.size != 1:
        raise WakeError(f"pd falls through vdd/2 {index.size} times, not once")
    i = index[0]
    return time[i] + (vdd / 2 - pd[i]) / (pd[i + 1] - pd[i]) * (time[i + 1] - time[i])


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


def lo_wake(time, supply, gate_p, gate_n, start):
    """End of the last LO period after start that fails lo_start's period check, in us from start."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise WakeError("the run ends before pd falls")
    try:
        return lo_settle.settle_us(time[after], supply[after], gate_p[after], gate_n[after])
    except lo_settle.SettleError as error:
        raise WakeError(str(error)) from None


def figures(path):
    waves = read_waves(path)
    time = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"][time >= time[-1] - FINAL_SPAN]))
    start = pd_fall(time, waves["v(pd)"], vdd)
    cm_wake, cm_final = common_mode_wake(time, waves["v(cm)"], start)
    lo_us = lo_wake(time, waves["v(vdd)"], waves["v(xdut.lo_gate_p)"], waves["v(xdut.lo_gate_n)"], start)
    return [("wake_lo_us", lo_us), ("wake_if_us", 1e6 * cm_wake), ("if_cm_v", cm_final),
            ("wake_us", max(lo_us, 1e6 * cm_wake))]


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
