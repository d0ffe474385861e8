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

Every figure below comes from one `signoff run signoff/doubal.toml` at commit ed8d268 (8 cores). The drawn core (`gm_pair` and `quad`) is simulated from its extracted layout, with Magic's wiring capacitance, in every bench of the whole mixer. The other cells (`bias`, `rf_input`, `lo_limiter`, `if_buffer`) are schematic netlists with junction areas and estimated wire loads. The model rows come from the real-number SystemVerilog model, whose parameters the model bench fits at each corner from block runs on the same netlists. The noise figure is a frozen-phase estimate, because ngspice has no periodic noise analysis. A row that is missed at any corner stands in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Conversion gain, source EMF to IF load (dB) | at least 4 | 7.45 | 7.22 | 7.56 | 7.42 | core extracted | conv |
| Supply power with the LO running (mW) | at most 12, tt | 8.91 | 6.01 | 11.99 | 13.47 | core extracted | conv |
| DSB noise figure estimate (dB) | at most 14 (11 at tt, stretch) | 9.05 | 8.14 | 9.10 | 9.29 | core extracted | nf |
| IF output offset sigma, 30 mismatch samples (mV) | at most 10 | 3.86 |  |  |  | core extracted | offset |
| Bias settling after a 1 us supply ramp (us) | at most 2 | 1.41 | 1.75 | 1.38 | 1.16 | core extracted | bias_start |
| Bias reference current, least of three starts (uA) | at least 1 | 25.5 | 17.0 | 37.4 | 37.6 | core extracted | bias_start |
| LO limiter settling to full swing and 45 to 55 % duty (us) | at most 2 | 0.90 | 0.90 | 0.90 | 0.90 | core extracted | lo_start |
| Phase margin of the self-biased limiter stage (deg) | at least 60 | 91.4 | 89.7 | 85.9 | 93.0 | core extracted | lo_loop |
| Compression, gain at -40 dBm less gain at -18 dBm (dB) | at most 1 (own row) | 0.19 | 0.31 | 0.18 | 0.13 | core extracted | compression |
| Least Gm drain margin above Vdsat, -40 dBm (V) | at least 0.1 (own row) | 0.421 | 0.408 | 0.157 | 0.391 | core extracted | conv |
| LO settling in each of 30 mismatch samples (us) | at most 2 (own row) | 0.90 |  |  |  | core extracted | lo_start |
| IIP3 on the model, two tones 200 kHz apart (dBm) | at least -8 | 0.99 | -1.09 | 0.52 | 2.36 | model | model |
| Model gain against the transistors (dB) | at most 0.5 | 0.25 | 0.24 | 0.16 | 0.27 | model and core extracted | model |

Power is limited at tt only, so the ff_hot figure is no miss. The rows gm_drain_margin, compression and lo_duty_mismatch are our own. The 30 LO mismatch samples all settle at 0.90 us, which is set by the supply ramp, and their duty of out_p spans 51.5 to 52.9 %.

Design figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|
| Quad gate crossing, fraction of vdd (conv) | 0.909 | 0.969 | 0.833 | 0.788 | core extracted |
| Least quad current between LO edges, -40 dBm (mA, conv) | 0.481 | 0.453 | 0.649 | 0.496 | core extracted |
| Least quad current between LO edges, -18 dBm (mA, compression) | 0.118 | 0.131 | 0.239 | 0.151 | core extracted |
| Least Gm drain margin above Vdsat, -18 dBm (V, compression) | 0.323 | 0.320 | 0.055 | 0.276 | core extracted |
| Sink headroom above Vdsat (V, conv) | 0.407 | 0.299 | 0.489 | 0.521 | core extracted |
| Gm device gm/I (1/V, conv) | 16.6 | 20.5 | 12.7 | 13.7 | core extracted |
| Bleeder current, each side (mA, bias_start) | 0.45 | 0.19 | 0.76 | 0.80 | core extracted |
| Gm tail current (mA, bias_start) | 1.95 | 1.35 | 2.91 | 2.82 | core extracted |
| Noise estimate without the front-end correction (dB, nf) | 10.87 | 10.06 | 10.96 | 11.36 | core extracted |
| Noise estimate referred to Gc and to the transient gain (dB, nf) | 8.78 / 9.05 | 7.90 / 8.14 | 8.88 / 9.10 | 8.89 / 9.29 | core extracted |
| Frozen-phase gain Gc beside the transient gain (dB, nf) | 7.71 / 7.44 | 7.45 / 7.21 | 7.77 / 7.56 | 7.81 / 7.41 | core extracted |
| LO duty of out_p (%, lo_start) | 52.2 | 53.6 | 52.1 | 51.4 | core extracted |
| LO rise and fall, 10 to 90 % (ps, lo_start) | 44 / 58 | 45 / 63 | 54 / 71 | 48 / 60 | core extracted |
| Limiter supply current (mA, lo_start) | 0.62 | 0.52 | 0.57 | 0.85 | core extracted |

