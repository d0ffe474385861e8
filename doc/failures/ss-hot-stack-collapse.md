# The stack did not fit at ss_hot

**Seen.** The first cut read -1.56 dB of conversion gain at ss_hot (1.71 V, 85 C, res low) in conv on the schematic netlists, against 4.4 to 4.7 dB at the other corners. The load drop was 0.84 V, the W 20 um quad was in triode with 0.32 V across it at 1.1 mA, and the Gm devices were 76 mV under Vdsat.

**Cause.** The constant-gm current goes as 1/(mobility x RB^2). With the whole Gm current in the quad, the load drop goes as 1/(mobility x RB), 1.3 to 1.5 times typical at ss_hot. While the quad is in triode the Gm drain follows the load node down.

**Fix.** PMOS bleeders from `vbp` feed each Gm drain, and the quad and loads carry only a designed current, 16 Vsg/RREP, where Vsg is that of a diode of one bleeder finger and RREP is a res_high_po across it. The bleed is the rest of the Gm current (0.45 mA at tt, 0.19 mA at ss_cold, 0.76 mA at ss_hot in an operating point of bias, gm_pair and quad). The quad went to W 40 um and RL to 900 ohm. conv now reads 7.54 dB at tt and 7.60 dB at ss_hot (signoff sim of conv on the schematic netlists, one corner at a time).
