"""Wake times of bench/pd_wake.py on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pd_wake  # noqa: E402

VDD = 1.8
PERIOD = 1 / 423.22e6
STEP = 10e-12
FALL = 0.4e-6
STOP = 2.8e-6


def trapezoid(time, duty, edge=50e-12, swing=1.0):
    """LO pulse train of the given duty at vdd/2, with linear edges, between (1 - swing) and swing of vdd."""
    phase = np.mod(time, PERIOD)
    high = duty * PERIOD
    wave = np.clip(np.minimum((phase + edge / 2) / edge, (high + edge / 2 - phase) / edge), 0, 1)
    wave = np.where(phase > PERIOD - edge / 2, np.clip((phase - PERIOD + edge / 2) / edge, 0, 1), wave)
    low = 1 - swing
    return VDD * (low + (swing - low) * wave)


def write(path, time, pd, gate_p, gate_n, cm):
    rows = np.column_stack([time, np.full_like(time, VDD), pd, gate_p, gate_n, cm])
    with open(path, "w") as handle:
        handle.write(" ".join(pd_wake.COLUMNS) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


def waves(tmp_path, duty_before=0.5, periods_before=0, tau=0.2e-6, swing=1.0, cm_drift=0.0):
    time = np.arange(0, STOP, STEP)
    pd = np.where(time < FALL, VDD, np.where(time < FALL + 100e-12, VDD * (1 - (time - FALL) / 100e-12), 0.0))
    switch = FALL + periods_before * PERIOD
    gate_p = np.where(time < switch, trapezoid(time, duty_before, swing=swing), trapezoid(time, 0.5))
    gate_n = np.where(time < switch, trapezoid(time + PERIOD / 2, duty_before, swing=swing), trapezoid(time + PERIOD / 2, 0.5))
    after = np.maximum(time - FALL, 0)
    cm = 0.42 - 0.3 * np.exp(-after / tau) * (time >= FALL) + cm_drift * time / STOP
    return write(tmp_path / "pd_lo.txt", time, pd, gate_p, gate_n, cm)


def test_settled_lo_and_known_common_mode(tmp_path):
    found = dict(pd_wake.figures(waves(tmp_path)))
    # 0.3 V decays to 20 mV after tau ln 15
    assert found["wake_if_us"] == pytest.approx(0.2 * np.log(15), abs=0.002)
    assert found["wake_lo_us"] < 2 * PERIOD * 1e6
    assert found["if_cm_v"] == pytest.approx(0.42, abs=1e-4)
    assert found["wake_us"] == pytest.approx(found["wake_if_us"])


@pytest.mark.parametrize("duty", [0.553, 0.447])
def test_duty_outside_the_window_counts_until_it_ends(tmp_path, duty):
    found = dict(pd_wake.figures(waves(tmp_path, duty_before=duty, periods_before=300)))
    assert found["wake_lo_us"] == pytest.approx(300 * PERIOD * 1e6, abs=2 * PERIOD * 1e6)


def test_short_swing_counts_until_it_ends(tmp_path):
    found = dict(pd_wake.figures(waves(tmp_path, swing=0.88, periods_before=500)))
    assert found["wake_lo_us"] == pytest.approx(500 * PERIOD * 1e6, abs=2 * PERIOD * 1e6)


def test_slow_common_mode_orders_the_total(tmp_path):
    fast = dict(pd_wake.figures(waves(tmp_path, tau=0.1e-6)))
    slow = dict(pd_wake.figures(waves(tmp_path, tau=0.3e-6)))
    assert fast["wake_if_us"] < slow["wake_if_us"]
    assert slow["wake_if_us"] == pytest.approx(0.3 * np.log(15), abs=0.005)


def test_lo_that_never_settles_reads_the_whole_window(tmp_path):
    found = dict(pd_wake.figures(waves(tmp_path, duty_before=0.56, periods_before=5000)))
    assert found["wake_lo_us"] > 1e6 * (STOP - FALL) - 2 * PERIOD * 1e6


def test_drifting_common_mode_fails(tmp_path):
    with pytest.raises(pd_wake.WakeError, match="drifts"):
        pd_wake.figures(waves(tmp_path, cm_drift=0.1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pd_wake.WakeError, match="no waveform"):
        pd_wake.figures(tmp_path / "pd_lo.txt")


def test_garbled_files_fail(tmp_path):
    path = waves(tmp_path)
    text = path.read_text().splitlines()
    (tmp_path / "header.txt").write_text("\n".join(["time v(pd)"] + text[1:]))
    with pytest.raises(pd_wake.WakeError, match="columns"):
        pd_wake.figures(tmp_path / "header.txt")
    (tmp_path / "words.txt").write_text("\n".join(text[:50] + ["0.1 x 2 3 4 5"] + text[50:]))
    with pytest.raises(pd_wake.WakeError, match="not numbers"):
        pd_wake.figures(tmp_path / "words.txt")


def test_pd_that_falls_twice_fails(tmp_path):
    time = np.arange(0, STOP, STEP)
    pd = np.where((time < FALL) | ((time > 1e-6) & (time < 1.2e-6)), VDD, 0.0)
    path = write(tmp_path / "twice.txt", time, pd, trapezoid(time, 0.5), trapezoid(time + PERIOD / 2, 0.5),
                 np.full_like(time, 0.4))
    with pytest.raises(pd_wake.WakeError, match="2 times"):
        pd_wake.figures(path)
