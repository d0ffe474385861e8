# The I/Q divider stuck in its symmetric state at ss_cold

**Seen.** The first `lo_quadrature` started from a 2 ns supply ramp at ss_cold with i and ib (and q and qb) toggling together at 2 f_LO, and no pulse came out. At tt it divided.

**Cause.** The two latches are symmetric under swapping i with ib and q with qb. From an all-zero power-up the simulation stays on that symmetric path, where the loop i, qb, ib, q has four inversions and cannot divide. At tt it left that path by numerical chance. A real part would leave it through noise and mismatch, but we must not rely on that.

**Fix.** Each latch has a start-up breaker, two 0.42/0.15 um nfets in series that pull ib (or qb) down only while both outputs of the latch are high, with a matching dummy on the other output. It draws nothing in normal running.

**Second failure on the way.** With the breaker in the master alone, p0 and p180 came out 638 ps wide against 646 ps for p90 and p270 (about 47 dB of image rejection), because the breaker's gate and drain capacitance loaded one latch and not the other. A longer breaker (L 0.5) made it worse, which showed that the capacitance, not the current, was to blame. The same breaker and dummy now sit in both latches, and the nominal I/Q error is at the simulator's noise (`lo_quadrature_pulses` at tt: 118.6 dB, schematic).
