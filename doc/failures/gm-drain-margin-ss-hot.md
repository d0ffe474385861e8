# Gm drain margin under 0.1 V at ss_hot after the bleeders

**Seen.** With the bleeders and the designed quad current in, conv at ss_hot read a least Gm drain margin above Vdsat of 0.087 V against the 0.1 V target (signoff sim of conv on the schematic netlists). Between LO edges the margin was 0.15 to 0.17 V. It fell by about 0.06 V at each crossing of the quad gates, which cross at 0.79 vdd there.

**Cause.** The vcm replica held the tail at 0.335 V at ss_hot, 0.155 V above the tail's Vdsat, because its resistor scales the tail voltage with the hot, res-low current. The Gm source sat that much higher than it needed to.

**Fix.** The replica's tail resistor RTL went from L 7.0 um to 6.0 um, so the tail holds about 0.29 V at ss_hot and 0.17 V at ss_cold. The margin at ss_hot is 0.126 V, and bias_start at ss_cold still settles in 1.76 us (signoff sim of conv at ss_hot and bias_start at ss_cold). Widening the quad to W 60 um would have given about 24 mV more, and raising RREP by a fifth about 11 mV (operating points of a scratch deck).
