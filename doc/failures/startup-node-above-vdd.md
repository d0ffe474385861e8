# Start-up node lifted above vdd when pd rises

**Seen.** In the first pd_bias runs of the schematic at ss_cold, the start-up node of `bias` reached 2.39 V on each rising edge of `pd` (vdd 1.71 V) and decayed only slowly, far past the 1.95 V of the device models.

**Cause.** With `pd` high the start-up node has no driver: MSP is off and MSN is off because core_n is pulled to vss. MSP is the weak pull-up of W 0.42 and L 10, so its gate holds a large channel charge, and when its gate rises with `pd` that charge is pushed into the small start-up node until the drain junction of MSP clamps it a diode above vdd.

**Fix.** MSD (W 1, L 0.5, gate on `pd`) holds the start-up node at vss while `pd` is high and takes that charge. When `pd` falls, MSP charges the node from vss and the kick fires within tens of ns. pd_bias prints `startup_peak_v`, 1.41 V at ff_hot on the extracted bias.
