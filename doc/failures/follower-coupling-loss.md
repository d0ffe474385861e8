# IF follower loses 1.6 dB, not 1.1 dB

**Seen.** In an ac run of the schematic netlists of the signal path at tt (scratch deck with an ideal bias and the quad held in one state), the IF output moved 0.83 times the load nodes at 10.7 MHz.

**Cause.** The follower gain into 500 ohm a side is gm R / (1 + gm R) = 0.88 with gm = 15 mS. On top of that, the 5 pF coupling cap divides against the follower's gate load, which is Cgs (1 - A) + Cgd + wiring, about 0.3 pF, a further 0.94. The first-cut budget counted only the first term.

**Fix.** None in the circuit. A wider follower at more current raises gm and the gate load together. By hand, 1.5 mA and W = 450 um would gain only about 0.1 dB (not simulated), so we keep 1 mA. A larger coupling cap would lengthen Rb Cc, and so the settling of the follower gates, beyond 0.5 us. The gain budget now carries 1.6 dB for the follower.
