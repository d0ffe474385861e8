# The I/Q load pole first fell under 40 MHz at ss_cold

**Seen.** With 20 um MIM units from each load node to vdd (1.62 pF a node), iq_channel measured the IF pole at 39.5 MHz at ss_cold, under the 40 MHz that keeps the loss at 10.7 MHz small.

**Cause.** The caps to vdd, the switch drains, the buffer's coupling and the wiring estimate all load a node of 1.8 kohm, and at ss_cold the resistors are at their high corner.

**Fix.** 19.5 um units (1.54 pF a node) put the pole at 42.0 MHz at ss_cold and 51 to 65 MHz at the other corners, with the 2 f_LO ripple still at 29 to 46 mV. There is no cap across the load nodes, since it would count twice in the pole and does not filter the common-mode ripple.
