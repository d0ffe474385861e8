# Doubal

Doubal is a double-balanced CMOS Gilbert-cell downconversion mixer IP for a 433.92 MHz ISM receiver in SKY130. It comes as two products that share their front end:

| Product | What it is | Top level | Configuration |
|---|---|---|---|
| `doubal` | the mixer, with a 423.22 MHz LO, one 10.7 MHz IF pair and a power-down input, drawn as one macro | spice/doubal.spice, layout/doubal.tcl | signoff/doubal.toml, signoff/doubal_top.toml |
| `doubal_iq` | the I/Q pair, with a 25 % LO divided from a 846.44 MHz input and two IF pairs 90 degrees apart | spice/doubal_iq.spice | signoff/doubal_iq.toml |

## doubal

Doubal is a double-balanced CMOS Gilbert-cell downconversion mixer for a 433.92 MHz ISM receiver in SKY130. A 423.22 MHz low-side LO brings the RF to a 10.7 MHz IF. The RF comes from a 200 ohm differential source, the LO arrives as a -5 dBm sine from 100 ohm differential, and the IF drives 1 kohm in parallel with 2 pF, differential. It runs from 1.71 to 1.89 V over -40 to 85 C and uses nfet_01v8 in the signal path.

The RF is AC-coupled onto a resistively degenerated NMOS pair. A quad of NMOS switches commutates the pair's current into two res_high_po loads at the LO rate, and AC-coupled source followers in deep n-well buffer the load nodes. PMOS bleeders feed part of the pair's current into its drains, so that the quad and the loads carry only a designed current, set as the Vsg of a bleeder replica over a res_high_po, and the load drop stays near 0.5 V at every corner. An inverter-chain limiter squares the LO and drives the quad rail to rail with the crossing of its two outputs held high, near 0.9 vdd at tt, so that the quad switches hard and its source never starves the Gm drain. A constant-gm bias built on the same res_high_po as the loads sets every current.

A power-down input `pd` (active high) turns every DC path off: the bias pulls its mirror gates to the rails and disarms its start-up, the limiter parks its two chains in opposite states, and the IF outputs float. When `pd` falls, the start-up kicks the bias from a supply that is already up, and a wake hold in `if_buffer` ties the follower gates to `vbuf` until a small timer has run down, so that the IF common mode does not wait for the 0.5 us coupling time constant. The six drawn cells are placed and wired as one macro by `layout/doubal.tcl`, which also writes its LEF abstract.

```
                      vdd
                  RL   |   RL
  lo_p --+------------+--------+        mix_p   +-----------+  if_p
  lo_n --| lo_limiter | lo_gate| quad   ------->| if_buffer |--------+
         +------------+ ------>| 4 nfet mix_n   | AC in,    |  if_n  | 1 kohm || 2 pF
                               +--+---+ ------->| DNW SF    |--------+
                           gm_p   ^   ^ gm_n    +-----------+
                                  |   |               ^ vbn, vbuf
  rf_p --+----------+   gate_p  +-+---+--------+      |
  rf_n --| rf_input |---------->| gm_pair      |      |
         | Cin, Rg  |   gate_n  | M1 M2 RE tail|      |
         +----------+           | bleeders MB  |      |
                                +--------------+      |
              ^ vcm                   ^ vbn, vbp      |
         +----+-----------------------+---------------+--+
         | bias (beta multiplier, start-up, replicas)    |
         +-----------------------------------------------+
  pd --> bias, lo_limiter, if_buffer (power-down, active high)
```

The datasheet for an integrator, with pins, electrical characteristics over the corners and the main curves of both products, is doc/datasheet.md.

## doubal_iq

