# The I/Q pulses crossed low at ss_cold

**Seen.** With every driver stage skewed for a fast rise and a slow fall, the pulses were 721 ps wide and crossed at 0.995 vdd at tt. With little skew they were 598 ps wide and crossed at 0.58 vdd. A middle sizing crossed at 0.86 to 0.89 vdd at tt but only 0.68 to 0.70 vdd at ss_cold, under the 0.75 vdd that keeps a switch on each Gm drain.

**Cause.** The latches' rising edges (170 to 210 ps, against about 100 ps falling) shorten the AND of adjacent phases, and most at ss_cold, where the PMOS is weakest.

**Fix.** The latch PMOS went from 7 to 10 um (phase edges 139 ps rising and 122 ps falling at tt) and the NAND pull-up to 2.2 um. `lo_quadrature_pulses` (schematic, from a 1 us ramp) now reads a crossing of 0.85 vdd at ss_cold, 0.94 at tt and 0.96 at ss_hot.
