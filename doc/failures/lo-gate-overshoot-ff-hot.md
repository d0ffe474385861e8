# Quad gates above 1.95 V at ff_hot

**Seen.** In the whole mixer (conv's window, 1.2 to 1.57 us, -40 dBm tone) at ff_hot, `lo_gate_p` and `lo_gate_n` peaked at 1.954 V on every LO edge with vdd at 1.889 V on the pins, past the 1.95 V to which the kit's 1.8 V models hold. The other corners peaked at 1.891 V (tt), 1.820 V (ss_cold) and 1.803 V (ss_hot).

**Cause.** The output stages are skewed, so the rising gate turns on its switches while the other gate is still high and its MP4 is turning off. The kick of the rising gate (through the latch, the Gm drain and the quad's gate capacitance) and the Miller kick of o3 through MP4 then push the high gate over the rail until MN4 and the latch NMOS pull it down. On lo_limiter_crossing at ff_hot the latch shrunk to nothing raised the peak by 7 mV, and a weaker MP3 or a stronger MN4 alone cut it by 5 to 8 mV but moved the duty by 0.3 to 0.4 %.

**Fix.** MP4 is 96 um (nf 16) and MN4 12 um in both chains. The stronger pull-up holds the high gate, and the stronger pull-down catches the kick sooner, so the skew and the duty stay where they were. With the drawn cell (merged extraction, pd tied to vss) the peaks read 1.879 V (tt), 1.830 V (ss_cold), 1.794 V (ss_hot) and 1.947 V (ff_hot), and the least levels -24, -33, -25 and -16 mV. The margin at ff_hot is 3 mV, so the row that holds the peak at 1.95 V will be close there. The limiter draws about 6 % more current (0.82 mA at tt).
