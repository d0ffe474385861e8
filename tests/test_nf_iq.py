"""The noise bench on the I/Q top level: its decks, its channels and its source check."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import nf  # noqa: E402
import nf_estimate as est  # noqa: E402
from nf_iq import DOUBAL_IQ  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


def test_iq_top_level_reads(monkeypatch):
    monkeypatch.chdir(ROOT)
    ports, instances = nf.read_top(DOUBAL_IQ)
    assert ports == ["vdd", "vss", "rf_p", "rf_n", "lo2_p", "lo2_n", "ifi_p", "ifi_n", "ifq_p", "ifq_n"]
    cells = [cell for _, _, cell in instances]
    assert cells.count("if_buffer_iq") == 2 and cells.count("if_buffer_iq_wells") == 2
    assert {DOUBAL_IQ.groups[cell] for cell in cells} <= set(est.GROUPS)


def test_channel_names():
    assert nf.channel_name("nf_dsb_db", "i") == "nf_dsb_i_db"
    assert nf.channel_name("share_quad_pct", "q") == "share_quad_q_pct"
    assert nf.channel_name("nf_dsb_db", "") == "nf_dsb_db"


def test_iq_transient_deck(monkeypatch, tmp_path, first_deck):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_LO_EMF", raising=False)
    deck = first_deck(lambda: nf.transient(tmp_path, 27.0, DOUBAL_IQ))
    assert "vlo_p lo_src_p 0 dc 0 sin(0 0.2515 8.4644e+08)" in deck
    assert "rlo_p lo_src_p lo2_p 50" in deck
    assert "xdut vdd 0 rf_p rf_n lo2_p lo2_n ifi_p ifi_n ifq_p ifq_n doubal_iq" in deck
    assert "xwells_i vdd ifi_p ifi_n if_buffer_iq_wells" in deck
    assert "xwells_q vdd ifq_p ifq_n if_buffer_iq_wells" in deck
    assert deck.count("if_buffer_iq_wells.spice") == 1
    assert "rload_q ifq_p ifq_n 1k noisy=0" in deck
    assert ".ic v(xdut.p0)={vdd}" in deck
    assert "xdut.mix_qn" in deck


def test_iq_frozen_deck_holds_the_loads(monkeypatch, tmp_path, first_deck):
    monkeypatch.chdir(ROOT)
    ports, instances = nf.read_top(DOUBAL_IQ)
    gates = [np.linspace(0, 1.8, 64) for _ in DOUBAL_IQ.gates]
    levels = {net: 1.3 for net in DOUBAL_IQ.held}
    deck = first_deck(lambda: nf.frozen_phases(tmp_path, 27.0, ports, instances, gates, DOUBAL_IQ, levels))
    assert "lo_limiter_2x" not in deck and "lo_quadrature" not in deck
    assert "vgate_p270 p270 0 dc 0" in deck
    assert "lhold_mix_ip hold_mix_ip mix_ip 1" in deck
    assert "noise v(ifi_p,ifi_n) vrf_p" in deck and "noise v(ifq_p,ifq_n) vrf_p" in deck
    assert "write noise_i.raw all" in deck and "write noise_q.raw all" in deck


def test_source_check_skips_a_channel_that_is_off():
    transfer = np.array([7.0, 7.0, 1e-13, 1e-13])
    density = np.abs(transfer) ** 2 * est.source_density() / 2
    groups = {"onoise_rrf_p_thermal": "source"}
    off = density.copy()
    off[2:] = 1e-39
    nf.check_source(transfer, {"onoise_rrf_p_thermal": off}, groups)
    wrong = density.copy()
    wrong[0] *= 1.1
    with pytest.raises(BenchError, match="off"):
        nf.check_source(transfer, {"onoise_rrf_p_thermal": wrong}, groups)
    stray = off.copy()
    stray[3] = density[0]
    with pytest.raises(BenchError, match="nil"):
        nf.check_source(transfer, {"onoise_rrf_p_thermal": stray}, groups)
