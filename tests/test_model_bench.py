"""The model bench reads the Gm pair's source nets from the netlist that it is given."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


def test_schematic_pair_has_its_own_sources():
    assert model.gm_sources(ROOT / "build" / "gm_pair.spice") == ("src_p", "src_n")


def test_shorted_degeneration_puts_both_sources_on_the_tail():
    assert model.gm_sources(CASES / "gm_pair_shorted.spice") == ("tail", "tail")


def test_sources_are_found_through_an_include():
    assert model.gm_sources(CASES / "cells_include.spice") == ("tail", "tail")


@pytest.mark.parametrize("case", ["gm_pair_split_source.spice", "divider.sp", "no_such_file.spice"])
def test_unreadable_pair_fails(case):
    with pytest.raises(BenchError):
        model.gm_sources(CASES / case)


def test_probes_follow_the_source_nets():
    text = model.probes("tail", "tail")
    assert "xdut.xgm.src_p" not in text and "xdut.xgm.tail" in text


def test_testbench_recovers_the_tanh_pair(tmp_path):
    """The fit of a tanh pair, run through the SystemVerilog model, gives the pair's own IIP3."""
    import math

    import numpy as np

    import model_fit as fit

    sweep = np.arange(-600, 601) * 1e-3
    gm = fit.fit_odd(sweep, 1.4e-3 * np.tanh(sweep / 0.25), 0.053)
    parameters = {"IN_GAIN": 0.96, "IN_PHASE_DEG": -4.2, "GM_A1": gm.coefficients[0], "GM_A3": gm.coefficients[1],
                  "GM_A5": gm.coefficients[2], "LO_DUTY": 0.5, "LO_EDGE": 17e-12, "LOAD_R": 890.0,
                  "LOAD_POLE": 580e6, "BUF_GAIN": 0.84, "BUF_PHASE_DEG": 0.5, "GAIN_DBM": -40.0,
                  "TWO_TONE_DBM": -34.0, "SWEEP": 0, "STEP": 10e-12}
    found = model.run_model(tmp_path, parameters)
    assert found["iip3_dbm"] == pytest.approx(fit.available_dbm(2 * 0.25 / 0.96), abs=0.2)
    expected_gain = 0.96 * gm.a1 * 890.0 * 2 / math.pi * 0.84 / abs(1 + 1j * 10.7e6 / 580e6)
    assert found["gain_db"] == pytest.approx(20 * math.log10(expected_gain), abs=0.05)


def test_intercept_does_not_follow_the_lo(tmp_path):
    """The fits-only bench gives the model a nominal LO; the input-referred intercept must not depend on it."""
    import numpy as np

    import model_fit as fit

    sweep = np.arange(-600, 601) * 1e-3
    gm = fit.fit_odd(sweep, 1.4e-3 * np.tanh(sweep / 0.25), 0.053)
    base = {"IN_GAIN": 0.96, "IN_PHASE_DEG": -4.2, "GM_A1": gm.coefficients[0], "GM_A3": gm.coefficients[1],
            "GM_A5": gm.coefficients[2], "LOAD_R": 890.0, "LOAD_POLE": 580e6, "BUF_GAIN": 0.84,
            "BUF_PHASE_DEG": 0.5, "GAIN_DBM": -40.0, "TWO_TONE_DBM": -34.0, "SWEEP": 0, "STEP": 10e-12}
    nominal = model.run_model(tmp_path, base | {"LO_DUTY": model.NOMINAL_DUTY, "LO_EDGE": model.NOMINAL_EDGE})
    skewed = model.run_model(tmp_path, base | {"LO_DUTY": 0.545, "LO_EDGE": 80e-12})
    assert skewed["gain_db"] < nominal["gain_db"] - 0.02
    assert skewed["iip3_dbm"] == pytest.approx(nominal["iip3_dbm"], abs=0.05)


def test_unknown_argument_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model.py", "--fits"])
    with pytest.raises(BenchError, match="fits-only"):
        model.main()
