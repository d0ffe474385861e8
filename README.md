# Doubal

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

The datasheet for an integrator, with pins, electrical characteristics over the corners and the main curves, is doc/datasheet.md.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit de8241c with an empty HOME (8 cores), whose `signoff run signoff/doubal.toml` ended SIGNOFF PASS. The drawn core (`gm_pair` and `quad`) is simulated from its extracted layout, with Magic's wiring capacitance, in every bench of the whole mixer. That netlist is the project's own extraction, in which the fingers of each device are merged back into one device of the schematic's W and nf (doc/core_extraction.md, where conv and nf at tt agree with signoff's own extraction within 0.001 and 0.011 dB). The other cells (`bias`, `rf_input`, `lo_limiter`, `if_buffer`) are schematic netlists with junction areas and estimated wire loads. The model rows come from the real-number SystemVerilog model, whose parameters the model bench fits at each corner from block runs on the same netlists. The noise figure is a frozen-phase estimate, because ngspice has no periodic noise analysis. A row that is missed at any corner stands in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Extracted cells | Bench |
|---|---|---|---|---|---|---|---|
| Conversion gain, source EMF to IF load (dB) | at least 4 | 7.45 | 7.24 | 7.57 | 7.41 | gm_pair, quad | conv |
| Supply power with the LO running (mW) | at most 12, tt | 8.91 | 6.03 | 12.02 | 13.44 | gm_pair, quad | conv |
| DSB noise figure estimate (dB) | at most 14 (11 at tt, stretch) | 9.06 | 8.14 | 9.11 | 9.31 | gm_pair, quad | nf |
| IF output offset sigma, 30 mismatch samples (mV) | at most 10 | 4.10 |  |  |  | gm_pair, quad | offset |
| Bias settling after a 1 us supply ramp (us) | at most 2 | 1.41 | 1.75 | 1.38 | 1.16 | gm_pair, quad | bias_start |
| Bias reference current, least of three starts (uA) | at least 1 | 25.5 | 17.0 | 37.4 | 37.6 | gm_pair, quad | bias_start |
| LO limiter settling to full swing and 45 to 55 % duty (us) | at most 2 | 0.90 | 0.90 | 0.90 | 0.90 | quad | lo_start |
| Phase margin of the self-biased limiter stage (deg) | at least 60 | 91.4 | 89.7 | 85.9 | 93.0 | quad | lo_loop |
| Compression, gain at -40 dBm less gain at -18 dBm (dB) | at most 1 (own row) | 0.19 | 0.31 | 0.18 | 0.13 | gm_pair, quad | conv |
| Least Gm drain margin above Vdsat, -40 dBm (V) | at least 0.1 (own row) | 0.420 | 0.409 | 0.157 | 0.390 | gm_pair, quad | conv |
| LO settling in each of 30 mismatch samples (us) | at most 2 (own row) | 0.90 |  |  |  | quad | lo_start |
| IIP3 on the model, two tones 200 kHz apart (dBm) | at least -8 | 0.99 | -1.01 | 0.49 | 2.32 | model fitted on gm_pair, quad | model |
| Model gain against the transistors (dB) | at most 0.5 | 0.25 | 0.24 | 0.16 | 0.27 | model and gm_pair, quad | model |

Power is limited at tt only, so the ss_hot and ff_hot figures are no miss. The rows gm_drain_margin, compression and lo_duty_mismatch are our own. The 30 LO mismatch samples all settle at 0.90 us, which is set by the supply ramp, and their duty of out_p spans 51.5 to 52.9 %. The offset sigma reads 4.10 mV against 3.86 mV at the release: a merged device takes one mismatch draw where each finger took its own, so the 30 fixed-seed samples are a different draw of the same spread.

Design figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | Extracted cells |
|---|---|---|---|---|---|
| Quad gate crossing, fraction of vdd (conv) | 0.909 | 0.969 | 0.833 | 0.788 | gm_pair, quad |
| Least quad current between LO edges, -40 dBm (mA, conv) | 0.481 | 0.441 | 0.637 | 0.503 | gm_pair, quad |
| Least quad current between LO edges, -18 dBm (mA, conv) | 0.120 | 0.128 | 0.235 | 0.153 | gm_pair, quad |
| Least Gm drain margin above Vdsat, -18 dBm (V, conv) | 0.323 | 0.321 | 0.055 | 0.275 | gm_pair, quad |
| Sink headroom above Vdsat (V, conv) | 0.407 | 0.299 | 0.489 | 0.521 | gm_pair, quad |
| Gm device gm/I (1/V, conv) | 16.6 | 20.6 | 12.7 | 13.6 | gm_pair, quad |
| Bleeder current, each side (mA, bias_start) | 0.45 | 0.19 | 0.76 | 0.80 | gm_pair, quad |
| Gm tail current (mA, bias_start) | 1.95 | 1.35 | 2.91 | 2.82 | gm_pair, quad |
| Noise estimate without the front-end correction (dB, nf) | 10.87 | 10.06 | 10.96 | 11.37 | gm_pair, quad |
| Noise estimate referred to Gc and to the transient gain (dB, nf) | 8.79 / 9.06 | 7.90 / 8.14 | 8.89 / 9.11 | 8.91 / 9.31 | gm_pair, quad |
| Frozen-phase gain Gc beside the transient gain (dB, nf) | 7.71 / 7.44 | 7.47 / 7.24 | 7.78 / 7.56 | 7.80 / 7.40 | gm_pair, quad |
| LO duty of out_p (%, lo_start) | 52.2 | 53.6 | 52.0 | 51.5 | quad |
| LO rise and fall, 10 to 90 % (ps, lo_start) | 45 / 58 | 45 / 63 | 54 / 72 | 48 / 60 | quad |
| Limiter supply current (mA, lo_start) | 0.62 | 0.52 | 0.57 | 0.85 | quad |

