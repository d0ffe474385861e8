# Supply ramp stalls on the follower p-well junctions

**Seen.** With the p-well to deep n-well junction of each IF follower in the if_buffer schematic as the kit's plain pw2dn diode (sky130_fd_pr__model__parasitic__diode_pw2dn, 600 um^2 and 110 um, from the follower source to vdd), the bias_start ramp stopped with "timestep too small", or stopped making progress, between 50 and 190 ns, where vdd is below 0.35 V. A run that takes about 3 s without the junctions had not finished after 4 minutes. Second-order gear with the ramp started unpowered (uic) passed at tt but stalled at ss_hot, at ff_hot and with the start-up removed.

**Cause.** The plain card sets its series resistance as rs = 900e-12, a value per square metre, but the kit passes the area in square micrometres (600, not 600e-12). ngspice therefore puts 1.5e-12 ohm in series with the junction, a conductance of 6.7e11 S. Most likely the rounding error of the matrix solution across that conductance then injects currents of up to about 10 uA into the nodes that only capacitors hold early in the ramp. The follower outputs climb above vdd (0.49 V when vdd is 0.09 V at tt) until the time step collapses. The diode alone, between the ramp and 40 fF to ground, climbs the same way and stops at 110 ns. The fault follows rs alone, because the same ramp with rs = 0, or with rs scaled to the area as given (1.5 ohm), runs cleanly in 0.5 s. At normal bias (conv) the follower outputs are driven, and the error is too small to see. Note that the kit's res_iso_pw carries the same card, so it will behave alike on a node that only capacitors hold.

## Attempts

Every bias_start result below comes from `signoff sim signoff/doubal.toml bias_start --corner C` at the project root. The runs without the start-up use the same command in a copy of the project with tests/faults/no_startup.patch applied (`patch -p1`). We stopped a run that had not ended after 4 minutes, and give the simulated time that its run.sp reached in a 150 s rerun with signoff's start-up file less `set norefvalue`, which shows ngspice's progress.

| Attempt | Junction | bias_start deck |
|---|---|---|
| 1 | kit's plain pw2dn card | `.option method=gear maxord=2` and `tran 2n 4u 0 0.5n` (10 times smaller maximum step), ramp unchanged |
| 2 | kit's plain pw2dn card | `.option klu`, steps unchanged |
| 3 | kit's RF card sky130_fd_pr__model__parasitic__rf_diode_pw2dn, read from the kit's ngspice tree | unchanged |

The RF card holds the same junction with no internal series resistance (the kit's pw2dn_noresistor card) behind the well resistances that the kit gives, 123 ohm and 69 ohm at tt for 600 um^2 and 110 um.

| Corner | 1, with start-up | 1, without | 2, with start-up | 2, without | 3, with start-up | 3, without |
|---|---|---|---|---|---|---|
| tt | stalled at 142 ns | stalled at 166 ns | timestep too small at 94 ns | stalled at 95 ns | pass, 1.38 us, 25.5 uA | ran, 3.7e-6 uA |
| ss_cold | stalled at 161 ns | stalled at 149 ns | DC sweep failed at 34 mV, ramp stalled at 92 ns | DC sweep failed at 34 mV, ramp stalled at 93 ns | pass, 1.72 us, 17.0 uA | ran, 8.9e-9 uA |
| ss_hot | stalled at 156 ns | stalled at 137 ns | stalled at 56 ns | stalled at 55 ns | pass, 1.35 us, 37.4 uA | ran, 4.7e-5 uA |
| ff_hot | timestep too small at 110 ns | stalled at 66 ns | stalled at 185 ns | stalled at 185 ns | pass, 1.14 us, 37.6 uA | ran, 9.9e-5 uA |

For attempt 3 the figures are the settling time and the least reference current. Without the start-up every corner ends in the zero-current state, as it should. Attempt 3 also ran conv at every corner (`signoff sim signoff/doubal.toml conv --corner tt,ss_cold,ss_hot,ff_hot -j 2`). `signoff run signoff/doubal.toml --only faults -j 2` passed, with no_startup caught by bias_no_zero_state at all four corners, and its clean run of every bench at every corner completed.

## Fix

Attempt 3 is in the if_buffer schematic. A code block includes the two cards from the kit's ngspice tree, because the corner library that signoff loads has neither the RF card nor the two junction multipliers that it uses. The area multiplier is 0.982 times the corner library's p-well factor (sw_func_pw_dnw_cj), which gives the kit's own tt, ss and ff values (0.982, 1.189 and 0.774). The perimeter multiplier stays at its tt value of 0.96304, since it only scales the resistance of the card's perimeter branch, whose junction area is 1e-18 um^2. The RF card therefore has no sidewall capacitance, 0.23 pF a follower at 0 V against 0.27 pF in the plain card. bias_start keeps the default trapezoidal integration and its own operating point.

The junctions moved these figures, before and after:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Conversion gain (dB, conv) | 7.5369 / 7.5404 | 7.3246 / 7.3288 | 7.5339 / 7.5391 | 7.4662 / 7.4692 |
| Sink headroom above Vdsat (V, conv) | 0.3531 / 0.3575 | 0.1578 / 0.1610 | 0.3254 / 0.3322 | 0.5147 / 0.5198 |
| Reference settling (us, bias_start) | 0.9089 / 0.9081 | 0.9231 / 0.9225 | 0.9062 / 0.9058 | 0.9136 / 0.9128 |

The bias settling row and the reference current did not move, and the supply power moved by 0.0001 mW. The noise figure moved by 0.0001 dB at ss_hot and the offset sigma from 3.7078 to 3.7081 mV.
