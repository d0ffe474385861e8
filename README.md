# Doubal

Doubal is a double-balanced CMOS Gilbert-cell downconversion mixer for a 433.92 MHz ISM receiver in SKY130. A 423.22 MHz low-side LO brings the RF to a 10.7 MHz IF. The RF comes from a 200 ohm differential source, the LO arrives as a -5 dBm sine from 100 ohm differential, and the IF drives 1 kohm in parallel with 2 pF, differential. It runs from 1.71 to 1.89 V over -40 to 85 C and uses nfet_01v8 in the signal path.

The RF is AC-coupled onto a resistively degenerated NMOS pair. A quad of NMOS switches commutates the pair's current into two res_high_po loads at the LO rate, and AC-coupled source followers in deep n-well buffer the load nodes. An inverter-chain limiter squares the LO and drives the quad rail to rail with the crossing of its two outputs held high, near 0.87 vdd at tt, so that the quad switches hard and its source never starves the Gm drain. A constant-gm bias built on the same res_high_po as the loads sets every current.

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
         +----------+           +--------------+      |
              ^ vcm                   ^ vbn           |
         +----+-----------------------+---------------+--+
         | bias (beta multiplier, start-up, replicas)    |
         +-----------------------------------------------+
```

## Results

Every figure below comes from one `signoff run signoff/doubal.toml` on the committed sources, with schematic netlists (first-cut transistors with junction areas and estimated wire loads). Nothing is drawn or extracted yet and the model does not exist yet. The noise figure is a frozen-phase estimate, because ngspice has no periodic noise analysis. A row that is missed at any corner stands in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, source EMF to IF load (dB) | at least 4 | 4.71 | 4.53 | **-1.56** | 4.36 | conv |
| Supply power with the LO running (mW) | at most 12, tt | 8.42 | 5.59 | 11.40 | 12.85 | conv |
| DSB noise figure estimate (dB) | at most 14 (11 at tt, stretch) | 8.23 | 7.85 | 12.93 | 8.95 | nf |
| IF output offset sigma, 30 mismatch samples (mV) | at most 10 | 2.76 | | | | offset |
| Bias settling after a 1 us supply ramp (us) | at most 2 | 1.38 | 1.72 | 1.75 | 1.14 | bias_start |
| Bias reference current, least of three starts (uA) | at least 1 | 25.5 | 17.0 | 37.4 | 37.6 | bias_start |
| LO limiter settling to full swing and 45 to 55 % duty (us) | at most 2 | 0.90 | 0.90 | 0.90 | 0.90 | lo_start |
| Phase margin of the self-biased limiter stage (deg) | at least 60 | 91.3 | 89.0 | 85.5 | 93.0 | lo_loop |
| IIP3 on the model (dBm) | at least -8 | not built | | | | model |
| Model gain against the transistors (dB) | at most 0.5 | not built | | | | model |

The gain at ss_hot (1.71 V, 85 C, res low) is the one transistor row that is missed. There the load drop is about 1.5 times typical, the Gm devices leave saturation (their drain-source voltage falls 76 mV under Vdsat) and the quad is in triode. Power is limited at tt only, so the 12.85 mW at ff_hot is no miss.

Design figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Quad gate crossing, fraction of vdd (conv) | 0.867 | 0.937 | 0.783 | 0.775 |
| Least Gm drain-source voltage above Vdsat (V, conv) | 0.249 | 0.315 | -0.076 | 0.093 |
| Sink headroom above Vdsat (V, conv) | 0.345 | 0.176 | 0.272 | 0.523 |
| Gm device gm/I (1/V, conv) | 16.4 | 20.4 | 9.6 | 13.2 |
| Noise estimate without the front-end correction (dB, nf) | 10.49 | 9.98 | 13.72 | 11.23 |
| Frozen-phase gain Gc beside the transient gain (dB, nf) | 4.96 / 4.68 | 4.76 / 4.31 | -0.75 / -2.42 | 4.79 / 4.36 |
| Start-up device current at the end of the ramp (uA, bias_start) | 1.6e-7 | 2.1e-10 | 2.0e-6 | 7.3e-6 |
| LO duty of out_p (%, lo_start) | 52.1 | 53.2 | 51.8 | 51.3 |
| LO rise and fall, 10 to 90 % (ps, lo_start) | 50 / 62 | 54 / 66 | 57 / 82 | 49 / 61 |

At tt the Gm pair makes 55 % of the output noise, the source 18 %, the followers 14 % and the quad 13 % (nf). The planted fault `no_startup` (start-up gate tied to vss) fails bias_no_zero_state at every corner in the same run.

## Tools

The project needs ngspice, xschem, the SKY130 PDK under `PDK_ROOT`, python3 with numpy and pytest, GNU make, and the sign-off command `signoff`. `signoff run` judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Running it

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt && make bench BENCH=conv CORNER=tt
make check
```

The first line netlists every leaf cell from its schematic and runs the whole circuit at tt, printing gain, power and the design figures. The second is the test command that CI runs through `.ci/run`: it builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. On a clean clone with 8 cores, `.ci/run` took 2 min 25 s (13.5 CPU minutes), most of it in the conv and nf transients and the 30 offset samples.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) and the xschemrc that points at the PDK |
| spice/ | `doubal.spice`, the hand-written top level |
| bench/ | ngspice testbenches, the noise figure bench and its estimator |
| layout/ | the Magic script that draws the quad and the Gm pair, and the script for their picture |
| signoff/ | the sign-off configurations (the whole mixer, and each drawn cell), the locked limits and the pending list |
| tests/ | unit tests, our own inputs in tests/cases/, patches of planted faults in tests/faults/ |
| doc/ | design review, noise estimate method and notes on design failures |
