# Doubal

Doubal is a double-balanced CMOS Gilbert-cell downconversion mixer IP for a 433.92 MHz ISM receiver in SKY130. It comes as two products that share their front end:

| Product | What it is | Top level | Configuration |
|---|---|---|---|
| `doubal` | the mixer, with a 423.22 MHz LO and one 10.7 MHz IF pair | spice/doubal.spice | signoff/doubal.toml |
| `doubal_iq` | the I/Q pair, with a 25 % LO divided from a 846.44 MHz input and two IF pairs 90 degrees apart | spice/doubal_iq.spice | signoff/doubal_iq.toml |

## doubal

Doubal is a double-balanced CMOS Gilbert-cell downconversion mixer for a 433.92 MHz ISM receiver in SKY130. A 423.22 MHz low-side LO brings the RF to a 10.7 MHz IF. The RF comes from a 200 ohm differential source, the LO arrives as a -5 dBm sine from 100 ohm differential, and the IF drives 1 kohm in parallel with 2 pF, differential. It runs from 1.71 to 1.89 V over -40 to 85 C and uses nfet_01v8 in the signal path.

The RF is AC-coupled onto a resistively degenerated NMOS pair. A quad of NMOS switches commutates the pair's current into two res_high_po loads at the LO rate, and AC-coupled source followers in deep n-well buffer the load nodes. PMOS bleeders feed part of the pair's current into its drains, so that the quad and the loads carry only a designed current, set as the Vsg of a bleeder replica over a res_high_po, and the load drop stays near 0.5 V at every corner. An inverter-chain limiter squares the LO and drives the quad rail to rail with the crossing of its two outputs held high, near 0.9 vdd at tt, so that the quad switches hard and its source never starves the Gm drain. A constant-gm bias built on the same res_high_po as the loads sets every current.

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
```

The datasheet for an integrator, with pins, electrical characteristics over the corners and the main curves of both products, is doc/datasheet.md.

## doubal_iq

The I/Q pair reuses `bias`, `rf_input` and `gm_pair` unchanged and steers the one Gm pair through eight switches, one for each quarter of the LO period, so that each Gm drain always sees exactly one conducting switch. An unskewed limiter with a duty servo on each output squares the 846.44 MHz input, two latches divide it by two, and four skewed drivers make the 25 % pulses p0, p90, p180 and p270, which cross at 0.88 vdd or above. Each switch pair feeds 1.8 kohm loads with caps to vdd, and a buffer with its own resistor-set sinks drives each IF pair. The four new cells are schematics for now, and the plan draws them after the macro.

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

Every figure below comes from one `.ci/run` on a clean clone of commit 7336ed2 with an empty HOME (8 cores), whose `signoff run signoff/doubal.toml` ended SIGNOFF PASS. All six cells are drawn, and every bench of the whole mixer simulates each of them from its extracted layout, with Magic's wiring capacitance. That netlist is the project's own extraction, in which the fingers of each device are merged back into one device of the schematic's W and nf (doc/extraction.md, where gain, NF and bias settling agree with signoff's own extraction within 0.008 dB, 0.012 dB and 0 us at tt, ss_hot and ss_cold). The p-well junctions of the followers, which Magic does not extract, are added from `spice/if_buffer_wells.spice` at the drawn wells' area and perimeter. The model rows come from the real-number SystemVerilog model, whose parameters the model bench fits at each corner from block runs on the same netlists. The noise figure is a frozen-phase estimate over 256 phases, because ngspice has no periodic noise analysis. A row that is missed at any corner stands in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Extracted cells | Bench |
|---|---|---|---|---|---|---|---|
| Conversion gain, source EMF to IF load (dB) | at least 4 | 7.41 | 7.20 | 7.54 | 7.38 | all six | conv |
| Supply power with the LO running (mW) | at most 12, tt | 9.13 | 6.29 | 12.14 | 13.56 | all six | conv |
| DSB noise figure estimate (dB) | at most 14 (11 at tt, stretch) | 8.89 | 8.18 | 9.18 | 9.32 | all six | nf |
| IF output offset sigma, 30 mismatch samples (mV) | at most 10 | 4.37 |  |  |  | all six | offset |
| Bias settling after a 1 us supply ramp (us) | at most 2 | 1.49 | 1.85 | 1.47 | 1.23 | all but lo_limiter | bias_start |
| Bias reference current, least of three starts (uA) | at least 1 | 25.3 | 16.9 | 37.1 | 37.3 | all but lo_limiter | bias_start |
| LO limiter settling to full swing and 45 to 55 % duty (us) | at most 2 | 0.90 | 0.90 | 0.90 | 0.90 | lo_limiter, quad | lo_start |
| Phase margin of the self-biased limiter stage (deg) | at least 60 | 87.6 | 83.5 | 82.7 | 92.5 | lo_limiter, quad | lo_loop |
| Compression, gain at -40 dBm less gain at -18 dBm (dB) | at most 1 (own row) | 0.19 | 0.31 | 0.18 | 0.13 | all six | conv |
| Least Gm drain margin above Vdsat, -40 dBm (V) | at least 0.1 (own row) | 0.408 | 0.396 | 0.153 | 0.387 | all six | conv |
| LO settling in each of 30 mismatch samples (us) | at most 2 (own row) | 0.90 |  |  |  | lo_limiter, quad | lo_start |
| IIP3 on the model, two tones 200 kHz apart (dBm) | at least -8 | 0.91 | -1.09 | 0.58 | 2.27 | model fitted on all six | model |
| Model gain against the transistors (dB) | at most 0.5 | 0.25 | 0.23 | 0.16 | 0.28 | model and all six | model |

Power is limited at tt only, so the ss_hot and ff_hot figures are no miss. The rows gm_drain_margin, compression and lo_duty_mismatch are our own. The 30 LO mismatch samples all settle at 0.90 us, which is set by the supply ramp. Bias settling meets its 2 us row, but misses the 1.5 us that the drawn bias aimed for at ss_cold (doc/failures/bias-settling-drawn.md).

Design figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | Extracted cells |
|---|---|---|---|---|---|
| Quad gate crossing, fraction of vdd (conv) | 0.879 | 0.896 | 0.846 | 0.848 | all six |
| Least quad current between LO edges, -40 dBm (mA, conv) | 0.479 | 0.439 | 0.635 | 0.555 | all six |
| Least quad current between LO edges, -18 dBm (mA, conv) | 0.111 | 0.108 | 0.233 | 0.153 | all six |
| Least Gm drain margin above Vdsat, -18 dBm (V, conv) | 0.305 | 0.302 | 0.050 | 0.275 | all six |
| Sink headroom above Vdsat (V, conv) | 0.410 | 0.307 | 0.490 | 0.521 | all six |
| Gm device gm/I (1/V, conv) | 16.6 | 20.6 | 12.8 | 13.7 | all six |
| Bleeder current, each side (mA, bias_start) | 0.44 | 0.19 | 0.74 | 0.78 | all but lo_limiter |
| Gm tail current (mA, bias_start) | 1.93 | 1.33 | 2.87 | 2.78 | all but lo_limiter |
| Noise estimate without the front-end correction (dB, nf) | 10.74 | 10.06 | 10.95 | 11.28 | all six |
| Noise estimate referred to Gc and to the transient gain (dB, nf) | 8.59 / 8.89 | 7.93 / 8.18 | 8.95 / 9.18 | 8.90 / 9.32 | all six |
| Frozen-phase gain Gc beside the transient gain (dB, nf) | 7.70 / 7.41 | 7.45 / 7.20 | 7.77 / 7.54 | 7.79 / 7.38 | all six |
| LO duty of out_p (%, lo_start) | 52.1 | 52.8 | 52.2 | 51.9 | lo_limiter, quad |
| LO rise and fall, 10 to 90 % (ps, lo_start) | 64 / 49 | 74 / 53 | 73 / 59 | 63 / 50 | lo_limiter, quad |
| Limiter supply current (mA, lo_start) | 0.77 | 0.70 | 0.71 | 0.98 | lo_limiter, quad |

The Gm drain margin under the -18 dBm tone at ss_hot (0.050 V) is still the thinnest figure of the mixer, and it stays positive with the bias drawn. At tt the Gm pair (with its bleeders) makes 68 %, the source 17 %, the quad and its loads 8 % and the followers 7 % of the output noise (nf). The planted fault `no_startup` (start-up gate tied to vss in the schematic and the layout of bias alike) fails bias_no_zero_state at every corner in the same run, and `re_short` (RE shorted in the schematic and the layout of gm_pair alike) pulls the model's IIP3 under -8 dBm at every corner.

Each drawn cell has its own configuration of kind analog, run in CI beside the whole mixer, on signoff's own extraction. All six pass DRC (the kit's KLayout deck and Magic's full rules) and LVS, and the planted layout fault `quad_gate_lo_phase` (one quad gate on the wrong LO phase) fails LVS. All six ended SIGNOFF PASS in the same `.ci/run`, which printed the figures below. doc/layout.md describes each layout.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Area (um2) | Configuration |
|---|---|---|---|---|---|---|---|
| Quad transimpedance with lo_p high (ohm) | 1400 to 2200 (own row) | 1800 | 1991 | 1581 | 1587 | 1352 | signoff/quad.toml |
| Gm pair Geff at 433.92 MHz (mS) | 4 to 8 (own row) | 5.48 | 5.39 | 5.62 | 5.63 | 1955 | signoff/gm_pair.toml |
| Quad current that bias sets, one side (mA) | 0.4 to 0.9 (own row) | 0.573 | 0.530 | 0.740 | 0.644 | 4329 | signoff/bias.toml |
| rf_input gain, source EMF to the Gm gates at 433.92 MHz (dB) | -1 to 0 (own row) | -0.26 | -0.23 | -0.25 | -0.29 | 13995 | signoff/rf_input.toml |
| Quad gate crossing that lo_limiter gives, fraction of vdd | 0.75 to 1 (own row) | 0.877 | 0.892 | 0.847 | 0.848 | 2485 | signoff/lo_limiter.toml |
| if_buffer gain into its load at 10.7 MHz (dB) | -2.5 to -0.8 (own row) | -1.54 | -1.31 | -1.66 | -1.77 | 16032 | signoff/if_buffer.toml |

Outside CI, on the work tree of commit b6dc89a (7336ed2 changes only the lo_loop bench and documents after it), we ran:
- `make lo_range` (doc/lo_range.md): lo_start, conv and nf at -15, -10, 0 and +5 dBm at the four corners. Every row holds over the whole range, and the quad gate crossing holds its 0.75 vdd target from -10 dBm up. At -15 dBm it falls to 0.705 vdd at ss_cold, which stays in signoff/pending.
- `signoff sim signoff/doubal.toml lo_start --corner ss_cold` with its 30 mismatch samples: the nominal duty of out_p is 52.79 %, within the 47 to 53 % aimed for, but its sigma is 0.71 %, so the 55 % bound is 3.0 sigma away (doc/failures/lo-duty-crossing-trade.md, open in signoff/pending).
- `make extraction_check` and `make nf_grid` (doc/extraction.md and doc/noise_estimate.md).

The crossings that the locked corners leave out were last run with only the core drawn (`make crossings`, doc/crossings.md). Every row held there, and the LO crossing target of 0.75 vdd was missed at ff, 1.71 V, 85 C (0.72 vdd), which stays in signoff/pending. They were not run again with the six cells drawn. A two-tone transient of the whole mixer (`make two_tone`, doc/two_tone.md), also run with only the core drawn, read IIP3 -1.3 dBm at tt and -3.4 dBm at ss_cold on transistors, 2.3 dB under the model's figure at both corners.

### doubal_iq

Every figure below comes from the `.ci/run` on a clean clone of commit 7b5e7eb with an empty HOME (8 cores), whose `signoff run signoff/doubal_iq.toml` ended SIGNOFF PASS. `bias`, `rf_input` and `gm_pair` are simulated from their merged extractions, and the four new cells from their schematics with estimated wire loads. Every row is our own, since the specification names the variant as later work and locks none of its figures. The same run printed doubal's figures above unchanged to the last digit, and the later run at a363c9e printed both products' figures unchanged again.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Conversion gain of the I channel, source EMF to its load, -40 dBm (dB) | at least 7 | 9.78 | 9.63 | 9.69 | 9.64 | iq_conv |
| Conversion gain of the Q channel (dB) | at least 7 | 9.78 | 9.63 | 9.70 | 9.64 | iq_conv |
| Gain mismatch between I and Q (dB) | at most 0.3 | 0.003 | 0.0003 | 0.002 | 0.004 | iq_conv |
| Quadrature phase error (deg) | at most 2 | 0.012 | 0.013 | 0.020 | 0.001 | iq_conv |
| Image rejection from the I and Q phasors (dB) | at least 30 | 73.7 | 78.8 | 73.3 | 71.7 | iq_conv |
| Image rejection left by the LO path and switches, least of 30 mismatch samples (dB) | at least 25 | 33.3 |  |  |  | iq_lo_settled |
| Compression at -18 dBm against -40 dBm (dB) | at most 1 | 0.33 | 0.44 | 0.42 | 0.27 | iq_conv |
| DSB noise figure estimate, I / Q (dB) | at most 11 | 8.93 / 8.92 | 8.23 / 8.21 | 9.23 / 9.20 | 9.30 / 9.31 | nf_iq |
| LO path at full swing with its pulses in order, from a 1 us ramp (us) | at most 2 | 0.90 | 0.96 | 0.90 | 0.90 | iq_lo_start |
| Duty servo overshoot after a kick, and the number of overshoots (%) | at most 10, one | 3.27, 1 | 2.29, 1 | 0.56, 0 | 1.97, 1 | iq_servo_step |
| Lowest crossing of adjacent pulses (fraction of vdd) | at least 0.75 | 0.926 | 0.886 | 0.951 | 0.948 | iq_lo_settled |
| Supply power with the LO running (mW) | at most 15, tt | 12.95 | 9.69 | 14.65 | 17.45 | iq_conv |

Power is limited at tt only. The nominal image rejection is set by the simulator's numerical noise. The planted fault `iq_p90_p270_swap`, which swaps the p90 and p270 gates on the gm_p side of `quad_iq`, dropped the Q gain to -27 to -33 dB and the image rejection to -0.1 dB at every corner in the same run, so image_rejection failed as it must. doc/datasheet.md gives the design figures of the run (clock duty, pulse widths, margins, buffer currents, noise shares). Outside CI, the LO path was run at the three crossings of the ranges (doc/crossings.md), and the noise estimate's phase grid was checked at tt (doc/noise_estimate.md).

## Tools

The project needs ngspice, xschem, Magic, Netgen and KLayout, Icarus Verilog (`iverilog` and `vvp`), the SKY130 PDK under `PDK_ROOT`, python3 with numpy, pytest and matplotlib, GNU make, and the sign-off command `signoff`. `signoff run` judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Running it

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt && make model && make bench BENCH=model CORNER=tt
make check
```

