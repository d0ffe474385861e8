# Unequal edges of lo_limiter_2x biased its duty

**Seen.** With the last two stages at p/n 2.5 to 3, the outputs rose in 84 ps and fell in 61 ps at tt (101 and 63 ps at ss_cold), and the servo held the duty measured at vdd/2 a little off 50 %.

**Cause.** The servo low-passes the output, so it holds the output's mean at vdd/2, not its crossing time at vdd/2. With unequal edges the two differ, and the difference is a duty error that the servo cannot see.

**Fix.** The last two stages are p/n 3.5, which gives 68 and 62 ps at tt and 78 and 63 ps at ss_cold. lo_limiter_2x_duty (`make iq_cells`, commit 7b5e7eb) reads 49.93 to 50.07 % at the four corners. A weak cross-coupling of the outputs was tried as well and dropped: it changed neither the nominal duty nor its spread under mismatch, and it slowed the edges by 5 to 8 ps.
