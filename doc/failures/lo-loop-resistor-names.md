# lo_loop lost its feedback resistance with the limiter drawn

**Seen.** The first CI run with `lo_limiter` drawn ended SIGNOFF FAIL: lo_loop printed no phase margin at any corner, and ngspice stopped on "no such device or model name r.xlim.xrfp.rhead".

**Cause.** The bench read RFp's value as the sum of the `rhead` and `rbody` elements inside the kit's generic res_high_po subcircuit. Magic extracts the drawn W 0.35 resistor as the kit's own `sky130_fd_pr__res_high_po_0p35`, whose elements are named `rend` and `rhrpoly_0p35`, and the merged netlist keeps that model as signoff's extraction does.

**Fix.** The bench takes RFp from its own ac run: at 10 kHz the 1 A test current returns from g1_p through RFp alone, because CCp is near 30 Mohm there, so the real part of v(g1_p) - v(o1_p) is RFp. On the schematic limiter at tt that gives 90.86 degrees against 90.96 with the old sum, and the bench now prints rfeed_kohm (50.7 kohm at tt).
