# LO level range

The LO reaches the quad through the inverter-chain limiter, whose self-biased first stage is AC-coupled to lo_p and lo_n. Once the LO swing at its input is large enough, the limiter drives the quad gates rail to rail, so the mixer depends little on the LO level. The datasheet gives the LO at -5 dBm available from 100 ohm differential. To find the range around it, we ran the LO limiter start-up, the whole mixer and the noise estimate at -15, -10, 0 and +5 dBm at each of the four locked corners, outside CI.

## What was run

```
make lo_range
```

The target runs each of the 48 combinations of bench, corner and level once, three at a time, as

```
signoff sim signoff/doubal.toml BENCH --corner CORNER --samples 0 -j 1 --at lo_emf=EMF --out build/lo_range/BENCH.CORNER.LEVEL
```

Every bench takes the LO as its peak differential EMF behind 50 ohm a side: lo_start and conv as `.param lo_emf`, and nf from the environment that signoff sets for `--at lo_emf`. The EMF of a power P available from 100 ohm differential is sqrt(8 x 100 ohm x P):

| Level (dBm) | lo_emf (V) |
|---|---|
| -15 | 0.1591 |
| -10 | 0.2828 |
| -5 (datasheet) | 0.503 |
| 0 | 0.8944 |
| +5 | 1.5905 |

`--samples 0` leaves out the mismatch row of lo_start, so each run is the nominal circuit. The run was made once on the work tree of commit b6dc89a, with all six cells drawn and simulated from their merged extraction. All 48 runs printed their figures. The offset, the real-number model, bias_start and lo_loop were not run at these levels, and -5 dBm is in the README's table of the CI run.

## Limits

| Figure | Limit | Kind |
|---|---|---|
| Conversion gain (conv) | at least 4 dB at every corner | row |
| Supply power (conv) | at most 12 mW at tt | row |
| DSB noise figure estimate (nf) | at most 14 dB at every corner | row |
| LO settling to full swing and 45 to 55 % duty (lo_start) | at most 2 us | row |
| Least Gm drain margin above Vdsat, -40 dBm tone (conv) | at least 0.1 V | row (own) |
| Compression at -18 dBm (conv) | at most 1 dB | row (own) |
| Quad gate crossing, fraction of vdd (conv and lo_start) | at least 0.75 | design target |

## Range

Every row that was run holds over the whole range, -15 to +5 dBm, at the four corners on the nominal circuit. In this run the quad gate crossing held its 0.75 vdd target from -10 dBm up: at -15 dBm it fell to 0.705 vdd in lo_start and 0.719 vdd in conv at ss_cold. Note that a schematic run of the limiter, before it was drawn, read 0.772 vdd at ss_cold and -15 dBm. The drawn limiter's wiring loads its first stages, and the crossing at -15 dBm was lost with it. The stronger output stage that the limiter got with its power-down switches brought it back (0.835 vdd in conv at ss_cold on the extracted cells, work tree of commit 8cb8156).

The datasheet gives the LO as -5 to +5 dBm, because under mismatch at ss_cold -15 dBm fails (doc/failures/lo-weak-input-duty.md).

The thinnest figure is the Gm drain margin under the -18 dBm tone at ss_hot, 0.035 V at -15 dBm and 0.041 V at -10 dBm, against 0.053 V at 0 dBm. It stays positive everywhere. At 0 dBm and ss_cold the nominal LO duty is 53.4 %, just over the 53 % that the limiter aims for at -5 dBm.

## conv

The small-signal figures are taken with a -40 dBm tone and the large-signal ones with a -18 dBm tone, both available from 200 ohm differential.

