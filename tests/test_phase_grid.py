"""The noise bench's phase grid follows --at nf_phases and nf_shift, and refuses a garbled one."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import nf  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


def test_default_grid(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NF_PHASES", raising=False)
    monkeypatch.delenv("SIGNOFF_NF_SHIFT", raising=False)
    assert nf.phase_grid() == (nf.PHASES, 0.0)


def test_grid_from_signoff_floats(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NF_PHASES", "512.0")
    monkeypatch.setenv("SIGNOFF_NF_SHIFT", "0.5")
    assert nf.phase_grid() == (512, 0.5)


@pytest.mark.parametrize("phases, shift", [("256.5", "0"), ("32", "0"), ("many", "0"), ("256", "1.0"), ("256", "-0.25"), ("256", "half")])
def test_garbled_grid_fails(monkeypatch, phases, shift):
    monkeypatch.setenv("SIGNOFF_NF_PHASES", phases)
    monkeypatch.setenv("SIGNOFF_NF_SHIFT", shift)
    with pytest.raises(BenchError):
        nf.phase_grid()


def test_transient_deck_holds_the_well_junctions(tmp_path, first_deck):
    deck = first_deck(lambda: nf.transient(tmp_path, 27.0))
    assert "xwells vdd if_p if_n if_buffer_wells" in deck
    assert "if_buffer_wells.spice" in deck
