# Supply ramp stalls on the follower p-well junctions

**Seen.** In bias_start runs of the schematic netlists, with the p-well to deep n-well junction of each IF follower in the if_buffer schematic (the kit's pw2dn parasitic diode, 600 um^2 and 110 um, from the follower source to vdd), the bias_start ramp stopped with "timestep too small" at 50 to 100 ns, where vdd is near 0.1 V. The if_buffer alone on the same ramp with stand-in bias took over 100 s without finishing, and 4 s with the two diodes removed. Second-order gear with the ramp started unpowered (uic) passed at tt, but stalled again at ss_hot and ff_hot and with the start-up removed.

**Cause.** Not found. The junction model itself converges on a ramp when it stands alone, and at normal bias (the conv bench at tt) it gave no trouble. The stall needs the diode and the nearly unbiased follower outputs together.

**Fix.** The two junctions are left out of the if_buffer schematic, and bias_start runs with ngspice's default trapezoidal integration from its own time-zero operating point. The junction adds about 0.2 pF from each follower output to vdd, which is small beside the 2 pF of the IF load. The omission stays in signoff/pending as `pwell_junction` until a junction representation that ngspice can ramp is found.
