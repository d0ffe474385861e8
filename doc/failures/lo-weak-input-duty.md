# LO duty at a weak LO and ss_cold

**Seen.** lo_start at ss_cold with the LO at -20 dBm (`--at lo_emf=0.0894`) read an out_p duty of 55.31 % on the cell before the power-down input, and 62.76 % on the drawn cell with it, with edges of 222 and 267 ps. Both fail the new settle check (settle_us 2.235 us, every period bad). At -15 dBm the nominal circuit at the same corner reads 52.48 % against 51.33 % before, and the crossing 0.825 against 0.705 vdd.

A later mismatch run at ss_cold and -15 dBm, on the extracted cells, found that the nominal figure hides the same fault. In most samples the duty at the quad gates left 45 to 55 %, in some the two gates were low at once, so that no switch conducted, and some samples of the whole mixer read less than 4 dB of conversion gain. At -5 dBm every sample held.

**Cause.** At -20 dBm the first gate swings about 45 mV, so no stage limits hard and the duty follows every gain and offset of the chain. At -15 dBm and ss_cold the first stage still swings too little around its own trip point, so the trip offset of the next inverter under mismatch moves the crossing far from mid-swing, and the later stages turn that into a skewed duty. The header and footer degenerate stage 1 and cut its gain. On lo_limiter_crossing at ss_cold and -20 dBm (scratch runs on the merged extraction) the duty of out_p went from 55.26 % to 57.55 % with the 14 and 8 um switches, 56.20 % with 28 and 16 um, and 59.39 % with the stronger output stage added (MP4 96 um, MN4 12 um).

**Outcome.** The circuit is left as it is, since the specification gives the LO as a -5 dBm sine and every locked corner holds there. The datasheet gives the LO range as -5 to +5 dBm, and -15 dBm holds on the nominal circuit only. A design that must run at a weaker LO needs more gain ahead of stage 2, not larger switches.
