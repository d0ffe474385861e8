# Limiter leakage in power-down at ff_hot

**Seen.** With `pd` high and the LO running at -5 dBm, the drawn limiter (merged extraction, driving the quad) draws 14.8 nA at tt, 0.87 nA at ss_cold and 4.23 uA at ff_hot, read as the average supply current of a transient from 1 to 2.9 us after `pd` rose. The aim at ff_hot was about 3 uA, a third of the mixer's 10 uA.

**Cause.** The two chains park in opposite states, so one output is low and its output PMOS (MP4, 96 um) is off with the whole supply across it. At ff_hot and 85 C a pfet_01v8 of L 0.15 leaks 35.8 nA for each um of width at Vgs 0 and Vds 1.89 V, against 3 pA for the nfet_01v8, so MP4 alone leaks 3.1 uA. The other PMOS that stand off the supply (MP3 of the chain whose output is high, the header of the chain that parks low, MP2 and MPX of the other chain and the two pd_b inverters, 42 um in all) add about 1.1 uA. Even the 84 um MP4 of the cell before would leak 3.0 uA.

**Outcome.** Not fixed. Parking both outputs high would turn both MP4 on and leave only 67 um of PMOS off (about 2.4 uA), but then both latch NMOS conduct against them, so the latch would need a switch of its own in series, inside the path that sets the duty at ss_cold. A longer header would save at most 0.5 uA. The limiter's 4.2 uA leaves 5.8 uA of the mixer's 10 uA at ff_hot for the other cells.
