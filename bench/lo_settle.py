"""Settling time of the LO limiter from the quad gate waveforms that lo_start writes."""

import os
import sys
from pathlib import Path

import numpy as np

LO_HZ = 423.22e6
WAVES = "lo_start.data"
COLUMNS = ("v(supply)", "v(lo_gate_p)", "v(lo_gate_n)")
SWING = 0.25
DUTY = (0.45, 0.55)


class SettleError(Exception):
    pass


def read_waves(path):
    """Time, supply and the two gates from an ngspice wrdata file with one scale and vector names."""
    try:
        with open(path) as waves:
            header = waves.readline().split()
            missing = [name for name in COLUMNS if name not in header]
            if not header or missing:
                raise SettleError(f"{path} has no columns {', '.join(missing or COLUMNS)}")
            data = np.loadtxt(waves, ndmin=2)
    except OSError as error:
        raise SettleError(f"can't read {path}: {error.strerror}") from None
    except ValueError:
        raise SettleError(f"{path} is cut off or holds a value that is not a number") from None
    if data.shape[1] != len(header) or len(data) < 2:
        raise SettleError(f"{path} is cut off or has rows of unequal length")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SettleError(f"{path} holds a value that is not finite, or its time does not rise")
    return data[:, 0], *(data[:, header.index(name)] for name in COLUMNS)


def time_above(time, wave, level, start, stop):
    """Time that a piecewise-linear wave spends above level between start and stop."""
    first = max(np.searchsorted(time, start) - 1, 0)
    last = np.searchsorted(time, stop) + 1
    time, wave = time[first:last], wave[first:last]
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, wave) - level
    t0, t1, v0, v1 = t[:-1], t[1:], v[:-1], v[1:]
    span = t1 - t0
    both = (v0 > 0) & (v1 > 0)
    mixed = (v0 > 0) != (v1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(v0 > 0, v0 / (v0 - v1), v1 / (v1 - v0))
    return float(np.sum(span[both]) + np.sum((span * share)[mixed]))


# A period passes when the gate spends at least a quarter of it above 0.9 vdd and a
# quarter below 0.1 vdd, and 45 to 55 % of it above vdd/2. Time above a level comes from
# interpolated crossings, since counting samples gives a step of 0.5 % at 200 a period.
def period_ok(time, wave, vfinal, start, stop):
    period = stop - start
    full = (time_above(time, wave, 0.9 * vfinal, start, stop) >= SWING * period
            and period - time_above(time, wave, 0.1 * vfinal, start, stop) >= SWING * period)
    duty = time_above(time, wave, vfinal / 2, start, stop) / period
    return full and DUTY[0] <= duty <= DUTY[1]


# End of the last period that fails for either gate, vdd being the final supply
def settle_us(time, supply, gate_p, gate_n, lo_hz=LO_HZ):
    period = 1 / lo_hz
    count = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise SettleError("the run holds no whole LO period")
    vfinal = supply[-1]
    if not vfinal > 0:
        raise SettleError(f"the final supply is {vfinal} V")
    last_bad = 0
    for k in range(count):
        start, stop = time[0] + k * period, time[0] + (k + 1) * period
        if not (period_ok(time, gate_p, vfinal, start, stop) and period_ok(time, gate_n, vfinal, start, stop)):
            last_bad = k + 1
    return last_bad * period * 1e6


def main(arguments):
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVES
    else:
        print("lo_settle: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figure = settle_us(*read_waves(path))
    except SettleError as error:
        print(f"lo_settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {figure:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
