#!/usr/bin/env python3
"""nf_iq: frozen-phase DSB noise figure of each channel of the I/Q mixer at one signoff corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from nf import F_LO, Product, command  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WELLS = ROOT / "spice" / "if_buffer_iq_wells.spice"

# The LO path is replaced by sources on the four pulse nets at each frozen phase
DOUBAL_IQ = Product(
    top=Path("spice/doubal_iq.spice"), subckt="doubal_iq",
    groups={"bias": "bias", "rf_input": "rf_input", "gm_pair": "gm_pair", "quad_iq": "quad",
            "lo_limiter_2x": "lo_limiter", "lo_quadrature": "lo_limiter",
            "if_buffer_iq": "if_buffer", "if_buffer_iq_wells": "if_buffer"},
    lo_cells=("lo_limiter_2x", "lo_quadrature"), lo_ports=("lo2_p", "lo2_n"),
    gates=("p0", "p90", "p180", "p270"),
    outputs=(("i", "ifi_p", "ifi_n"), ("q", "ifq_p", "ifq_n")),
    wells=((WELLS, "xwells_i vdd ifi_p ifi_n if_buffer_iq_wells"),
           (WELLS, "xwells_q vdd ifq_p ifq_n if_buffer_iq_wells")),
    lo_frequency=2 * F_LO, settle=0.2e-6, if_periods=2,
    held=("mix_ip", "mix_in", "mix_qp", "mix_qn"),
    # With every pulse held high at the operating point each load starts at its mean current, as in iq_conv
    initial=".ic v(xdut.p0)={vdd} v(xdut.p90)={vdd} v(xdut.p180)={vdd} v(xdut.p270)={vdd}\n")

if __name__ == "__main__":
    command(DOUBAL_IQ, "nf_iq")
