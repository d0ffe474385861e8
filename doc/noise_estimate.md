# Noise figure estimate

ngspice has no periodic steady-state noise analysis, so we estimate the DSB noise figure of the mixer from frozen LO phases. The LO period is cut into K = 256 uniform phases. At each phase the quad gates are held at the voltages that the limiter gives them at that instant, and the rest of the circuit is then an ordinary linear network. Its ac transfer and its noise at 10.7 MHz, averaged over the phases, give the time-averaged noise of the cyclostationary output, as in "Noise in Current-Commutating CMOS Mixers" (Terrovitis and Meyer), section V-A, and the first Fourier coefficient of the transfer gives the conversion gain, as in section IV of the same paper and the "Periodically Time-Varying Systems" and "Mixer Conversion Gain" slides of the "RF Mixer Design" lecture notes (Niknejad and Shana'a).

The bench is `bench/nf.py`, a command bench that signoff runs once per corner. The math lives in `bench/nf_estimate.py`, which runs no simulator and is covered by `tests/test_nf_estimate.py`.

## What the bench runs

Three ngspice runs are made, each with the corner's header and the leaf netlists.

1. A transient of the whole mixer (`doubal`) with the conv fixture: a -40 dBm tone at 433.92 MHz from 200 ohm differential, the LO at 423.22 MHz and -5 dBm from 100 ohm differential, 1 kohm in parallel with 2 pF at the IF, and a 0.2 ohm supply resistance. After 0.3 us it takes the IF amplitude over four IF periods (the transient gain), the quad gate voltages `lo_gate_p` and `lo_gate_n` at the 256 phases of the last LO period, and the mean Gm drain voltage.
2. A noise run of `bias`, `rf_input` and `gm_pair` alone, with the Gm drains held at that mean voltage by 0 V sources. It gives the density of every generator in the differential Gm drain current at 10.7 MHz and at 433.92 MHz.
3. One ngspice session for all 256 phases. The top level is copied without the limiter, and two DC sources drive the quad gates. A `.control` loop alters the two sources and runs `op`, an ac analysis from the RF EMF to `if_p - if_n` and a noise analysis at 10.7 MHz with one point per summary, which keeps the contribution of each generator.

The models are loaded once per run. With every cell extracted, a corner takes about 80 s of CPU, of which the 256 phases take about 40 s and the transient most of the rest. The follower junctions of `spice/if_buffer_wells.spice` sit in every run and count with the `if_buffer` group. The LO level comes from `--at lo_emf` (signoff passes it as `SIGNOFF_LO_EMF`), and the phase count and a grid offset from `--at nf_phases` and `--at nf_shift`, which only the convergence runs below set.

## Gain and noise factor

With H_k the differential transfer at phase k (complex, with its sign) and N_gk the output density of generator g,

- c1 = (2/K) sum_k H_k exp(-j 2 pi k/K), and the conversion gain is Gc = |c1|/2,
- N = mean over k of sum over g of r_g N_gk, where r_g is the front-end ratio below,
- F = N / (2 Gc^2 4kT0 Rs), with T0 = 290 K and Rs = 200 ohm.

The factor 2 in the reference counts the source noise of both the signal and the image band, which makes this the DSB noise factor ("RF Mixer Design", slides "SSB vs. DSB NF definition" and "Double-Side band (DSB) NF"). Source noise from the higher LO harmonic bands stays in N as added noise, as if the mixer had no input filter (Terrovitis and Meyer, section V-D). For an ideal switch (H_k = +1 or -1) the estimator gives Gc = 2/pi, a first-harmonic share 2 Gc^2 / mean(|H_k|^2) of 8/pi^2 (81 %), and F = pi^2/8 (0.91 dB) when only the source makes noise.

The source resistors are held at 290 K at every corner, so F is the standard noise factor. Note that ngspice ignores a resistor's `temp` instance parameter in its noise analysis (a `temp=16.85` resistor makes noise as at 317 K), so the bench sets `dtemp` to 16.85 C less the corner temperature. The bench then checks that each source half gives |H_k|^2 4kT0 100 ohm within 2 % at every phase.

## Front-end correction

A frozen phase evaluates every generator at 10.7 MHz. In the real mixer the generators ahead of the quad reach the IF only from the bands around the odd LO harmonics, where their density can be very different (section V-E of Terrovitis and Meyer). Two cases matter here:

- The gate resistor Rg (20 kohm from `vcm`, behind Cin = 10 pF from a 100 ohm source half) makes noise at the gate like a resistance Rg |Zs|^2 / |Zs + Rg|^2 with Zs = 100 ohm + 1/(j w Cin). That is 109 ohm at 10.7 MHz but only 0.56 ohm at 433.92 MHz.
- Gm flicker at 10.7 MHz can exceed the thermal noise many times, while at 433.92 MHz it is small.

Every generator in `rf_input`, `gm_pair` and `bias` is therefore scaled by r_g, the ratio of its density at the Gm output at 433.92 MHz to that at 10.7 MHz, both from run 2. Generators in the quad and after it keep r_g = 1. A generator that reaches the Gm output at neither frequency (below 1e-9 of the total, as for the tail and bias devices, whose noise is common mode) also keeps r_g = 1. The bench prints both the corrected and the uncorrected estimate.

The source is not scaled, because the signal takes exactly its path, so a change of the input network between 10.7 MHz and 433.92 MHz moves signal and source noise alike. The bench log shows the source's own ratio as a check. It was 1.003 in that first run at tt on the schematic netlists.

## Phase grid

An LO edge at the quad gates lasts 45 to 75 ps, and the quad's noise peaks while the gates cross, so the grid must be fine enough that where it falls on the edges no longer matters. `make nf_grid` runs nf at tt and ff_hot with 64, 128, 256 and 512 phases, each on the grid as drawn and on the grid shifted by half a step. It was run once on the work tree of commit b6dc89a, with all six cells drawn and extracted.

| Phases | Step (ps) | tt, no shift | tt, half a step | Difference | ff_hot, no shift | ff_hot, half a step | Difference |
|---|---|---|---|---|---|---|---|
| 64 | 36.9 | 8.8850 | 8.8874 | 0.002 | 9.3072 | 9.3209 | 0.014 |
| 128 | 18.5 | 8.8862 | 8.8909 | 0.005 | 9.3140 | 9.3238 | 0.010 |
| 256 | 9.2 | 8.8885 | 8.9375 | 0.049 | 9.3189 | 9.3292 | 0.010 |
| 512 | 4.6 | 8.9131 | 8.9144 | 0.001 | 9.3240 | 9.3233 | 0.001 |

Figures are nf_dsb_db in dB. The row runs 256 phases, the count at which half a step of shift moves the figure by less than 0.05 dB at both corners, though only just at tt. At 512 phases the figure has settled to 0.001 dB, and the 256-phase row at tt reads 0.025 dB under it, which is the size of the grid's error that remains. We kept 256 because 512 phases add about 40 s of CPU a corner to the CI run. Note that the small differences at 64 phases are luck, not convergence: in an earlier run of the same target on a work tree with only the core drawn (the other cells as schematics, some of them already without their wire-load estimates), 64 phases read 8.968 and 8.863 dB at tt without and with the shift, and 256 read 8.887 and 8.890 dB.

## Check against the source's folding

The source term is the one part of the estimate that a transient can check end to end. `make noise_bands` runs conv at tt with the RF tone moved onto each odd LO harmonic band, f_rf = k f_LO +/- 10.7 MHz for k = 1 to 11, which gives the gain with which source noise from each band reaches the IF. It was run once on the tree of commit 16340b9.

| k | Upper band (dB) | Lower band (dB) | Under an ideal switch's 1/k (dB) |
|---|---|---|---|
| 1 | 7.446 | 7.455 | |
| 3 | -2.447 | -2.422 | 0.34 |
| 5 | -7.514 | -7.483 | 0.97 |
| 7 | -11.263 | -11.228 | 1.79 |
| 9 | -14.373 | -14.332 | 2.72 |
| 11 | -17.085 | -17.031 | 3.68 |

The even bands and the IF itself stay far below. The bands through k = 11 carry 1.158 times the power of the fundamental pair, a little more with the tail beyond. The estimator at 256 phases (run at tt on commit b6dc89a) gives a first-harmonic share of 0.8169, so its source term is 1/0.8169 = 1.224 referred to Gc, and 1.310 in the row's form, which refers the frozen noise to the transient gain (Gc 7.704 dB against 7.409 dB). The row's form therefore overstates the source term by about 0.15 of F = 7.23, or 0.09 dB of the figure. That is on the safe side, and it comes from the input network and the Gm gate capacitance, which roll the higher bands off where the estimate counts them at the ideal switch's weight.

## Figures

| Figure | Meaning |
|---|---|
| nf_dsb_db | DSB noise figure, front end corrected, the larger of nf_gc_db and nf_tran_db (the locked row) |
| nf_gc_db | the same with the output noise referred to the frozen-phase gain Gc |
| nf_tran_db | the same with the output noise referred to the transient gain |
| nf_dsb_uncorrected_db | the same with every generator at 10.7 MHz |
| gc_db | frozen-phase conversion gain Gc, source EMF to IF |
| gain_tran_db | conversion gain from the transient, for comparison with gc_db |
| share_GROUP_pct | share of the corrected output noise from each group: source, rf_input, gm_pair, bias, quad, if_buffer |

The bench log `nf.log` in the run folder lists the front-end ratios, the least Gm drain voltage over the phases, c1, the first-harmonic share and the fifteen largest generators.

## The I/Q variant

`bench/nf_iq.py` runs the same estimator on `doubal_iq`. It describes that top level to `bench/nf.py` (its LO path, its four pulse nets p0 to p270 and its two IF outputs), and nf.py then freezes the four pulses at each phase, runs one noise analysis for each channel in the same session and prints each figure with the channel before its unit (`nf_dsb_i_db`, `nf_dsb_q_db`). A channel's switching function is a 25 % pulse less the same pulse half a period later, so its fundamental is 0.90 against 1.27 for the 50 % quad and half the period carries no signal. The estimator needs no change for that: with a noiseless switch the first-harmonic share is still 8/pi^2 and F is pi^2/8, and a generator after the switches adds its full density. `tests/test_nf_estimate.py` holds both as known answers, and `tests/test_nf_iq.py` checks the variant's decks.

Two things differ from `doubal`.

- A static phase that holds one pulse high puts the whole current of a Gm side into one load, twice the load's running mean, because each load conducts for two quarters of the period and its cap to vdd holds the mean in between. The first run at tt left that alone: the load nodes sat 0.5 V low, the Gm drains lost their margin and Gc read 8.80 dB against a transient gain of 9.77 dB. The frozen runs now hold each load node at its mean from the transient through a noiseless 1 H choke, which fixes its DC and leaves it free at 10.7 MHz. Gc then reads 10.13 dB at tt, near the 10 dB that the plan expects of a channel.
- The LO path rests with all four pulses low at the operating point, so the transient starts with every pulse held high by `.ic` (doc/failures/iq-start-state.md). It settles for 0.2 us and takes the transient gain over two IF periods.

Where a channel's switches are all off its transfer is zero and the ratio in the check of the source noise against |H|^2 4kT0 Rs/2 is round-off over round-off. At those phases (expected density under a millionth of its largest) the check asks instead that the source noise be under that same floor.

The phase grid was checked at tt on commit 7b5e7eb's circuits with four IF periods in the transient:

| Phases | Grid offset 0 | Offset 1/2 step |
|---|---|---|
| 128 | 8.873 | 8.973 |
| 256 | 8.923 | 8.916 |

Figures are nf_dsb_i_db in dB (Q reads within 0.003 dB). At 128 phases half a step moves the figure by 0.10 dB, at 256 by 0.007 dB, so the variant also runs 256 phases. A corner takes about 180 s of CPU.

## Limits of the estimate

- The limiter is left out, because a balanced cell rejects its noise to first order.
- Quad flicker keeps its 10.7 MHz value at every phase, so it is overstated. A frozen phase weights it with the mean square of the switching pair's gain, where only the square of its mean belongs at the IF.
- At the few crossing phases a static operating point can collapse the Gm drain, which the node capacitance prevents in the real circuit. A gc_db well above gain_tran_db points to that. Where Gc exceeds the transient gain, the noise after the quad would be referred to a gain that the circuit does not have, so the row takes the larger of F referred to Gc and F referred to the transient gain, N / (2 G^2 4kT0 Rs) with G from the transient.
- The fixture's load and supply resistors are noiseless, so the IF load adds nothing.

## When the bench fails

The bench exits non-zero, with a message on stderr, when any ngspice run reports an error, when a raw file is missing, cut off or holds a value that is not finite, when the phases do not cover one LO period, when a front-end generator has no ratio, when a generator belongs to no block of the top level, when the generators do not add up to ngspice's total, or when the source noise is off its 290 K value.