| Corner | LO (dBm) | Gain (dB) | Power (mW) | Gm drain margin (V) | Crossing (vdd) | Least quad current (mA) | Compression (dB) | Gm drain margin at -18 dBm (V) | Least quad current at -18 dBm (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -15 | 7.42 | 9.15 | 0.403 | 0.810 | 0.480 | 0.19 | 0.296 | 0.099 |
| tt | -10 | 7.41 | 9.14 | 0.408 | 0.852 | 0.480 | 0.19 | 0.304 | 0.100 |
| tt | 0 | 7.41 | 9.11 | 0.407 | 0.882 | 0.479 | 0.19 | 0.305 | 0.119 |
| tt | 5 | 7.41 | 9.10 | 0.409 | 0.878 | 0.480 | 0.19 | 0.306 | 0.107 |
| ss_cold | -15 | 7.20 | 6.15 | 0.357 | 0.719 | 0.396 | 0.31 | 0.240 | 0.098 |
| ss_cold | -10 | 7.20 | 6.22 | 0.401 | 0.837 | 0.441 | 0.31 | 0.303 | 0.063 |
| ss_cold | 0 | 7.20 | 6.34 | 0.382 | 0.914 | 0.437 | 0.32 | 0.290 | 0.126 |
| ss_cold | 5 | 7.21 | 6.32 | 0.393 | 0.903 | 0.439 | 0.31 | 0.300 | 0.127 |
| ss_hot | -15 | 7.55 | 12.14 | 0.140 | 0.797 | 0.635 | 0.17 | 0.035 | 0.233 |
| ss_hot | -10 | 7.55 | 12.13 | 0.146 | 0.808 | 0.635 | 0.17 | 0.041 | 0.234 |
| ss_hot | 0 | 7.54 | 12.14 | 0.155 | 0.861 | 0.634 | 0.18 | 0.053 | 0.233 |
| ss_hot | 5 | 7.54 | 12.14 | 0.155 | 0.855 | 0.634 | 0.18 | 0.053 | 0.233 |
| ff_hot | -15 | 7.39 | 13.93 | 0.380 | 0.891 | 0.552 | 0.13 | 0.271 | 0.150 |
| ff_hot | -10 | 7.38 | 13.70 | 0.385 | 0.857 | 0.555 | 0.13 | 0.273 | 0.152 |
| ff_hot | 0 | 7.38 | 13.42 | 0.388 | 0.842 | 0.555 | 0.13 | 0.275 | 0.153 |
| ff_hot | 5 | 7.38 | 13.31 | 0.388 | 0.818 | 0.556 | 0.13 | 0.273 | 0.153 |

Power is limited at tt only, so the ss_hot and ff_hot figures are no miss.

## lo_start

| Corner | LO (dBm) | Settling (us) | Duty out_p (%) | Duty out_n (%) | Crossing (vdd) | Rise / fall (ps) | Limiter current (mA) |
|---|---|---|---|---|---|---|---|
| tt | -15 | 0.90 | 51.6 | 51.5 | 0.804 | 64 / 48 | 0.79 |
| tt | -10 | 0.90 | 51.8 | 51.8 | 0.842 | 64 / 48 | 0.78 |
| tt | 0 | 0.90 | 52.2 | 52.2 | 0.872 | 64 / 49 | 0.76 |
| tt | 5 | 0.90 | 52.1 | 52.1 | 0.868 | 64 / 48 | 0.76 |
| ss_cold | -15 | 1.01 | 51.3 | 51.4 | 0.705 | 89 / 69 | 0.61 |
| ss_cold | -10 | 0.97 | 52.0 | 52.0 | 0.835 | 73 / 51 | 0.66 |
| ss_cold | 0 | 0.90 | 53.4 | 53.4 | 0.907 | 72 / 59 | 0.72 |
| ss_cold | 5 | 0.90 | 52.9 | 52.9 | 0.893 | 74 / 54 | 0.72 |
| ss_hot | -15 | 0.90 | 51.8 | 51.8 | 0.797 | 74 / 60 | 0.71 |
| ss_hot | -10 | 0.90 | 51.9 | 51.8 | 0.811 | 72 / 59 | 0.71 |
| ss_hot | 0 | 0.90 | 52.3 | 52.3 | 0.852 | 74 / 58 | 0.71 |
| ss_hot | 5 | 0.90 | 52.3 | 52.3 | 0.848 | 74 / 58 | 0.71 |
| ff_hot | -15 | 0.90 | 52.6 | 52.6 | 0.886 | 72 / 58 | 1.17 |
| ff_hot | -10 | 0.90 | 51.9 | 52.0 | 0.849 | 66 / 52 | 1.05 |
| ff_hot | 0 | 0.90 | 51.7 | 51.8 | 0.838 | 61 / 50 | 0.90 |
| ff_hot | 5 | 0.90 | 51.6 | 51.5 | 0.817 | 60 / 50 | 0.85 |

## nf

DSB noise figure estimate (dB), 256 phases.

| Corner | -15 dBm | -10 dBm | 0 dBm | +5 dBm |
|---|---|---|---|---|
| tt | 8.88 | 8.93 | 8.93 | 8.91 |
| ss_cold | 8.13 | 8.13 | 8.25 | 8.20 |
| ss_hot | 9.14 | 9.17 | 9.17 | 9.18 |
| ff_hot | 9.32 | 9.31 | 9.31 | 9.34 |