The first line runs the model's self-checking testbench at its default parameters, then netlists every leaf cell from its schematic, draws and extracts the six cells with Magic, fits the model at tt from block runs on the extracted cells, runs it in Icarus and compares it with a transistor transient of the whole mixer (about 4 minutes). The model bench writes a line with its elapsed time to its stderr as each of its runs starts (the block runs, the whole-mixer transient, the model in Icarus). signoff keeps it in `command.log` in the bench's run folder, beside `model_bench.log`, which holds the same lines with every fitted parameter. `make bench BENCH=conv CORNER=tt` runs the gain bench alone, and `make bench CONFIG=signoff/doubal_iq.toml BENCH=iq_conv CORNER=tt` the I/Q pair's. `make iq_cells` runs the cell benches of the I/Q variant at the four corners, outside CI. The second is the test command that CI runs through `.ci/run`: it builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/, prints the CPU minutes of each and prints signoff/pending. `.ci/run` then prints its own wall time and the CPU minutes of everything that it ran.

On a clean clone of commit 7b5e7eb with 8 cores and an empty HOME, `.ci/run` printed:

| Part | CPU minutes | Wall minutes | Line of the plan's CPU budget |
|---|---|---|---|
| signoff/doubal.toml with its two faults | 78.3 | 12.8 | 80 |
| signoff/doubal_iq.toml with its fault | 37.1 | 5.5 | 45 |
| the six cells' configurations (bias 0.2, gm_pair 0.2, if_buffer 0.3, lo_limiter 0.4, quad 0.2, rf_input 0.3) | 1.6 | 0.8 | 10 |
| the whole of `.ci/run` (build, unit tests, model testbench included) | 118.9 | 20.8 | 140 without the macro |

