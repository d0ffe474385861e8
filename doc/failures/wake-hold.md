# Wake hold of the follower gates: three cuts before the IF common mode settled

The wake hold in `if_buffer` ties each follower gate to `vbuf` while `pd` is high and until a timer has run down after `pd` falls. The timer is a 1 pF MIM cap to vdd that MTP sets to vdd in power-down and MTN, a small mirror of `vbn`, runs down once the bias is up. Each cut below was run with pd_lo on schematic cells (bias with its stiff `vbuf`, `if_buffer`, and the limiter of the release without a power-down), so the supply current in power-down was not read.

**First cut: a pfet switch alone.** A 2 um pfet with its body on vdd left the gate 0.3 V under `vbuf` 0.3 us after `pd` fell at ss_cold. From 1.0 V to 1.2 V of source level its body effect leaves it almost no overdrive. Fix: a transmission gate, the nfet carrying the gate up from its power-down level.

**Second cut: the pfet's body on vdd.** With the transmission gate (pfet 8 um, nfet 4 um) the gate still sat 40 to 50 mV under `vbuf` while the load nodes fell at ss_cold, 1.0 to 1.4 us after `pd` fell, and kept that error when the hold ended. The IF common mode then took 1.52 us to come within 20 mV. The pfet's threshold with 0.6 V of body bias left it about 0.1 V of overdrive. Fix: each pfet in an n-well of its own tied to `vbuf`, its source, so it has no body effect.

**Third cut: a timer that ended too soon at ff_hot.** With MTN at W 0.42 L 0.5, then W 1 L 2 and L 3, the hold ended 0.38 to 0.57 us after `pd` fell at ff_hot, while the Gm gates were still charging through Rg and the load nodes were still falling. The gates followed the load nodes down by 0.1 to 0.17 V after the switch opened and came back with the 0.5 us of Rb Cc, so the IF common mode read 1.23 to 1.71 us at ff_hot. The timer runs at a fraction of the reference current, which is 2.2 times higher at ff_hot than at ss_cold, while the load nodes settle only about 1.5 times faster there. Fix: MTN at W 1 L 4, so the hold ends about 0.75 us after `pd` falls at ff_hot and 1.65 us at ss_cold. The IF common mode is within 20 mV of its final value during the hold itself once `vbuf` and the load nodes have settled, so the late end at ss_cold costs nothing there: pd_lo on schematic cells then read 0.76, 0.97, 0.77 and 0.59 us at tt, ss_cold, ss_hot and ff_hot. The long device moved the next logic column of the drawn cell out by its extra length.

While the hold charges the follower gates from their power-down level, the coupling caps kick the load nodes above vdd: 1.93 V at ff_hot (vdd 1.89 V) for about 0.1 us, within the 1.95 V of the kit's models.
