"""The command benches drive the LO at the level that signoff passes with --at lo_emf."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
import nf  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


def test_default_level_is_minus_5_dbm(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LO_EMF", raising=False)
    assert "sin(0 0.2515 " in ngspice_run.lo_source()


def test_changed_level_reaches_both_decks(monkeypatch, tmp_path, first_deck):
    monkeypatch.setenv("SIGNOFF_LO_EMF", "0.159")
    assert "vlo_p lo_src_p 0 dc 0 sin(0 0.0795 " in first_deck(lambda: nf.transient(tmp_path, 27.0))
    assert "vlo_n lo_src_n 0 dc 0 sin(0 -0.0795 " in model.transient_deck("src_p", "src_n")
    assert "0.2515" not in model.transient_deck("src_p", "src_n")


@pytest.mark.parametrize("text", ["-5dBm", "", "nan", "-0.2", "0"])
def test_garbled_level_fails(monkeypatch, tmp_path, first_deck, text):
    monkeypatch.setenv("SIGNOFF_LO_EMF", text)
    with pytest.raises(BenchError):
        ngspice_run.lo_source()
    with pytest.raises(BenchError):
        first_deck(lambda: nf.transient(tmp_path, 27.0))
