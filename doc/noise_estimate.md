# Noise figure estimate

ngspice has no periodic steady-state noise analysis, so we estimate the DSB noise figure of the mixer from frozen LO phases. The LO period is cut into K = 64 uniform phases. At each phase the quad gates are held at the voltages that the limiter gives them at that instant, and the rest of the circuit is then an ordinary linear network. Its ac transfer and its noise at 10.7 MHz, averaged over the phases, give the time-averaged noise of the cyclostationary output, as in "Noise in Current-Commutating CMOS Mixers" (Terrovitis and Meyer), section V-A, and the first Fourier coefficient of the transfer gives the conversion gain, as in section IV of the same paper and the "Periodically Time-Varying Systems" and "Mixer Conversion Gain" slides of the "RF Mixer Design" lecture notes (Niknejad and Shana'a).

The bench is `bench/nf.py`, a command bench that signoff runs once per corner. The math lives in `bench/nf_estimate.py`, which runs no simulator and is covered by `tests/test_nf_estimate.py`.

## What the bench runs

Three ngspice runs are made, each with the corner's header and the leaf netlists.

1. A transient of the whole mixer (`doubal`) with the conv fixture: a -40 dBm tone at 433.92 MHz from 200 ohm differential, the LO at 423.22 MHz and -5 dBm from 100 ohm differential, 1 kohm in parallel with 2 pF at the IF, and a 0.2 ohm supply resistance. After 0.3 us it takes the IF amplitude over four IF periods (the transient gain), the quad gate voltages `lo_gate_p` and `lo_gate_n` at the 64 phases of the last LO period, and the mean Gm drain voltage.
2. A noise run of `bias`, `rf_input` and `gm_pair` alone, with the Gm drains held at that mean voltage by 0 V sources. It gives the density of every generator in the differential Gm drain current at 10.7 MHz and at 433.92 MHz.
3. One ngspice session for all 64 phases. The top level is copied without the limiter, and two DC sources drive the quad gates. A `.control` loop alters the two sources and runs `op`, an ac analysis from the RF EMF to `if_p - if_n` and a noise analysis at 10.7 MHz with one point per summary, which keeps the contribution of each generator.

The models are loaded once per run, so the 64 phases took about 4 s in the bench's first run at tt on the schematic netlists. The transient took most of the 70 s that the corner needed.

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

## Limits of the estimate

- The limiter is left out, because a balanced cell rejects its noise to first order.
- Quad flicker keeps its 10.7 MHz value at every phase, so it is overstated. A frozen phase weights it with the mean square of the switching pair's gain, where only the square of its mean belongs at the IF.
- At the few crossing phases a static operating point can collapse the Gm drain, which the node capacitance prevents in the real circuit. A gc_db well above gain_tran_db points to that. Where Gc exceeds the transient gain, the noise after the quad would be referred to a gain that the circuit does not have, so the row takes the larger of F referred to Gc and F referred to the transient gain, N / (2 G^2 4kT0 Rs) with G from the transient.
- The fixture's load and supply resistors are noiseless, so the IF load adds nothing.

## When the bench fails

The bench exits non-zero, with a message on stderr, when any ngspice run reports an error, when a raw file is missing, cut off or holds a value that is not finite, when the phases do not cover one LO period, when a front-end generator has no ratio, when a generator belongs to no block of the top level, when the generators do not add up to ngspice's total, or when the source noise is off its 290 K value.
