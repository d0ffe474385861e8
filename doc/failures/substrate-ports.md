# Quad and input network had no substrate port

**Seen.** The first port lists gave `quad` and `rf_input` no vss. The quad's NMOS bodies and the res_high_po body terminals of both cells then have nothing to connect to but a signal net or a global node.

**Cause.** The port lists named the signal ports of these cells and left out the substrate.

**Fix.** `quad` has the ports vdd vss in_p in_n lo_p lo_n out_p out_n, and `rf_input` has rf_p rf_n vcm gate_p gate_n vss. The top level wires vss to both.