The I/Q pair reuses `bias` (with its `pd` tied low), `rf_input` and `gm_pair` unchanged and steers the one Gm pair through eight switches, one for each quarter of the LO period, so that each Gm drain always sees exactly one conducting switch. An unskewed limiter with a duty servo on each output squares the 846.44 MHz input, two latches divide it by two, and four skewed drivers make the 25 % pulses p0, p90, p180 and p270, which cross at 0.88 vdd or above. Each switch pair feeds 1.8 kohm loads with caps to vdd, and a buffer with its own resistor-set sinks drives each IF pair. The four new cells are schematics for now, and the plan draws them after the macro.

```
                            4 x RL_iq, C to vdd
  lo2_p --+---------------+  ck  +----------------+ p0 p90 p180 p270 +---------+ ip in qp qn +---------------+ ifi_p/n
  lo2_n --| lo_limiter_2x |----->| lo_quadrature  |----------------->| quad_iq |------------>| if_buffer_iq  |-------->
          | unskewed, with|      | /2, 25 % AND,  |                  | 8 nfet  |             | x2            | ifq_p/n
          | duty servo    |      | skewed drivers |                  +----+----+             +---------------+
          +---------------+      +----------------+                  gm_p ^ ^ gm_n
  rf_p/n --> rf_input --> gm_pair (bias, bleeders as in doubal) ---------+ +
```

## Results

### doubal

Every figure below comes from one `.ci/run` on a clean clone of commit 8cb8156 with an empty HOME, whose `signoff run signoff/doubal.toml` ended SIGNOFF PASS. That run was pinned to cores 2 to 7, and the two runs of commit 790ec06 in section Running it printed the same figures. All six cells are drawn, and every bench of the whole mixer simulates each of them from its extracted layout, with Magic's wiring capacitance. That netlist is the project's own extraction, in which the fingers of each device are merged back into one device of the schematic's W and nf (doc/extraction.md). The p-well junctions of the followers, which Magic does not extract, are added from `spice/if_buffer_wells.spice` at the drawn wells' area and perimeter. The model rows come from the real-number SystemVerilog model, whose parameters the model bench fits at each corner from block runs on the same netlists. The noise figure is a frozen-phase estimate over 256 phases, because ngspice has no periodic noise analysis. A row that is missed at any corner stands in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, source EMF to IF load (dB) | at least 4 | 7.39 | 7.18 | 7.52 | 7.35 | conv |
| Supply power with the LO running (mW) | at most 12, tt | 9.37 | 6.45 | 12.42 | 13.89 | conv |
| DSB noise figure estimate (dB) | at most 14 (11 at tt, stretch) | 8.91 | 8.22 | 9.17 | 9.32 | nf |
| IF output offset sigma 0.2 to 0.29 us after the LO starts, 30 mismatch samples (mV) | at most 10 | 4.19 |  |  |  | offset |
| Bias settling after a 1 us supply ramp (us) | at most 2 | 1.52 | 1.88 | 1.51 | 1.25 | bias_start |
| Bias reference current, least of three starts (uA) | at least 1 | 25.3 | 16.9 | 37.1 | 37.3 | bias_start |
| LO limiter settling to full swing and 45 to 55 % duty (us) | at most 2 | 0.90 | 0.90 | 0.90 | 0.90 | lo_start |
| Phase margin of the self-biased limiter stage (deg) | at least 60 | 86.8 | 83.0 | 81.9 | 91.7 | lo_loop |
| IIP3 on the model, two tones 200 kHz apart (dBm) | at least -8 | 0.91 | -1.09 | 0.58 | 2.27 | model |
| Model gain against the transistors (dB) | at most 0.5 | 0.25 | 0.24 | 0.17 | 0.28 | model |
| Compression, gain at -40 dBm less gain at -18 dBm (dB) | at most 1 (own) | 0.19 | 0.31 | 0.17 | 0.13 | conv |
| Least Gm drain margin above Vdsat, -40 dBm (V) | at least 0.1 (own) | 0.407 | 0.399 | 0.154 | 0.386 | conv |
| LO settling in each of 30 mismatch samples (us) | at most 2 (own) | 0.90 |  |  |  | lo_start |
| Highest voltage of either quad gate over both RF levels (V) | at most 1.95 (own) | 1.879 | 1.830 | 1.794 | 1.947 | conv |
| IIP3 on the model from the block fits alone (dBm) | at least -8 (own) | 0.90 | -1.09 | 0.58 | 2.27 | model_iip3 |
| Bias currents within 5 % after `pd` falls from a long power-down (us) | at most 1.5 (own) | 0.76 | 1.00 | 0.77 | 0.57 | pd_bias |
| The same after a 20 ns `pd` pulse (us) | at most 1.5 (own) | 0.16 | 0.24 | 0.16 | 0.12 | pd_bias |
| The same after a 200 ns `pd` pulse (us) | at most 1.5 (own) | 0.32 | 0.35 | 0.39 | 0.27 | pd_bias |
| The same after a 2 us `pd` pulse (us) | at most 1.5 (own) | 0.59 | 0.75 | 0.62 | 0.46 | pd_bias |
| Supply current with `pd` high and the LO running (uA) | at most 1 at tt, 10 at ff_hot (own) | 0.014 |  |  | 4.28 | pd_lo |
| LO at full swing and 45 to 55 % duty after `pd` falls (us) | at most 2 (own) | 0.033 | 0.043 | 0.033 | 0.026 | pd_lo |
| IF common mode within 20 mV of final after `pd` falls (us) | at most 2 (own) | 0.82 | 1.05 | 0.83 | 0.65 | pd_lo |

