# The least quad current read zero at the LO crossings

**Seen.** The first version of the quad current figure in conv read 0.008 mA at tt and 0.0075 mA at ss_hot, although each side of the quad carries 0.54 to 0.71 mA between LO edges.

**Cause.** At each crossing the quad source falls by about 0.25 V within 50 ps and rises again, so the charge of the Gm drain node moves through the Gm device instead of the quad for a moment. The figure took the least of the summed device currents over the whole window, crossings included, so it saw this node charge and not the RF swing that it is meant to judge.

**Fix.** conv and compression take the least quad current only while the two quad gates are more than 0.9 vdd apart. In a waveform dump of conv at ss_hot the least was 0.13 mA with a 0.5 vdd threshold and 0.61 mA with 0.9 vdd, against 0.66 to 0.73 mA between edges.
