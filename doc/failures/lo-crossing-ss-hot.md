# LO crossing fell under 0.75 vdd at ss_hot

**Seen.** In lo_start on the limiter schematic, with the last inverter's pull-up at 40 um, the quad gates crossed at 0.737 vdd at ss_hot. Skewing the second stage as well raised the crossing to 0.95 but moved the duty to 54 %.

**Cause.** At ss_hot the slow PMOS rises no faster than the NMOS falls, so the skew of the last stage alone barely lifts the crossing. Skew in an early stage moves its trip point and with it the duty.

**Fix.** Only the third and last stages are skewed. With the first 20 um quad the last pull-up was 48 um and the crossing 0.78 vdd at ss_hot. For the 40 um quad the last stage went to 96 um over 10 um and the third to 18 um over 6 um, which put the crossing at 0.83 vdd at ss_hot, 0.91 at tt and 0.79 at ff_hot, with the duty at 52 % (signoff sim of lo_start at the four corners, quad schematic).