At tt the Gm pair (with its bleeders) makes 64 %, the source 16 %, the quad and its loads 14 % and the followers 6 % of the output noise (nf). The planted fault `no_startup` (start-up gate tied to vss) fails bias_no_zero_state at every corner in the same run, and `re_short` (RE shorted in the schematic and the layout of gm_pair alike) pulls the model's IIP3 under -8 dBm at every corner (-11.4 to -14.0 dBm).

Each drawn cell has its own configuration of kind analog, run in CI beside the whole mixer, on signoff's own extraction. Both pass DRC (the kit's KLayout deck and Magic's full rules) and LVS, and the planted layout fault `quad_gate_lo_phase` (one quad gate on the wrong LO phase) fails LVS. Both ended SIGNOFF PASS in the same `.ci/run`, which printed the figures below.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Extracted cells | Configuration |
|---|---|---|---|---|---|---|---|
| Quad transimpedance with lo_p high (ohm) | 1400 to 2200 (own row) | 1800 | 1991 | 1581 | 1587 | quad | signoff/quad.toml |
| Gm pair Geff at 433.92 MHz (mS) | 4 to 8 (own row) | 5.48 | 5.39 | 5.62 | 5.63 | gm_pair | signoff/gm_pair.toml |

The crossings that the locked corners leave out were run once outside CI (`make crossings`), with their figures in doc/crossings.md. Every row holds there. The LO crossing target of 0.75 vdd is missed at ff, 1.71 V, 85 C (0.72 vdd), which stays in signoff/pending. The LO level was run at -10 and 0 dBm at the four corners (`make lo_range`, doc/lo_range.md), and every row that was run holds over that range. A two-tone transient of the whole mixer (`make two_tone`, doc/two_tone.md) reads IIP3 -1.3 dBm at tt and -3.4 dBm at ss_cold on transistors, 2.3 dB under the model's figure at both corners. Before the 1 pF across the load nodes (CF in `if_buffer`) it read -3.4 dBm at tt, and doc/failures/model-iip3-gap.md says where the difference to the model comes from.

## Tools

The project needs ngspice, xschem, Magic, Netgen and KLayout, Icarus Verilog (`iverilog` and `vvp`), the SKY130 PDK under `PDK_ROOT`, python3 with numpy, pytest and matplotlib, GNU make, and the sign-off command `signoff`. `signoff run` judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Running it

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt && make model && make bench BENCH=model CORNER=tt
make check
```

The first line runs the model's self-checking testbench at its default parameters, then netlists every leaf cell from its schematic, draws and extracts the core with Magic, fits the model at tt from block runs with the core extracted, runs it in Icarus and compares it with a transistor transient of the whole mixer (about 3 minutes). The model bench writes a line with its elapsed time to its stderr as each of its runs starts (the block runs, the whole-mixer transient, the model in Icarus). signoff keeps it in `command.log` in the bench's run folder, beside `model_bench.log`, which holds the same lines with every fitted parameter. `make bench BENCH=conv CORNER=tt` runs the gain bench alone. The second is the test command that CI runs through `.ci/run`: it builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/, prints the CPU minutes of each and prints signoff/pending. `.ci/run` then prints its own wall time and the CPU minutes of everything that it ran.

On a clean clone of commit de8241c with 8 cores and an empty HOME, `.ci/run` printed:

| Part | CPU minutes | Wall minutes | Line of the plan's CPU budget |
|---|---|---|---|
| signoff/doubal.toml with its two faults | 58.4 | 9.3 | 90 |
| signoff/gm_pair.toml and signoff/quad.toml | 0.4 | 0.2 | 10 |
| the whole of `.ci/run` (build, unit tests, model testbench included) | 60.0 | 10.8 | 105 without the I/Q variant |

Two later runs on clean clones of 3d0dad5 and 5837abf, which change only documents and a docstring, printed 57.3 and 66.3 CPU minutes for signoff/doubal.toml and 58.8 and 68.2 in all, so the CPU minutes of one circuit vary by about 15 % from run to run on this machine.

Most of doubal's minutes go to transients of the whole mixer and of the LO path. Single runs at tt on the same netlists took these CPU times: lo_start 29 s (34 runs, the four corners and 30 mismatch samples, about 16 minutes), the model bench 180 s (of which 105 s is the model in Icarus and 72 s the whole-mixer transient, at four corners and again at four under the RE short, about 24 minutes), conv 125 s for its two RF levels (about 8 minutes), offset 10 s a sample (about 5 minutes) and nf 32 s. The largest single cost is lo_start with its mismatch samples, and the RE-short fault (about 12 minutes) comes second.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) and the xschemrc that points at the PDK |
| spice/ | `doubal.spice`, the hand-written top level |
| bench/ | ngspice testbenches, the noise figure and model benches with their estimator and fits, and the configurations of the runs outside CI |
| model/ | the real-number SystemVerilog model and its self-checking testbench |
| layout/ | the Magic script that draws the quad and the Gm pair, the project's own extraction of the two (a flat Magic extraction and the script that merges its fingers), and the script for their picture |
| signoff/ | the sign-off configurations (the whole mixer, and each drawn cell), the locked limits and the pending list |
| tests/ | unit tests, our own inputs in tests/cases/, patches of planted faults in tests/faults/ |
| doc/ | datasheet and its plots (with their script), design review, noise estimate method, core layout and its picture, core extraction, crossings, LO range and two-tone records, and notes on design failures |
