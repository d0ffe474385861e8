# Gm tail settled too late at ss_cold

**Seen.** In the first bias_start runs at ss_cold, on the schematic of the bias cell with stand-in loads, the Gm tail current was the last to settle, at 2.14 us with 25 uA in the vcm replica and 2.08 us with 50 uA, over the 2 us row.

**Cause.** vcm reaches the Gm gates through the 20 kohm gate resistors and must charge the 10 pF input caps there, and the tail current follows the gate common mode. A small replica current drives vcm weakly, so the gates lag.

**Fix.** The replica runs at 100 uA with a tenth of M1, 1 kohm for ten times RE and 2.5 kohm standing for 0.25 V of tail Vds, where 0.2 V was budgeted. With the real cells the tail now settles in 1.72 us at ss_cold (bias_start in the signoff run of the schematic netlists). A vcm filter cap was left out because it slowed the start-up further.
