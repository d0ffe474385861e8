# One power-down switch a chain moved the LO duty

**Seen.** With a PMOS header on the first stage of the chain that parks low and an NMOS footer on the one that parks high, the LO duty moved by more than the 0.2 % allowed. On lo_limiter_crossing, run on the drawn limiter's merged extraction with the switches added to its netlist (scratch runs outside CI), out_p and out_n moved apart (duty of out_p, out_n in %):

| Header, footer (um) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| none (drawn cell) | 52.15, 52.16 | 52.81, 52.81 | 52.19, 52.20 | 51.90, 51.90 |
| 7, 4 | 52.67, 51.82 | 53.02, 52.47 | 52.83, 51.75 | 52.71, 51.23 |
| 14, 8 | 52.41, 51.99 | 52.89, 52.66 | 52.51, 51.98 | 52.34, 51.53 |
| 28, 16 | 52.27, 52.07 | 52.83, 52.73 | 52.34, 52.10 | 52.12, 51.70 |

**Cause.** A switch in series with one device of the self-biased first stage moves that stage's trip point, and so the mean of its output against the trip point of stage 2. With the LO at about 0.25 V peak on the first gate, 1 mV of offset is near 0.13 % of duty. A header lowers the trip point of one chain and a footer raises that of the other, so the two outputs move apart, and the shift falls only as 1/W.

**Fix.** Each first stage has both a header (14 um, four fingers of MP1) and a footer (8 um, four fingers of MN1), both off while `pd` is high. The two chains are then alike, and the trip point barely moves because the two switches keep the ratio of MP1 to MN1. Only the pull device on the first output sets which way a chain parks. The same copies read 52.22, 52.25 at tt, 52.73, 52.78 at ss_cold, 52.28, 52.32 at ss_hot and 51.97, 51.98 at ff_hot with 14 and 8 um.
