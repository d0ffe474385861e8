# LO duty at -20 dBm and ss_cold grew with the power-down switches

**Seen.** lo_start at ss_cold with the LO at -20 dBm (`--at lo_emf=0.0894`) read an out_p duty of 55.31 % on the cell before the power-down input, and 62.76 % on the drawn cell with it, with edges of 222 and 267 ps. Both fail the new settle check (settle_us 2.235 us, every period bad). At -15 dBm, the low end of the LO range, the same corner reads 52.48 % against 51.33 % before, and the crossing 0.825 against 0.705 vdd.

**Cause.** At -20 dBm the first gate swings about 45 mV, so no stage limits hard and the duty follows every gain and offset of the chain. The header and footer degenerate stage 1 and cut its gain. On lo_limiter_crossing at ss_cold and -20 dBm (scratch runs on the merged extraction) the duty of out_p went from 55.26 % to 57.55 % with the 14 and 8 um switches, 56.20 % with 28 and 16 um, and 59.39 % with the stronger output stage added (MP4 96 um, MN4 12 um).

**Outcome.** Left as it is, since -20 dBm lies outside the -15 to +5 dBm range and every locked corner holds at -5 dBm. A design that must run at -20 dBm needs more gain ahead of stage 2, not larger switches.
