# Gm pair lost 13 % of its transconductance into the quad

**Seen.** In a scratch ngspice deck of the schematic netlists of rf_input, gm_pair, quad and if_buffer at tt, with an ideal LO (40 ps gate pulses) and an ideal bias (vcm at 1.03 V), the load nodes moved 2.99 V per volt of RF EMF at 10.7 MHz where gm/(1 + (gm + gmb) RE) x RL predicted 3.4. The Gm drains moved almost 0.9 V per volt, so the quad input was not the low impedance that the budget assumed.

**Cause.** At L = 0.15 um and 0.5 V of drain-source voltage the Gm device had gds near 0.95 mS, an ro of only 1.05 kohm. The conducting quad device looks like about 190 ohm from its source (gm 6.4 mS, gmb 0.6 mS, gds 0.66 mS against RL), so the pair's own output conductance took a part of the signal current.

**Fix.** M1 and M2 are now L = 0.25 um and W = 200 um (20 fingers of 10 um). gds fell to about 0.3 mS and the load swing rose by 0.8 dB in the same scratch deck. gm/I is near 16 /V at 0.9 mA, a little above the 15 /V target, so the IIP3 at ss_cold must be watched when the model comes. The gate load rose to about 0.5 pF, which costs 0.2 dB against the 10 pF input caps.
