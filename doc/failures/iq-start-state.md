# The whole-circuit I/Q transients started far from their running state

**Seen.** `iq_conv` at tt with 0.3 us of settling (work tree before commit 7b5e7eb, with its cells: doubal's three extracted, the new four as schematics) read 9.56 and 9.58 dB of gain, 0.018 dB of mismatch, 59 dB of image rejection and 0.05 V of sink headroom. With 0.8 us it read 9.70 and 9.70 dB, 75 dB and 0.17 V, still not settled.

**Cause.** At the operating point the LO path rests with all four pulses low, so no switch conducts, the Gm drains fall to 0.1 V and every load sits at vdd. When the LO starts, the loads drop by about 0.55 V and push the follower gates down through their coupling caps. The gates refill from vbuf, whose only source is the bias cell's weak PMOS, and two buffers now hang on it, so recovery takes more than a microsecond.

**Fix.** The whole-circuit benches of the variant set the four pulses high at the operating point with `.ic`, so every switch conducts, each load carries its mean current and the coupling caps start charged as they run. The LO path takes over at the first step. With this start, 0.15, 0.3 and 0.8 us of settling read the same gain within 0.002 dB and the same compression within 0.01 dB at tt, so the gain deck settles for 0.2 us. The datasheet states that the IF outputs need about a microsecond to settle after the LO starts.
