# Two-tone intercept on transistors

The specification judges IIP3 on the real-number model. Beside it we keep a figure from the transistors: a two-tone transient of the whole mixer at tt, and once at ss_cold, with the drawn core (`gm_pair` and `quad`) simulated from its extracted layout and the other cells (`bias`, `rf_input`, `lo_limiter`, `if_buffer`) as schematic netlists. It is too long for CI, so it runs by hand and its result is kept here.

At tt the mixer's IIP3 is -1.3 dBm available from 200 ohm, 6.7 dB better than the specification's -8 dBm. Before the 1 pF across the load nodes (CF in `if_buffer`) it was -3.4 dBm. At ss_cold it is -3.4 dBm, 2.3 dB under the model there.

## Bench

`bench/two_tone.sp` uses the conv fixture: the LO at 423.22 MHz and -5 dBm from 100 ohm differential, 1 kohm in parallel with 2 pF at the IF, and 0.2 ohm in series with the supply. The RF source is two sine sources in series on each side of the 200 ohm differential source, at 433.82 and 434.02 MHz, each with the same EMF. The level of each tone is the parameter `tone_dbm`, the power that it makes available from 200 ohm, so its peak EMF is sqrt(8 x 200 ohm x P). For example, -30 dBm is 40 mV peak.

After the same 1.2 us of settling as conv, the deck takes direct Fourier sums of `v(if_p) - v(if_n)` over the next 5 us, on a 10 ps grid from `linearize`, with the closing point dropped. The bins are 200 kHz apart, and each one that we read holds a whole number of periods:

| Bin (MHz) | Periods in 5 us | Content | Printed as |
|---|---|---|---|
| 10.6, 10.8 | 53, 54 | the two IF tones | `fund_low_dbv`, `fund_high_dbv`, and their mean `fund_dbv` |
| 10.4, 11.0 | 52, 55 | third-order products (2 f1 - f2, 2 f2 - f1) | `im3_low_dbv`, `im3_high_dbv`, and the larger `im3_dbv` |
| 10.2, 11.2 | 51, 56 | fifth-order products | `im5_dbv`, the larger |
| 9.4, 12.0 | 47, 60 | thirteenth-order products only | `floor_dbv`, the larger |

Levels are peak amplitudes in dB re 1 V. The intercept is

IIP3 = P_tone + (L_fund - L_im3) / 2

with P_tone from the EMF that the source really carries. The deck also prints `gain_db` (mean IF tone against the EMF of one tone, as in conv) and `im3_above_floor_db`. It checks that every bin fits the window to within 1e-6 of a period (`window_cycle_error`) and prints none of the figures otherwise, because a broken window leaks the IF tones straight into the IM3 bins.

Note that 10.2 MHz is not an empty bin here. Every bin at 10.6 MHz plus a multiple of 200 kHz holds some odd-order product, and 10.2 MHz holds 3 f1 - 2 f2. The floor is therefore read at 9.4 and 12.0 MHz, where the first product is of order 13.

## Levels and tolerances

We run two levels 6 dB apart, -30 and -36 dBm per tone. Two equal tones at -30 dBm have the peak envelope of one tone at -24 dBm, which is 6 dB under the -18 dBm tone of the compression bench (0.29 dB of compression at tt). At -36 dBm the third-order products still stand 24 dB above the floor.

The deck sets `reltol=1e-4`, ten times tighter than ngspice's default, and a maximum step of 10 ps (`tran 10p 6.2u 1.2u 10p`), which is 236 points per LO period. Neither limits the result. We checked this once at -30 dBm, on the schematic netlists of every cell, with scratch copies of the deck:

| Schematic run at -30 dBm | IM3 (dBV) | Floor (dBV) | IIP3 (dBm) | Wall time |
|---|---|---|---|---|
| reltol 1e-4, step 10 ps (as committed) | -73.50 | -110.99 | -3.47 | 4 min 13 s |
| reltol 1e-3, step 10 ps | -73.45 | -110.93 | -3.49 | 3 min 25 s |
| reltol 1e-4, step 5 ps | -73.44 | -110.85 | -3.49 | 5 min 47 s |
| reltol 1e-4, step 10 ps, tones off (`tone_dbm=-200`) | -262.7 | -263.1 | | 4 min 3 s |

