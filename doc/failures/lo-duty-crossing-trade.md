# LO duty at ss_cold: nominal met, spread grew

**Seen.** The release's limiter read an out_p duty of 53.6 % at ss_cold (lo_start at vdd/2), with a mismatch sigma of 0.4 %, 3.5 sigma from the 55 % bound of lo_settle. The drawn limiter was to bring the nominal duty within 47 to 53 % at every corner, for 4.5 sigma of room, with the quad gate crossing at 0.75 vdd or above.

**Cause.** For two complementary outputs a crossing above vdd/2 always goes with a duty above 50 %, so the skew that holds the crossing high also shifts the duty. At ss_cold the excess came mostly from the trip-point offsets of the first and third stages at their low overdrive.

## Attempts

Each attempt was run on the schematic limiter in the mixer with `signoff sim signoff/doubal.toml lo_start` and `lo_loop` at the four corners (figures at tt, ss_cold, ss_hot and ff_hot).

| Attempt | Sizes | Duty of out_p (%) | Crossing (vdd) | Phase margin (deg) | Limiter current (mA) |
|---|---|---|---|---|---|
| release | MP1 5, MP4 96 nf 16, MPX 4, MNX 1 | 52.2, 53.6, 52.0, 51.5 | 0.91, 0.97, 0.83, 0.79 | 91.4, 89.7, 85.9, 93.0 | 0.62, 0.52, 0.57, 0.85 |
| 1 | MP1 4, MP4 84 nf 14, MPX 2, MNX 5 | 51.76, 52.60, 51.59, 51.42 | 0.857, 0.890, 0.811, 0.817 | 91.1, 89.6, 85.3, 92.5 | 0.641, 0.573, 0.582, 0.837 |
| 2 (taken) | as 1, with MP1 3.5 | 51.97, 52.73, 51.80, 51.78 | 0.866, 0.892, 0.827, 0.857 | 91.0, 89.5, 85.4, 92.2 | 0.645, 0.575, 0.586, 0.841 |
| 3 (trial) | as 2, with MNX 6 or MP3 19.5 | 52.58 at ss_cold | 0.751 to 0.771 at ss_cold and -15 dBm | | |

The small latch with a strong NMOS (MPX 2, MNX 5) pulls hardest where the overlap is longest, which cut the spread over corners, and MP1 at 3.5 um sets an offset between the first stage's bias and the second stage's trip point that holds the crossing at a weak LO. Attempt 3 lowered the duty further but took the crossing at -15 dBm to the edge of 0.75 vdd, so attempt 2 was drawn.

## Outcome

The nominal duty now meets the aim. With the limiter drawn and extracted, `signoff sim signoff/doubal.toml lo_start --corner ss_cold` with its 30 fixed-seed mismatch samples (run once outside CI at commit b6dc89a) read a nominal 52.79 % for out_p and 52.77 % for out_n, and every sample settled within 0.903 us. But the spread grew with the smaller first stage and the latch: out_p read 51.16 to 54.30 % with a sigma of 0.71 % (out_n 51.21 to 54.19 %, sigma 0.66 %), which leaves the worst side 3.0 sigma from 55 %, less than the release's 3.5 sigma and short of the 4.5 sigma aimed for. The crossing over the samples read 0.797 to 0.898 vdd. Larger first and second stages would cut the spread, at the cost of input loading and power, and were not tried. The margin stays open in signoff/pending with these figures.
