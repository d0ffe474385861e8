# Crossings of the operating range

The four locked corners leave out three crossings of the specification's ranges. We ran the shortest bench of each block once at each of them, outside CI, with

```
make crossings
```

which calls `signoff sim bench/crossings.toml BENCH --corner C` for bias_start, lo_start, lo_loop and conv (conv covers rf_input, gm_pair, quad and if_buffer together). The figures below come from that run on the circuits of commit f02f8d7, with the drawn core extracted (gm_pair and quad) and the other cells as schematics. Every bench ran to the end at every crossing. The 1 pF across the load nodes (CF in `if_buffer`) came later and lowers the gain by 0.02 to 0.12 dB at the locked corners, so the crossings were not run again for it. An earlier run at e0c9f73 took the core as schematics, because bench/crossings.toml lacked the layout keys (doc/failures/crossings-schematic-core.md), and read gain 0.05 to 0.11 dB higher.

| Crossing | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| ff_low_hot | ff | 1.71 V | 85 C | typical |
| ss_hot_high | ss | 1.71 V | 85 C | high, high |
| ss_cold_low | ss | 1.71 V | -40 C | low, low |

| Figure | Limit or target | ff_low_hot | ss_hot_high | ss_cold_low |
|---|---|---|---|---|
| Conversion gain (dB, conv) | at least 4 | 7.06 | 7.45 | 7.51 |
| Supply power (mW, conv) | at most 12 at tt only | 9.08 | 8.13 | 8.49 |
| Least Gm drain margin above Vdsat (V, conv) | at least 0.1 | 0.307 | 0.272 | 0.346 |
| Least quad current (mA, conv) | above the RF swing | 0.298 | 0.422 | 0.646 |
| Quad gate crossing (fraction of vdd, conv) | at least 0.75 (target) | **0.723** | 0.843 | 0.956 |
| Sink headroom (V, conv) | positive | 0.457 | 0.443 | 0.329 |
| Bias settling (us, bias_start) | at most 2 | 1.38 | 1.61 | 1.34 |
| Bias reference current (uA, bias_start) | at least 1 | 28.1 | 24.4 | 25.2 |
| LO settling (us, lo_start) | at most 2 | 0.90 | 0.90 | 0.90 |
| LO duty of out_p (%, lo_start) | 45 to 55 | 51.2 | 52.2 | 53.2 |
| Limiter phase margin (deg, lo_loop) | at least 60 | 92.7 | 86.2 | 89.5 |

Every row of the specification holds at the three crossings. The one miss is a design target, not a row: at ff_low_hot the quad gates cross at 0.723 vdd (0.740 in lo_start), under the 0.75 vdd that the plan asks of the limiter. Fast NMOS pull-downs against a low supply lower the crossing, and the skew of the last stage does not make up for it. The Gm drain keeps 0.31 V above Vdsat there, so the target's purpose still holds. It stood in signoff/pending as `lo_crossing_ff_low_hot` until the limiter's output stage was made stronger (MP4 96 um, MN4 12 um) with its power-down switches. On that limiter, with all six cells drawn and extracted, `signoff sim bench/crossings.toml lo_start --corner ff_low_hot` and `conv --corner ff_low_hot` (work tree of commit 8cb8156) read a crossing of 0.806 vdd in lo_start and 0.813 vdd in conv, with 6.94 dB of gain, 9.41 mW, a Gm drain margin of 0.31 V, the LO settled at 0.90 us and the quad gates peaking at 1.77 V, so the row left the list. The other benches and crossings were not run again.

The quad current at ff_low_hot is the least of the four corners and crossings, because the bleed takes most of the fast, hot Gm current while the quad current follows the bleeder diode's Vsg, which is lowest there.

## LO path of the I/Q variant

The LO path of `doubal_iq` (`lo_limiter_2x` and `lo_quadrature` into the gates of `quad_iq`, all schematics with estimated wire loads) was run at the same three crossings on the circuits of commit 7b5e7eb, with

```
make crossings CROSSING_BENCHES=iq_lo_start
make crossings CROSSING_BENCHES=iq_lo_settled
```

iq_lo_start starts from a 1 us supply ramp and iq_lo_settled from the operating point with the supply up. Both ran to the end at every crossing, and nothing failed.

| Figure | Limit or target | ff_low_hot | ss_hot_high | ss_cold_low |
|---|---|---|---|---|
| LO path at full swing with its pulses in order (us, iq_lo_start) | at most 2 | 0.90 | 0.90 | 0.94 |
| Pulses in the order p0, p90, p180, p270 at the end (iq_lo_start) | 1 | 1 | 1 | 1 |
| Clock duty of ck_p and ck_n at vdd/2 (%, iq_lo_settled) | 50 (servo) | 49.67 / 49.77 | 49.88 / 50.03 | 50.03 / 50.03 |
| Time both clocks are above vdd/2 (ps a clock period, iq_lo_settled) | small | 0 | 0 | 0.5 |
| Pulse widths at vdd/2 (ps, iq_lo_settled) | equal | 676 to 678 | 690 to 693 | 653 |
| Lowest crossing of adjacent pulses (fraction of vdd, iq_lo_settled) | at least 0.75 | 0.956 | 0.952 | 0.871 |
| Image rejection from the switch currents (dB, iq_lo_settled) | at least 30 | 65.4 | 62.6 | 101.9 |
| LO path supply current (mA, iq_lo_settled) | | 1.36 | 1.30 | 1.24 |

The image rejection of the nominal circuit is limited by the simulator's numerical noise (the I to Q gain reads 0.01 dB at most and the phase 0.002 degrees), so the differences between crossings mean nothing. The crossings of the whole variant (gain, noise, compression) were not run.