Power is limited at tt only, so the ss_hot and ff_hot figures are no miss. The rows marked own are the project's. The 30 LO mismatch samples all settle at 0.90 us, which is set by the supply ramp. Bias settling meets its 2 us row, but misses the 1.5 us that the drawn bias aimed for at ss_cold (doc/failures/bias-settling-drawn.md). The quad gate peak at ff_hot is 3 mV inside its bound (doc/failures/lo-gate-overshoot-ff-hot.md). The planted faults were caught in the same run: `no_startup` (start-up gate tied to vss in the schematic and the layout of bias alike) fails bias_no_zero_state at tt, ss_cold and ss_hot (at ff_hot it reads 37.3 uA, since the ramp's displacement current starts the core there, and fails bias_settle instead), `re_short` (RE shorted in gm_pair) pulls model_iip3 to -14.0 to -11.3 dBm at every corner, and `startup_disarmed` (the kick switch's gate on `pd` in place of `pd_b`, in the schematic and the layout of bias) leaves pd_wake at 2.5 us, its whole window, at every corner.

Design figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Quad gate crossing, fraction of vdd (conv) | 0.885 | 0.898 | 0.858 | 0.863 |
| Least voltage of the quad gates (V, conv) | -0.024 | -0.033 | -0.025 | -0.016 |
| Least quad current between LO edges, -40 dBm (mA, conv) | 0.479 | 0.439 | 0.634 | 0.555 |
| Least quad current between LO edges, -18 dBm (mA, conv) | 0.119 | 0.095 | 0.233 | 0.152 |
| Least Gm drain margin above Vdsat, -18 dBm (V, conv) | 0.306 | 0.306 | 0.052 | 0.276 |
| Sink headroom above Vdsat (V, conv) | 0.410 | 0.311 | 0.494 | 0.517 |
| Gm device gm/I (1/V, conv) | 16.6 | 20.6 | 12.8 | 13.7 |
| Bleeder current, each side (mA, bias_start) | 0.44 | 0.19 | 0.74 | 0.78 |
| Gm tail current (mA, bias_start) | 1.93 | 1.33 | 2.87 | 2.78 |
| IF common mode within 20 mV of its final value after the supply ramp (us, bias_start) | 1.58 | 1.92 | 1.58 | 1.32 |
| Noise estimate without the front-end correction (dB, nf) | 10.75 | 10.09 | 10.95 | 11.28 |
| Noise estimate referred to Gc and to the transient gain (dB, nf) | 8.61 / 8.91 | 7.98 / 8.22 | 8.95 / 9.17 | 8.90 / 9.32 |
| Frozen-phase gain Gc beside the transient gain (dB, nf) | 7.68 / 7.39 | 7.43 / 7.19 | 7.75 / 7.52 | 7.77 / 7.35 |
| LO duty of out_p and out_n (%, lo_start) | 52.24 / 52.22 | 52.64 / 52.69 | 52.26 / 52.26 | 52.01 / 51.97 |
| LO rise and fall, 10 to 90 % (ps, lo_start) | 62 / 49 | 70 / 52 | 73 / 57 | 63 / 50 |
| Limiter supply current (mA, lo_start) | 0.82 | 0.73 | 0.76 | 1.03 |
| Supply current of the bias bench with `pd` high (nA, pd_bias) | 0.4 | 0.05 | 2.2 | 46 |

The Gm drain margin under the -18 dBm tone at ss_hot (0.052 V) is still the thinnest figure of the mixer, and it stays positive. At tt the Gm pair (with its bleeders) makes 68 % of the output noise, the source 17 %, the quad and its loads 9 % and the followers 7 % (nf). The IF common mode after a supply ramp at ss_cold settled within 10 mV only at 5.7 us before the wake hold, whose timer cap to vdd now also holds the follower gates through the ramp.

With the LO absent and `pd` low, the supply reads 16.75 mW at tt and 23.46 mW at ff_hot (conv with `--at lo_emf=0` on the work tree of commit 8cb8156, and at ff_hot a copy of conv without its crossing measures), because the limiter rests at its trip points. The datasheet gives the power-down behaviour in full.

The change against the run before it, the clean-clone CI run at a363c9e (whose figures equal those of 7b5e7eb and 7336ed2), at every corner:

| Figure | tt | ss_cold | ss_hot | ff_hot | Aim |
|---|---|---|---|---|---|
| Conversion gain, a363c9e to 8cb8156 (dB) | 7.41 to 7.39 | 7.20 to 7.18 | 7.54 to 7.52 | 7.38 to 7.35 | move under 0.05 |
| DSB noise figure estimate (dB) | 8.89 to 8.91 | 8.18 to 8.22 | 9.18 to 9.17 | 9.32 to 9.32 | move under 0.1 |
| LO duty of out_p (%) | 52.14 to 52.24 | 52.79 to 52.64 | 52.18 to 52.26 | 51.88 to 52.01 | move under 0.2 |
| Bias settling (us) | 1.4925 to 1.5175 | 1.8525 to 1.8775 | 1.4725 to 1.5075 | 1.2275 to 1.2475 | move under 0.05 |

The older figures of duty and settling are given to the digit that the run printed, from its logs as recorded when the limiter and the bias were changed. About 0.006 dB of each gain change comes from the settled start of conv's transients (section Running it), the rest from the stronger limiter output stage and the wake hold. The supply power at tt rose by 0.24 mW, 0.08 mW from the limiter and 0.15 mW from the stiff `vbuf`.

Each drawn cell has its own configuration of kind analog, run in CI beside the whole mixer, on signoff's own extraction. All six pass DRC (the kit's KLayout deck and Magic's full rules) and LVS, and the planted layout fault `quad_gate_lo_phase` (one quad gate on the wrong LO phase) fails LVS. All six ended SIGNOFF PASS in the same `.ci/run`, which printed the figures below. doc/layout.md describes each layout.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Area (um2) | Configuration |
|---|---|---|---|---|---|---|---|
| Quad transimpedance with lo_p high (ohm) | 1400 to 2200 (own row) | 1800 | 1991 | 1581 | 1587 | 1352 | signoff/quad.toml |
| Gm pair Geff at 433.92 MHz (mS) | 4 to 8 (own row) | 5.48 | 5.39 | 5.62 | 5.63 | 1955 | signoff/gm_pair.toml |
| Quad current that bias sets, one side (mA) | 0.4 to 0.9 (own row) | 0.573 | 0.530 | 0.740 | 0.644 | 5754 | signoff/bias.toml |
| rf_input gain, source EMF to the Gm gates at 433.92 MHz (dB) | -1 to 0 (own row) | -0.26 | -0.23 | -0.25 | -0.29 | 13995 | signoff/rf_input.toml |
| Quad gate crossing that lo_limiter gives, fraction of vdd | 0.75 to 1 (own row) | 0.889 | 0.895 | 0.857 | 0.867 | 2508 | signoff/lo_limiter.toml |
| if_buffer gain into its load at 10.7 MHz (dB) | -2.5 to -0.8 (own row) | -1.56 | -1.33 | -1.68 | -1.79 | 16032 | signoff/if_buffer.toml |

Outside CI we ran, on the work tree of commit 8cb8156 with all six cells drawn:
- `signoff sim signoff/doubal.toml lo_start --corner ss_cold --samples 30`: every sample settles by 0.92 us, and the duty of out_n (52.69 % nominal, sigma 0.74 %) is 3.1 sigma from the 55 % bound, which stays open in signoff/pending.
- lo_start at -15 dBm (`--at lo_emf=0.1591`) at the four corners and conv at -15 dBm at ss_cold: the quad gates cross at 0.81 to 0.90 vdd in lo_start and 0.835 vdd in conv at ss_cold, so on the nominal circuit the crossing now holds its 0.75 vdd target from -15 to +5 dBm (it read 0.705 vdd at ss_cold before the limiter's output stage was made stronger).
- lo_start and conv at ff, 1.71 V, 85 C (`bench/crossings.toml`): the crossing reads 0.806 and 0.813 vdd, where it read 0.723 vdd with only the core drawn (doc/crossings.md). The other crossings were not run again.
- conv with the LO absent at tt and ff_hot (datasheet, section Power-down).
- conv and the model bench's transient at the four corners with their old start (1.2 us of settling from the operating point) and the new one (both quad gates held high at the operating point, then 0.2 us): the gain moved by -0.0068, -0.0057, -0.0074 and -0.0060 dB in conv and by -0.0074, -0.0027, -0.0067 and -0.0076 dB in the model's transient at tt, ss_cold, ss_hot and ff_hot, and the model's IIP3 by under 0.001 dB. conv's comparison ran with bias, if_buffer and lo_limiter as schematics and the other three cells extracted.

The LO range (`make lo_range`, doc/lo_range.md) was last run in full on the limiter before its power-down switches, where every row held from -15 to +5 dBm on the nominal circuit. `make extraction_check` and `make nf_grid` (doc/extraction.md and doc/noise_estimate.md) were not run again. A two-tone transient of the whole mixer (`make two_tone`, doc/two_tone.md), run with only the core drawn, read IIP3 -1.3 dBm at tt and -3.4 dBm at ss_cold on transistors, 2.3 dB under the model's figure at both corners.

### The doubal macro

The macro, `layout/doubal.tcl`, places the six drawn cells as the plan's floorplan asks (RF at the bottom, IF at the top, the limiter on the left, supplies and `pd` on the right) and writes its GDS and LEF. signoff/doubal_top.toml ended SIGNOFF PASS in the same run: DRC (the kit's KLayout deck and Magic's full rules), LVS of the whole macro against spice/doubal.spice over the six leaf netlists (140 devices and 9 ports), the LEF check, and the rows below, at tt only, since the corners do not change the wiring and conv holds the gain at every corner. The planted fault `macro_lo_swap` (the LO pins swapped at the macro's edge) failed LVS as it must. doc/layout.md gives the floorplan and the pin map.

| Row | Limit | tt | Bench |
|---|---|---|---|
| Conversion gain of the macro's merged extraction, -40 dBm (dB) | at least 4 (own) | 7.38 | macro_gain |
| The same less the gain of spice/doubal.spice over the cells' own extractions (dB) | -0.3 to 0.3 (own) | -0.013 | macro_gain |
| Macro size (um) and area (um2) | | 184.6 x 316.6, 58458 | layout/doubal.tcl |

![The macro](doc/macro_layout.png)

### doubal_iq

Every figure below comes from the same `.ci/run` at 8cb8156, whose `signoff run signoff/doubal_iq.toml` ended SIGNOFF PASS. `bias`, `rf_input` and `gm_pair` are simulated from their merged extractions, and the four new cells from their schematics with estimated wire loads. The variant has no power-down of its own yet, so spice/doubal_iq.spice ties the `pd` of `bias` to vss. Every row is our own, since the specification names the variant as later work and locks none of its figures. Against the run at 7b5e7eb, the stiff `vbuf` of the bias raised the power at tt by 0.15 mW, and the other figures moved by at most 0.02 dB and 0.02 degrees, except the nominal image rejection, which is numerical noise.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Conversion gain of the I channel, source EMF to its load, -40 dBm (dB) | at least 7 | 9.78 | 9.63 | 9.69 | 9.64 | iq_conv |
| Conversion gain of the Q channel (dB) | at least 7 | 9.78 | 9.63 | 9.70 | 9.64 | iq_conv |
| Gain mismatch between I and Q (dB) | at most 0.3 | 0.003 | 0.0004 | 0.002 | 0.002 | iq_conv |
| Quadrature phase error (deg) | at most 2 | 0.012 | 0.013 | 0.021 | 0.002 | iq_conv |
| Image rejection from the I and Q phasors (dB) | at least 30 | 73.7 | 78.6 | 73.0 | 80.4 | iq_conv |
| Image rejection left by the LO path and switches, least of 30 mismatch samples (dB) | at least 25 | 33.3 |  |  |  | iq_lo_settled |
| Compression at -18 dBm against -40 dBm (dB) | at most 1 | 0.33 | 0.44 | 0.42 | 0.27 | iq_conv |
| DSB noise figure estimate, I / Q (dB) | at most 11 | 8.93 / 8.92 | 8.23 / 8.21 | 9.23 / 9.20 | 9.30 / 9.31 | nf_iq |
| LO path at full swing with its pulses in order, from a 1 us ramp (us) | at most 2 | 0.90 | 0.96 | 0.90 | 0.90 | iq_lo_start |
| Duty servo overshoot after a kick, and the number of overshoots (%) | at most 10, one | 3.27, 1 | 2.29, 1 | 0.56, 0 | 1.97, 1 | iq_servo_step |
| Lowest crossing of adjacent pulses (fraction of vdd) | at least 0.75 | 0.926 | 0.886 | 0.951 | 0.948 | iq_lo_settled |
| Supply power with the LO running (mW) | at most 15, tt | 13.10 | 9.79 | 14.86 | 17.67 | iq_conv |

Power is limited at tt only. The nominal image rejection is set by the simulator's numerical noise. The planted fault `iq_p90_p270_swap`, which swaps the p90 and p270 gates on the gm_p side of `quad_iq`, dropped the Q gain to -26 to -33 dB and the image rejection to -0.17 to -0.07 dB at every corner in the same run, so image_rejection failed as it must. doc/datasheet.md gives the design figures of the run (clock duty, pulse widths, margins, buffer currents, noise shares). Outside CI, the LO path was run at the three crossings of the ranges (doc/crossings.md), and the noise estimate's phase grid was checked at tt (doc/noise_estimate.md).

## Tools

The project needs ngspice, xschem, Magic, Netgen and KLayout, Icarus Verilog (`iverilog` and `vvp`), the SKY130 PDK under `PDK_ROOT`, python3 with numpy, pytest and matplotlib, GNU make, and the sign-off command `signoff`. `signoff run` judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Running it

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt && make model && make bench BENCH=model CORNER=tt
make check
```

The first line runs the model's self-checking testbench at its default parameters, then netlists every leaf cell from its schematic, draws and extracts the six cells with Magic, fits the model at tt from block runs on the extracted cells, runs it in Icarus and compares it with a transistor transient of the whole mixer (about 4 minutes). The model bench writes a line with its elapsed time to its stderr as each of its runs starts (the block runs, the whole-mixer transient, the model in Icarus). signoff keeps it in `command.log` in the bench's run folder, beside `model_bench.log`, which holds the same lines with every fitted parameter. `make bench BENCH=conv CORNER=tt` runs the gain bench alone, `make bench BENCH=pd_lo CORNER=ss_cold` the wake of the whole mixer, `make macro` draws, extracts and writes the LEF of the macro, and `make bench CONFIG=signoff/doubal_iq.toml BENCH=iq_conv CORNER=tt` the I/Q pair's. `make iq_cells` runs the cell benches of the I/Q variant at the four corners, outside CI. The second is the test command that CI runs through `.ci/run`: it builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/, prints the CPU minutes of each and prints signoff/pending. `.ci/run` then prints its own wall time and the CPU minutes of everything that it ran.

On a clean clone of commit 790ec06 with an empty HOME, pinned to cores 2 to 7 while the 2-core run below took cores 0 and 1, `.ci/run` printed:

| Part | CPU minutes | Wall minutes | Line of the plan's CPU budget |
|---|---|---|---|
| signoff/doubal.toml with its three faults | 68.7 | 13.4 | 80 |
| signoff/doubal_iq.toml with its fault | 31.4 | 5.7 | 45 |
| signoff/doubal_top.toml, the macro, with its fault | 4.2 | 3.8 | 10 |
| the six cells' configurations | 1.7 (bias 0.2, gm_pair 0.2, if_buffer 0.3, lo_limiter 0.5, quad 0.2, rf_input 0.3) | | 10 |
| the whole of `.ci/run` (build, unit tests, model testbench included) | 108.8 | 26.4 | 150 |

The same commit pinned to two cores (`taskset -c 0,1`, clean clone, empty HOME) printed 65.7 CPU minutes for doubal (34.0 minutes wall), 27.4 for doubal_iq (13.9), 3.7 for the macro (3.5), 1.2 for the six cells and 100.6 in all, 54.8 minutes wall against CI's 120 (the 2-core run at the commit with the six cells drawn and the variant took 55.0 minutes). Both runs printed the figures of the run at 8cb8156 quoted above, to the last digit; 790ec06 only takes the model's level sweep out of the fits-only bench, which no row reads, and the commits after it change documents, signoff/pending and one comment of layout/doubal.tcl.

A last clean-clone run on all 8 cores, at f51c0b6 (documents only after 790ec06), printed the same figures and took 60.3 CPU minutes for doubal (9.5 minutes wall), 27.1 for doubal_iq, 3.6 for the macro, 1.1 for the six cells and 94.6 in all (19.5 minutes wall).

The machine ran slower when the benches were next run, unchanged, at 52bd429 (documents and two bench comments after f51c0b6). On cores 2 to 7, beside a 2-core run of 9f49881, the same figures took 154.1 CPU minutes for doubal (28.8 minutes wall), 72.7 for doubal_iq, 7.7 for the macro, 2.1 for the six cells and 241.2 in all (54.6 minutes wall). The 2-core run (`taskset -c 0,1`) took 129.6 for doubal (66.9 minutes wall), 47.2 for doubal_iq (23.8), 6.4 for the macro, 1.6 for the six cells and 189.4 in all, 102.4 minutes wall against CI's 120. lo_start at tt, alone on an idle core of the same machine, took 70 s against about 40 s in the runs above. A last run at 6797b91 (the README and signoff/pending after 52bd429), alone on all 8 cores, printed the same figures and took 117.5 CPU minutes for doubal (17.8 minutes wall), 58.9 for doubal_iq, 5.5 for the macro, 1.5 for the six cells and 187.7 in all (35.8 minutes wall). The last runs, at 346de30 (documents and signoff/pending after 6797b91), were made side by side. On cores 2 to 7 it took 126.3 CPU minutes for doubal (24.3 minutes wall), 65.8 for doubal_iq, 6.6 for the macro, 2.2 for the six cells and 204.9 in all (47.2 minutes wall). Pinned to cores 0 and 1 it took 112.9 for doubal (58.4 minutes wall), 42.9 for doubal_iq (21.7), 5.8 for the macro, 1.5 for the six cells and 167.0 in all, 90.5 minutes wall against CI's 120. Every one of these runs printed the figures of the run at 8cb8156 and is over the plan's 150 CPU minutes, which stays open in signoff/pending (ci_cpu_budget).

The run at 8cb8156 itself, on cores 2 to 7 beside a 2-core run of the same commit that was stopped for the one of 790ec06, took 79.3 CPU minutes for doubal, 28.9 for doubal_iq, 3.8 for the macro, 1.2 for the six cells and 116.4 in all (29.1 minutes wall). Its model_iip3 bench still ran the model's level sweep of the two-tone plot in Icarus, 116 s of its 130 s at each corner and again under `re_short`, which 790ec06 takes out. The CPU minutes of one circuit vary by about 15 % from run to run on this machine. The plan's line of 80 for doubal was full before the power-down rows (68.8 to 78.3 CPU minutes at 7336ed2 to a363c9e), and three levers paid for them: conv's and the model's transients start from a settled follower state (both quad gates held high at the operating point, then 0.2 us where 1.2 us settled the coupling, which moved the gain by under 0.008 dB at every corner, see above), `re_short` aims at the short bench model_iip3 instead of rerunning the whole model bench with its transient at every corner, and model_iip3 leaves out the model's level sweep. The power-down benches cost about 7 CPU minutes: pd_lo runs 2.8 us of the whole mixer at four corners (about 95 s each), pd_bias a few seconds a corner, and the fault `startup_disarmed` reruns pd_bias.

Most of doubal's minutes now go to lo_start with its 34 runs (the four corners and 30 mismatch samples, about 40 s each), the model bench (about 160 s a corner, most of it the model's two-tone runs in Icarus), nf (about 100 s a corner), offset with its 30 samples, conv and pd_lo. Most of doubal_iq's go to nf_iq (two noise analyses at each of 256 phases), iq_lo_start, the 34 runs of iq_lo_settled and iq_conv.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) and the xschemrc that points at the PDK |
| spice/ | `doubal.spice` and `doubal_iq.spice`, the hand-written top levels, and `if_buffer_wells.spice` and `if_buffer_iq_wells.spice`, the followers' well junctions that the benches add for simulation only |
| bench/ | ngspice testbenches, the noise figure and model benches with their estimator and fits, and the configurations of the runs outside CI |
| model/ | the real-number SystemVerilog model and its self-checking testbench |
| layout/ | one Magic script a cell with the shared drawing helpers, the macro's placement and wiring script (`doubal.tcl`), the project's own extraction (a flat Magic extraction and the script that merges its fingers), and the script for the pictures |
| signoff/ | the sign-off configurations (the mixer, the macro, the I/Q pair, and each drawn cell), the locked limits and the pending list |
| tests/ | unit tests, our own inputs in tests/cases/, patches of planted faults in tests/faults/ |
| doc/ | datasheet and its plots (with their script), design review, noise estimate method, layout of the cells and the macro with their pictures, cell extraction, crossings, LO range and two-tone records, and notes on design failures |
