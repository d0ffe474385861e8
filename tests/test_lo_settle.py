"""The settle check of lo_start on waveforms of known duty and swing."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import lo_settle  # noqa: E402

PERIOD = 1 / lo_settle.LO_HZ
STEP = PERIOD / 200
EDGE = 50e-12
VDD = 1.8
END = 2.2363e-6


def trapezoid(time, duty, start=0.0, swing=VDD, delay=0.0):
    """Trapezoid pulses of the LO period whose vdd/2 crossings are duty x period apart, switching from start."""
    high = duty * PERIOD
    # the rise starts half an edge early, so that it crosses vdd/2 on the period's start
    phase = np.mod(time - delay + EDGE / 2, PERIOD)
    wave = np.interp(phase, [0, EDGE, high, high + EDGE, PERIOD], [0, swing, swing, 0, 0])
    return np.where(time >= start, wave, 0.0)


def write(path, time, supply, gate_p, gate_n):
    lines = [" time v(supply) v(lo_gate_p) v(lo_gate_n)"]
    lines += [f" {t:.10e} {s:.10e} {p:.10e} {n:.10e}" for t, s, p, n in zip(time, supply, gate_p, gate_n)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "lo_settle.py"), str(path)], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "settle_us"
    return float(value)


@pytest.fixture
def time():
    return np.arange(0, END, STEP)


def test_half_duty_settles_where_it_starts(tmp_path, time):
    start = 0.5e-6
    gate_p = trapezoid(time, 0.5, start)
    gate_n = trapezoid(time, 0.5, start, delay=PERIOD / 2)
    result = run(write(tmp_path / "w.data", time, np.full_like(time, VDD), gate_p, gate_n))
    assert figure(result) == pytest.approx(np.ceil(start / PERIOD) * PERIOD * 1e6, abs=1e-4)


def test_interpolated_duty_has_no_sample_step(time):
    gate = trapezoid(time, 0.549)
    assert lo_settle.time_above(time, gate, VDD / 2, 0, PERIOD) / PERIOD == pytest.approx(0.549, abs=1e-4)


@pytest.mark.parametrize("duty", [0.553, 0.447])
def test_duty_outside_the_bound_never_settles(tmp_path, time, duty):
    gate_p = trapezoid(time, duty)
    gate_n = trapezoid(time, 0.5, delay=PERIOD / 2)
    last = np.floor(END / PERIOD) * PERIOD * 1e6
    assert figure(run(write(tmp_path / "w.data", time, np.full_like(time, VDD), gate_p, gate_n))) == pytest.approx(last, abs=1e-4)
    assert figure(run(write(tmp_path / "w.data", time, np.full_like(time, VDD), gate_n, gate_p))) == pytest.approx(last, abs=1e-4)


def test_short_swing_never_settles(tmp_path, time):
    gate_p = trapezoid(time, 0.5, swing=0.88 * VDD)
    gate_n = trapezoid(time, 0.5, delay=PERIOD / 2)
    last = np.floor(END / PERIOD) * PERIOD * 1e6
    assert figure(run(write(tmp_path / "w.data", time, np.full_like(time, VDD), gate_p, gate_n))) == pytest.approx(last, abs=1e-4)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.data")
    assert result.returncode != 0 and "settle_us" not in result.stdout


@pytest.mark.parametrize("case", ["garbled_waves.data", "cut_waves.data", "unnamed_waves.data"])
def test_garbled_file_fails(case):
    result = run(ROOT / "tests" / "cases" / case)
    assert result.returncode != 0 and "settle_us" not in result.stdout


def test_run_folder_from_signoff(tmp_path, time):
    gate = trapezoid(time, 0.5)
    write(tmp_path / lo_settle.WAVES, time, np.full_like(time, VDD), gate, trapezoid(time, 0.5, delay=PERIOD / 2))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "lo_settle.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert figure(result) == 0