At tt the Gm pair (with its bleeders) makes 64 %, the source 16 %, the quad and its loads 14 % and the followers 6 % of the output noise (nf). The planted fault `no_startup` (start-up gate tied to vss) fails bias_no_zero_state at every corner in the same run, and `re_short` (RE shorted in the schematic and the layout of gm_pair alike) pulls the model's IIP3 under -8 dBm at every corner (-11.5 to -14.1 dBm). That run ended SIGNOFF PASS for signoff/doubal.toml, in 41 minutes on 8 cores shared with other work.

Each drawn cell has its own configuration of kind analog, run in CI beside the whole mixer. Both pass DRC (the kit's KLayout deck and Magic's full rules) and LVS, and the planted layout fault `quad_gate_lo_phase` (one quad gate on the wrong LO phase) fails LVS.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Configuration |
|---|---|---|---|---|---|---|---|
| Quad transimpedance with lo_p high (ohm) | 1400 to 2200 (own row) | 1800 | 1991 | 1581 | 1587 | extracted | signoff/quad.toml |
| Gm pair Geff at 433.92 MHz (mS) | 4 to 8 (own row) | 5.48 | 5.39 | 5.62 | 5.63 | extracted | signoff/gm_pair.toml |

The crossings that the locked corners leave out were run once outside CI (`make crossings`), with their figures in doc/crossings.md. Every row holds there. The LO crossing target of 0.75 vdd is missed at ff, 1.71 V, 85 C (0.72 vdd), which stays in signoff/pending. A two-tone transient of the whole mixer at tt (`make two_tone`, doc/two_tone.md) reads IIP3 -1.3 dBm on transistors, 2.3 dB under the model's figure. Before the 1 pF across the load nodes (CF in `if_buffer`) it read -3.4 dBm, and doc/failures/model-iip3-gap.md says where the difference to the model comes from.

## Tools

The project needs ngspice, xschem, Magic, Netgen and KLayout, Icarus Verilog (`iverilog` and `vvp`), the SKY130 PDK under `PDK_ROOT`, python3 with numpy, pytest and matplotlib, GNU make, and the sign-off command `signoff`. `signoff run` judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Running it

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt && make model && make bench BENCH=model CORNER=tt
make check
```

The first line runs the model's self-checking testbench at its default parameters, then netlists every leaf cell from its schematic, draws the core with Magic, fits the model at tt from block runs with the core extracted, runs it in Icarus and compares it with a transistor transient of the whole mixer (about 8 minutes). `make bench BENCH=conv CORNER=tt` runs the gain bench alone. The second is the test command that CI runs through `.ci/run`: it builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. On a clean clone of commit afcf31e with 8 cores and an empty HOME, `.ci/run` took 44 min 57 s (214 CPU minutes), while a second whole signoff run shared the machine. That is over the 30 minutes that CI aims at. Most of it goes to the whole-mixer transients on the extracted core (conv, compression, nf and the model bench at four corners, and the model bench again at four corners under the planted RE short) and to the 30 offset and 30 LO mismatch samples. The extracted core has one transistor a finger, which makes a whole-mixer transient about three times slower than on the schematics.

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
| doc/ | datasheet and its plots (with their script), design review, noise estimate method, core layout and its picture, crossings, two-tone record, and notes on design failures |