With the tones off, every bin of the differential output is below -260 dBV, because the nominal circuit is exactly balanced. The floor therefore comes with the tones and not from the solver. It does not move with reltol or the step, and it fell 5.2 dB when the tones fell 6 dB. We read it as leakage of the strong components near the RF and LO frequencies (the tones themselves, the sum products), which are not whole periods of the 5 us window.

## Running it

```
make two_tone
```

builds the leaf netlists and the core layout, then runs both levels side by side, one ngspice each, as

```
signoff sim bench/two_tone.toml two_tone --corner tt --at tone_dbm=-30 --out build/two_tone/tt/level-30
signoff sim bench/two_tone.toml two_tone --corner tt --at tone_dbm=-36 --out build/two_tone/tt/level-36
```

It prints the summary line of each run and the slope of `im3_dbv` against `tone_dbm`, and fails when a run fails or prints no intercept. `bench/two_tone.toml` holds two of the locked corners, tt (1.8 V, 27 C) and ss_cold (ss, 1.71 V, -40 C, resistors and caps high), and the same cells and layout keys as the sign-off configuration of the whole mixer. The corner is chosen with `TWO_TONE_CORNER`, which is tt by default, and the runs go to `build/two_tone/` under the corner's name.

## Results

The figures below come from one `make two_tone` at commit 65effc2 on a machine with 8 cores. The two runs took 15 min 28 s of wall time together (30 min 48 s of CPU time). A single level alone took 15 min 8 s, five times the 3 minutes of conv, because the transient is four times longer and reltol is tighter.

| Figure | -30 dBm per tone | -36 dBm per tone | Netlist |
|---|---|---|---|
| Gain of each tone, source EMF to IF (dB) | 7.46 | 7.50 | core extracted |
| IF tone at 10.6 / 10.8 MHz (dBV peak) | -20.50 / -20.50 | -26.46 / -26.46 | core extracted |
| IM3 at 10.4 / 11.0 MHz (dBV peak) | -73.83 / -73.68 | -92.47 / -91.80 | core extracted |
| IM5, the larger (dBV peak) | -109.66 | -115.49 | core extracted |
| Floor at 9.4 and 12.0 MHz, the larger (dBV peak) | -110.49 | -115.65 | core extracted |
| IM3 above the floor (dB) | 36.8 | 23.8 | core extracted |
| IIP3 (dBm, available from 200 ohm) | -3.41 | -3.33 | core extracted |

IM3 moves 3.02 dB for each dB of tone level between the two runs, so both levels are in the third-order region, and the two intercepts agree within 0.1 dB.

### With CF across the load nodes

The two levels were run again at commit ed8d268, one after the other, with the same commands as `make two_tone`:

| Figure | -30 dBm per tone | -36 dBm per tone | Netlist |
|---|---|---|---|
| Gain of each tone, source EMF to IF (dB) | 7.42 | 7.44 | core extracted |
| IF tone at 10.6 / 10.8 MHz (dBV peak) | -20.54 / -20.54 | -26.52 / -26.52 | core extracted |
| IM3 at 10.4 / 11.0 MHz (dBV peak) | -78.06 / -77.83 | -96.84 / -95.78 | core extracted |
| Floor at 9.4 and 12.0 MHz, the larger (dBV peak) | -111.42 | -116.54 | core extracted |
| IM3 above the floor (dB) | 33.6 | 20.8 | core extracted |
| IIP3 (dBm, available from 200 ohm) | -1.36 | -1.30 | core extracted |

IM3 moves 2.99 dB for each dB of tone level. doc/failures/model-iip3-gap.md says why CF helps and why the model still reads higher.

### At ss_cold

We ran the bench once at ss_cold (ss, 1.71 V, -40 C, resistors and caps high) with

