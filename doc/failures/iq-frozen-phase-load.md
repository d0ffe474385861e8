# The frozen-phase gain of the I/Q pair read 1 dB low

**Seen.** The first nf_iq run at tt (work tree before commit 7b5e7eb, with its cells) read Gc of 8.80 dB against a transient gain of 9.77 dB. Once the loads were held, the next run stopped with the source noise "off |H|^2 4kT0 Rs/2 by 249079550 %".

**Cause.** A static phase with one pulse high puts a Gm side's whole current into one load, twice the load's running mean, since in the running circuit each load conducts for two quarters of the period and its cap to vdd holds the mean in between. The load nodes sat 0.5 V low and the Gm drains lost their margin. After that was fixed, a channel whose switches are all off has a transfer of about 1e-13 at those phases, and the check of the source noise divided round-off by round-off.

**Fix.** The frozen runs hold each load node at its mean from the transient through a noiseless 1 H choke, which fixes the DC and leaves the node free at 10.7 MHz. Gc then reads 10.13 dB at tt. Where the expected density is under a millionth of its largest, the source check no longer takes the ratio but asks that the source noise be under that floor too. tests/test_nf_iq.py covers both.
