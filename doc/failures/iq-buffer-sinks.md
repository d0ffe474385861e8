# The first if_buffer_iq sinks were too weak at ss_cold

**Seen.** The first sizing of the sinks (a 15.6 kohm res_high_po into a 1:10 mirror) gave 0.68 mA at tt and 0.535 mA at ss_cold. Under the -18 dBm tone at ss_cold the falling follower dropped to 0.038 mA, and the compression read 0.63 dB in `iq_channel` with bench pulses.

**Cause.** The sink current is vdd less the diode's Vgs over res_high_po, which loses about 21 % at ss_cold: vdd is lower, Vgs is higher and the resistor is at its high corner.

**Fix.** The reference resistor went to about 24 kohm into a 1:20 mirror, which gives 0.89 mA at tt and 0.71 mA at ss_cold, 1.54 times the 0.46 mA peak load current there. The buffers now draw 6.7 mW at tt against the plan's 5.4 mW, within the 15 mW of the power row.
