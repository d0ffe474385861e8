# LO level range

The LO reaches the quad through the inverter-chain limiter, whose self-biased first stage is AC-coupled to lo_p and lo_n. Once the LO swing at its input is large enough, the limiter drives the quad gates rail to rail, so the mixer should depend little on the LO level. The datasheet gives the LO at -5 dBm available from 100 ohm differential. To find a range, we ran the LO limiter start-up and the whole mixer at -10 dBm and at 0 dBm at each of the four locked corners, outside CI.

## What was run

```
make lo_range
```

The target runs each of the 16 combinations of bench, corner and level once, three at a time, as

```
signoff sim signoff/doubal.toml BENCH --corner CORNER --samples 0 -j 1 --at lo_emf=EMF --out build/lo_range/BENCH.CORNER.LEVEL
```

Both benches take the LO as its peak differential EMF behind 50 ohm a side. The EMF of a power P available from 100 ohm differential is sqrt(8 x 100 ohm x P):

| Level (dBm) | lo_emf (V) |
|---|---|
| -10 | 0.2828 |
| -5 (datasheet) | 0.503 |
| 0 | 0.8944 |

`--samples 0` leaves out the mismatch row of lo_start, so each run is the nominal circuit. The run started at commit daa2d8a with uncommitted changes in the work tree (the merged-finger extraction of the core, the compression tone folded into conv, the shorter lo_start and this target). Those changes were committed unchanged as b2cee83 while the run was going, so the figures belong to the circuits and benches of b2cee83. All 16 runs printed their figures. The run took 8 min 5 s of wall time and 21.8 CPU minutes on an 8-core machine that was running other simulations at the same time.

In conv the whole mixer is simulated with the drawn core (`gm_pair` and `quad`) from its extracted layout (flat Magic capacitance extraction with the fingers of each device merged) and the other cells as schematic netlists. lo_start runs the `lo_limiter` schematic into the extracted `quad`. Every figure below is from this run. The noise figure, the offset, the real-number model (and with it the IIP3), bias_start and lo_loop were not run at these levels, and neither was -5 dBm, so the tables give only the two new levels. The datasheet's -5 dBm figures come from an earlier run with the previous extraction.

## Limits

| Figure | Limit | Kind |
|---|---|---|
| Conversion gain (conv) | at least 4 dB at every corner | row |
| Supply power (conv) | at most 12 mW at tt | row |
| LO settling to full swing and 45 to 55 % duty (lo_start) | at most 2 us | row |
| Least Gm drain margin above Vdsat, -40 dBm tone (conv) | at least 0.1 V | row (own) |
| Compression at -18 dBm (conv) | at most 1 dB | row (own) |
| Quad gate crossing, fraction of vdd (conv and lo_start) | at least 0.75 | design target |

## conv

The small-signal figures are taken with a -40 dBm tone and the large-signal ones with a -18 dBm tone, both available from 200 ohm differential.