```
make two_tone TWO_TONE_CORNER=ss_cold
```

at commit daa2d8a. The work tree held uncommitted changes to another bench and the changes for this corner to the Makefile and `bench/two_tone.toml`, none of them to `bench/two_tone.sp`. As at tt, the figures come from the whole mixer with the drawn core (`gm_pair` and `quad`) extracted by signoff and the other cells as schematic netlists. The two levels ran side by side in 13 min 42 s of wall time (27 min 24 s of CPU time), while other jobs shared the machine for the first few minutes.

| Figure | -30 dBm per tone | -36 dBm per tone | Netlist |
|---|---|---|---|
| Gain of each tone, source EMF to IF (dB) | 7.17 | 7.21 | core extracted |
| IF tone at 10.6 / 10.8 MHz (dBV peak) | -20.79 / -20.79 | -26.75 / -26.75 | core extracted |
| IM3 at 10.4 / 11.0 MHz (dBV peak) | -74.28 / -74.04 | -93.26 / -92.15 | core extracted |
| IM5, the larger (dBV peak) | -105.50 | -111.62 | core extracted |
| Floor at 9.4 and 12.0 MHz, the larger (dBV peak) | -106.45 | -112.00 | core extracted |
| IM3 above the floor (dB) | 32.4 | 19.9 | core extracted |
| IIP3 (dBm, available from 200 ohm) | -3.38 | -3.30 | core extracted |

IM3 moves 3.02 dB for each dB of tone level, and the two intercepts agree within 0.1 dB. The floor is about 5 dB higher than at tt with CF, and we have not looked into why. At -36 dBm it stands only 20 dB under IM3, which can move IM3 by up to 0.8 dB, and the two IM3 products there differ by 1.1 dB. We therefore quote the intercept at -30 dBm. It is -3.4 dBm, 2.0 dB below tt and 4.6 dB above the specification's -8 dBm. IM5 at -30 dBm is within 1 dB of the floor, so it is not resolved.

The model reads an IIP3 of -1.09 dBm at ss_cold in the sign-off run at commit ed8d268 that the datasheet quotes. It is 2.3 dB more optimistic than the transistors, about the same gap as at tt (0.99 against -1.36 dBm), and both fall by about 2 dB from tt to ss_cold. The compression bench agrees again: a pure third-order law with an intercept at -3.4 dBm compresses a single -18 dBm tone by 0.31 dB, and the compression bench reads 0.31 dB at ss_cold.

## What it means

The whole mixer on transistors, at tt with the core extracted, has an IIP3 of -1.3 dBm available from 200 ohm (-3.4 dBm before CF). This is a design figure and not a sign-off row: the specification's -8 dBm is judged on the model at every corner, and this bench has run at tt and ss_cold only. It is the figure that the model's IIP3 can be held against at those two corners. At ss_cold the intercept is -3.4 dBm, and the model is 2.3 dB optimistic there, as at tt.

It agrees with the compression bench. A pure third-order law with an intercept at -3.4 dBm compresses a single -18 dBm tone by 0.31 dB, against 0.29 dB measured there at tt before CF. With CF an intercept at -1.3 dBm gives 0.19 dB, and the compression bench reads 0.19 dB.

The fifth-order products reach the floor at both levels, so `im5_dbv` says only that IM5 is below about -110 dBV at -30 dBm. At -36 dBm the floor sits 24 dB under IM3, which can move IM3 by up to 0.6 dB in the worst phase. That is why IM3 at 10.4 and 11.0 MHz differ by 0.7 dB there against 0.15 dB at -30 dBm, and why we quote the intercept at -30 dBm.

Not run: ss_hot, ff_hot, the crossings and mismatch. The same bench with `--schematic` does not run on this configuration, because signoff then copies the follower's netlist without its include of the kit's RF pw2dn junction model, and ngspice stops on an unknown subcircuit. The schematic figures above come from a scratch configuration that lists no layout, so that signoff includes each netlist as it is.
