# Drawn bias settles in 1.81 us at ss_cold

**Seen.** With the bias drawn and simulated from its merged extraction, bias_start read 1.458, 1.808, 1.448 and 1.198 us at tt, ss_cold, ss_hot and ff_hot. The locked row (2 us) holds, but the design target of 1.5 us at every corner is missed at ss_cold. With `rf_input` and `if_buffer` drawn as well, the `.ci/run` at 7336ed2 read 1.49, 1.85, 1.47 and 1.23 us. The schematic bias without its wire-load estimates read 1.75 us there, so the drawn wiring costs about 0.05 us.

**Cause.** The Gm tail current is always the last to settle, and it follows the Gm gates. The gates charge from `vcm` through Rg (20 kohm) into Cin (10 pF), a time constant near 230 ns, and they only start once the core of the bias has started. At ss_cold that happens near 0.78 us, when vdd is about 1.3 V, because `core_n` floats to about 0.5 V on the leakage of MP1 during the ramp, which turns MSN on against the weak pull-up MSP and holds the start-up node near 0.25 V. `vcm` also sags while it fills the gates, since the charging current (up to about 35 uA) is comparable to the 68 uA of MP4 and `vcm` has about 4 kohm of source impedance. The reference itself settles by 0.96 us at every corner.

## Attempts

Each attempt was run with `signoff sim` of bias_start at the four corners on a copy of signoff/doubal.toml with the drawn bias extracted (merged fingers), gm_pair and quad extracted and the other cells as schematics. Every other bias_start figure (reference, tail, sink and bleeder currents, start-up current at the end) stayed as in the base run.

| Change | tt | ss_cold | ss_hot | ff_hot | Bias current at tt |
|---|---|---|---|---|---|
| none (drawn bias) | 1.458 | 1.808 | 1.448 | 1.198 | 261 uA |
| 1. vcm branch doubled (MP4 W 320 nf 32, MRC W 40 nf 4, RRE and RTL halved) | 1.347 | 1.643 | 1.343 | 1.123 | 358 uA |
| 2. MSP at L 5 in place of 10, so the start-up wins the leakage race sooner | 1.407 | 1.768 | 1.387 | 1.153 | 262 uA |
| 3. both together | 1.292 | 1.597 | 1.282 | 1.077 | 359 uA |

Settling times are in us. A vcm branch four times as strong, which makes `vcm` nearly stiff, still read 1.567 us at ss_cold, so the floor is the gate RC after the late start, not the bias. Attempts 1 and 3 also break the 0.3 mA budget of the bias and its replicas.

## Outcome

The bias stays as signed off. Halving Rg in `rf_input` read 1.4925 us at ss_cold in a scratch run, but it doubles the gate resistors' noise at the IF and moves the input high-pass, so it was not taken. The 1.5 us target stays open in signoff/pending with its best figure, and the locked 2 us row holds at every corner with 0.15 us of margin at ss_cold.