| Corner | LO (dBm) | Gain (dB) | Power (mW) | Gm drain margin (V) | Crossing (vdd) | Least quad current (mA) | Gain at -18 dBm (dB) | Compression (dB) | Gm drain margin at -18 dBm (V) | Least quad current at -18 dBm (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -10 | 7.45 | 8.96 | 0.418 | 0.886 | 0.481 | 7.26 | 0.19 | 0.319 | 0.115 |
| tt | 0 | 7.45 | 8.88 | 0.421 | 0.901 | 0.481 | 7.26 | 0.19 | 0.323 | 0.116 |
| ss_cold | -10 | 7.24 | 5.99 | 0.401 | 0.781 | 0.368 | 6.94 | 0.30 | 0.302 | 0.086 |
| ss_cold | 0 | 7.24 | 6.04 | 0.408 | 0.970 | 0.441 | 6.93 | 0.31 | 0.321 | 0.128 |
| ss_hot | -10 | 7.57 | 12.04 | 0.150 | 0.806 | 0.601 | 7.39 | 0.18 | 0.045 | 0.235 |
| ss_hot | 0 | 7.57 | 12.00 | 0.160 | 0.848 | 0.637 | 7.39 | 0.18 | 0.059 | 0.235 |
| ff_hot | -10 | 7.41 | 13.59 | 0.383 | 0.777 | 0.466 | 7.28 | 0.13 | 0.266 | 0.137 |
| ff_hot | 0 | 7.41 | 13.29 | 0.390 | 0.791 | 0.486 | 7.27 | 0.13 | 0.275 | 0.152 |

## lo_start

| Corner | LO (dBm) | Settling (us) | Duty out_p (%) | Duty out_n (%) | Crossing (vdd) | Rise (ps) | Fall (ps) | Limiter current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | -10 | 0.90 | 52.0 | 52.0 | 0.889 | 46.5 | 56.9 | 0.641 |
| tt | 0 | 0.90 | 52.2 | 52.2 | 0.908 | 44.5 | 57.5 | 0.598 |
| ss_cold | -10 | 0.94 | 51.4 | 51.4 | 0.775 | 48.7 | 62.9 | 0.504 |
| ss_cold | 0 | 0.90 | 53.7 | 53.7 | 0.964 | 44.7 | 63.0 | 0.529 |
| ss_hot | -10 | 0.90 | 51.8 | 51.8 | 0.815 | 54.1 | 73.0 | 0.584 |
| ss_hot | 0 | 0.90 | 52.2 | 52.1 | 0.856 | 53.6 | 70.8 | 0.566 |
| ff_hot | -10 | 0.90 | 51.3 | 51.3 | 0.777 | 49.1 | 61.8 | 0.929 |
| ff_hot | 0 | 0.90 | 51.4 | 51.4 | 0.793 | 47.0 | 60.2 | 0.769 |

## Results

Every row holds at both levels and at every corner, and so does the crossing target. The LO range that holds every row that was run is therefore -10 to 0 dBm available from 100 ohm differential.

| Row | -10 dBm | 0 dBm |
|---|---|---|
| Gain, at least 4 dB | holds (7.24 dB least, ss_cold) | holds (7.24 dB least, ss_cold) |
| Power at tt, at most 12 mW | holds (8.96 mW) | holds (8.88 mW) |
| LO settling, at most 2 us | holds (0.94 us, ss_cold) | holds (0.90 us) |
| Gm drain margin, at least 0.1 V | holds (0.150 V, ss_hot) | holds (0.160 V, ss_hot) |
| Compression, at most 1 dB | holds (0.30 dB, ss_cold) | holds (0.31 dB, ss_cold) |
| Quad gate crossing, at least 0.75 vdd (target) | holds (0.775, ss_cold in lo_start) | holds (0.791, ff_hot in conv) |

The gain moves by less than 0.01 dB between the two levels, because the quad is switched hard at both. The LO level shows mainly in the crossing of the quad gates. A weaker LO reaches the last stage with slower edges, and the crossing drops to 0.775 vdd at ss_cold and 0.777 vdd at ff_hot, about 0.03 above the target. At ss_cold the limiter also needs 15 more LO periods to settle at -10 dBm (0.94 us against 0.90 us), well inside the 2 us limit. At ff_hot the limiter draws 0.93 mA at -10 dBm against 0.77 mA at 0 dBm, which we put down to its first inverters conducting through longer on the smaller input.

Power at ss_hot (12.0 mW) and ff_hot (13.3 to 13.6 mW) is above 12 mW at both levels, but that limit applies at tt only. `signoff sim` judges every row at each corner given by `--corner`, so it reports these as misses and exits non-zero for those four conv runs. `make lo_range` takes a run as failed only when it prints no figures.

Two figures without a row are worth watching at the low end. The Gm drain margin under the -18 dBm tone falls to 0.045 V at ss_hot at -10 dBm (0.059 V at 0 dBm), and the least quad current under that tone falls to 0.086 mA at ss_cold at -10 dBm. Both stay positive, and the compression is at most 0.31 dB at either level.
