# LO crossing fell under 0.75 vdd at ss_hot

**Seen.** In lo_start on the limiter schematic, with the last inverter's pull-up at 40 um, the quad gates crossed at 0.737 vdd at ss_hot. Skewing the second stage as well raised the crossing to 0.95 but moved the duty to 54 %.

**Cause.** At ss_hot the slow PMOS rises no faster than the NMOS falls, so the skew of the last stage alone barely lifts the crossing. Skew in an early stage moves its trip point and with it the duty.

**Fix.** Only the third and last stages are skewed, and the last pull-up is 48 um. The crossing is 0.78 vdd at ss_hot and 0.87 at tt, with the duty at 52 % (lo_start and conv in the signoff run of the schematic netlists).
