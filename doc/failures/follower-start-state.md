# Follower gates start from the wrong level in a transient

**Seen.** A scratch transient of the schematic netlists at tt, with an ideal LO that held both quad gates low at time zero, started with the load nodes at vdd. Once the LO ran, the load nodes fell by 0.6 V and, through the 5 pF coupling caps, took the follower gates with them. The follower outputs fell to 0.16 V, the sinks left saturation and the gain read 2.7 dB instead of 3.9 dB.

**Cause.** The followers are AC-coupled with Rb Cc = 0.5 us, so any difference between the operating point at time zero and the running state of the load nodes shifts the follower gates, and it decays only with that time constant.

**Fix.** The conv bench lets 1.2 us pass, more than two time constants, before its Fourier window. The circuit itself needs no change, because a real supply ramp is far slower than Rb Cc.
