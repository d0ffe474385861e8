# Body effect lowers Geff below the first-cut budget

**Seen.** At tt the Gm device at 0.9 mA had gm = 13.4 mS and gmb = 1.9 mS (operating point of the scratch deck of the schematic netlists with an ideal LO and bias, L = 0.15 um).

**Cause.** The Gm sources sit about 0.26 V above the substrate. With RE in the source, the degenerated transconductance is gm / (1 + (gm + gmb) RE), not gm / (1 + gm RE). At RE = 100 ohm this gives 5.3 mS where the first-cut budget took 6.0 mS, about 1 dB less gain.

**Fix.** None in the circuit for now. The loop gain of the degeneration is (gm + gmb) RE, near 1.8, so the pair is more linear than the budgeted gm RE = 1.5 suggests, and RE could be lowered later if the IIP3 allows. A deep n-well pair with body tied to source would remove gmb but also lower the loop gain. The gain budget now takes Geff near 5.5 mS.
