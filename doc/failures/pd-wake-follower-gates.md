# pd_bias wake missed 1.5 us at ss_cold without the follower-gate switch

**Seen.** On the extracted bias with the `if_buffer` of the release, pd_bias read `wake_us` = 1.76 us at ss_cold against 1.5 us (1.37 at tt, 1.30 at ss_hot, 1.06 at ff_hot). The three pulse figures passed at every corner.

**Cause.** The last current to settle is the follower sink. After a long power-down the follower gates sit at the sagged `vbuf` (0.2 V), and once the Gm tail starts, the mix nodes fall by about 0.5 V and push the gates further down through the coupling caps. The gates then refill through 100 kohm onto 5 pF, and the sinks have no drain headroom until they do. The core itself is up within 0.2 us of `pd` falling, and `vbuf` within about 0.1 us.

**Fix.** Not in `bias`. The wake hold of `if_buffer` (doc/failures/wake-hold.md) ties each follower gate to `vbuf` while `pd` is high and until its timer runs down after `pd` falls, which removes this refill. With a scratch stand-in of that switch (1 kohm, held 1 us after each fall) the extracted bias read `wake_us` = 0.98 us at ss_cold and 0.75 us at tt, before the hold itself was drawn.