The last run, on a clean clone of a363c9e (a stricter source check in the noise bench, documents and the Makefile's targets outside CI), printed every figure of both products unchanged, with 68.8 CPU minutes for doubal (10.9 minutes wall), 37.0 for doubal_iq (5.4), 1.4 for the six cells and 108.5 in all (18.3 minutes wall). The CPU minutes of one circuit vary by about 15 % from run to run on this machine. Earlier clean-clone runs read 69.1 (7336ed2), 75.4 (6ace772) and 74.4 (e89b45c) CPU minutes for doubal with the same figures, so doubal's line of 80 is full, and the power-down rows still to come will need a lever of their own. Against the run at de8241c (58.4 CPU minutes for doubal, core drawn only), the four newly drawn cells add wiring capacitance and about 100 nodes of resistor and MIM units, which made each whole-mixer transient about 20 % slower, and the noise estimate runs 256 phases where it ran 64 (about 40 s more a corner).

Most of doubal's minutes go to transients of the whole mixer and of the LO path: lo_start with its 34 runs (the four corners and 30 mismatch samples), the model bench at four corners and again under the RE-short fault, conv with its two RF levels, offset with its 30 samples, and nf. Most of doubal_iq's go to nf_iq (about 3 minutes a corner, two noise analyses at each of 256 phases), iq_lo_start (about 100 s a corner from the supply ramp), the 34 runs of iq_lo_settled (about 14 s each) and iq_conv (about 60 s a corner, and again at every corner under the fault).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) and the xschemrc that points at the PDK |
| spice/ | `doubal.spice` and `doubal_iq.spice`, the hand-written top levels, and `if_buffer_wells.spice` and `if_buffer_iq_wells.spice`, the followers' well junctions that the benches add for simulation only |
| bench/ | ngspice testbenches, the noise figure and model benches with their estimator and fits, and the configurations of the runs outside CI |
| model/ | the real-number SystemVerilog model and its self-checking testbench |
| layout/ | one Magic script a cell with the shared drawing helpers, the project's own extraction (a flat Magic extraction and the script that merges its fingers), and the script for the cells' picture |
| signoff/ | the sign-off configurations (the mixer, the I/Q pair, and each drawn cell), the locked limits and the pending list |
| tests/ | unit tests, our own inputs in tests/cases/, patches of planted faults in tests/faults/ |
| doc/ | datasheet and its plots (with their script), design review, noise estimate method, layout of the six cells and its picture, cell extraction, crossings, LO range and two-tone records, and notes on design failures |
