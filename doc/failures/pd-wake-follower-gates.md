# pd_bias wake misses 1.5 us at ss_cold without the follower-gate switch

**Seen.** On the extracted bias with the present `if_buffer`, pd_bias reads `wake_us` = 1.76 us at ss_cold against 1.5 us (1.37 at tt, 1.30 at ss_hot, 1.06 at ff_hot). The three pulse figures pass at every corner.

**Cause.** The last current to settle is the follower sink. After a long power-down the follower gates sit at the sagged `vbuf` (0.2 V), and once the Gm tail starts, the mix nodes fall by about 0.5 V and push the gates further down through the coupling caps. The gates then refill through 100 kohm onto 5 pF, and the sinks have no drain headroom until they do. The core itself is up within 0.2 us of `pd` falling, and `vbuf` within about 0.1 us.

**Fix.** Not in `bias`. The switch from `vbuf` to each follower gate in `if_buffer`, closed while `pd` is high and for a set time after it falls, removes this refill. With a scratch stand-in of that switch (1 kohm, held 1 us after each fall, not part of the bench) the extracted bias reads `wake_us` = 0.98 us at ss_cold and 0.75 us at tt.
