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

## Results

Every figure below comes from one `signoff run signoff/doubal.toml` on the committed sources (RUN_NOTE). The drawn core (`gm_pair` and `quad`) is simulated from its extracted layout, with Magic's wiring capacitance, in every bench of the whole mixer. The other cells (`bias`, `rf_input`, `lo_limiter`, `if_buffer`) are schematic netlists with junction areas and estimated wire loads. The model does not exist yet. The noise figure is a frozen-phase estimate, because ngspice has no periodic noise analysis. A row that is missed at any corner stands in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|---|
ROWS

Power is limited at tt only, so the ff_hot figure is no miss. The rows gm_drain_margin, compression and lo_duty_mismatch are our own. The 30 LO mismatch samples all settle at 0.90 us, which is set by the supply ramp, and their duty of out_p spans SPAN.

Design figures of the same run:

| Figure | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|
DESIGN

At tt the Gm pair (with its bleeders) makes SHARES of the output noise (nf). The planted fault `no_startup` (start-up gate tied to vss) fails bias_no_zero_state at every corner in the same run.

Each drawn cell has its own configuration of kind analog, run in CI beside the whole mixer. Both pass DRC (the kit's KLayout deck and Magic's full rules) and LVS, and the planted layout fault `quad_gate_lo_phase` (one quad gate on the wrong LO phase) fails LVS.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Configuration |
|---|---|---|---|---|---|---|---|
CELLS

The crossings that the locked corners leave out were run once outside CI (`make crossings`), with their figures in doc/crossings.md. Every row holds there. The LO crossing target of 0.75 vdd is missed at ff, 1.71 V, 85 C (0.72 vdd), which stays in signoff/pending.

## Tools

The project needs ngspice, xschem, Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, python3 with numpy and pytest, GNU make, and the sign-off command `signoff`. `signoff run` judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Running it

On a fresh machine with the tools above:

```
python3 -m pip install -r requirements.txt && make bench BENCH=conv CORNER=tt
make check
```

The first line netlists every leaf cell from its schematic, draws the core with Magic and runs the whole circuit at tt with the core extracted, printing gain, power and the design figures. The second is the test command that CI runs through `.ci/run`: it builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. On a clean clone with 8 cores, `.ci/run` took 2 min 25 s (13.5 CPU minutes), most of it in the conv and nf transients and the 30 offset samples.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) and the xschemrc that points at the PDK |
| spice/ | `doubal.spice`, the hand-written top level |
| bench/ | ngspice testbenches, the noise figure bench and its estimator |
| layout/ | the Magic script that draws the quad and the Gm pair, and the script for their picture |
| signoff/ | the sign-off configurations (the whole mixer, and each drawn cell), the locked limits and the pending list |
| tests/ | unit tests, our own inputs in tests/cases/, patches of planted faults in tests/faults/ |
| doc/ | design review, noise estimate method, core layout and its picture, crossings, and notes on design failures |
