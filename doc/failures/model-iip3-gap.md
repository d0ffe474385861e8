# Model IIP3 better than the transistors'

**Seen.** At tt the model read IIP3 +1.0 dBm (model bench at f02f8d7) while a two-tone transient of the whole mixer with the core extracted read -3.4 dBm (`make two_tone`, doc/two_tone.md). IM3 at the IF was -53.2 dBc at -30 dBm a tone on transistors against -62 dBc in the model.

**Cause.** The model's only nonlinearity is the Gm pair's DC law, and that law is right: the front end driven by two tones at 5.0 and 5.2 MHz with the quad gates held gives -61.7 dBc, as the fit does. Scratch runs at tt (two tones on a 200 kHz grid that fits the 5 us window at the IF and at the RF) split the rest into two parts of about equal size that add in phase:

| Part | IM3 (dBc), extracted core | How it was found |
|---|---|---|
| Gm pair's DC law | -61.8 | DC sweep and fit, and the 5 MHz two-tone |
| Front end at 433.92 MHz | -59.6 at the quad outputs | the same two-tone at the RF with the quad gates held and the load nodes AC-grounded. The quad source voltage carries -45 dBc of IM3 because the switch's 1/gm follows the signal current, and the source-node capacitance turns it into lost current. |
| IF buffer | about -60 of its own | the buffer alone, replaying the quad-output waveform of the whole-mixer run with its parts masked. With the IF alone it makes -72 dBc. The rest comes from the LO+RF sum product at 857 MHz, which sits only 9 dB under the IF tones at the quad outputs and which the followers must drive into the 2 pF of the load, where their Vgs bends. Without the 2 pF the buffer is back at -71 dBc. |

The phasor sum of the parts is -53.7 dBc against -53.2 dBc on transistors. A DC sweep and an IF-only buffer can see neither the RF term nor the sum-product term.

**Fix.** In the circuit, 1 pF across the load nodes at the buffer's input (CF in `if_buffer`, a MIM cap of 22 x 22 um) shunts the sum product. With it the transistor IIP3 at tt is -1.36 dBm at -30 dBm a tone and -1.30 dBm at -36 dBm (IM3 -57.3 dBc, two_tone bench at ed8d268, core extracted), for 0.02 to 0.12 dB of gain over the corners. The model keeps the DC law alone and stays 2.3 dB optimistic at tt, by the front-end term and what is left of the buffer's. To follow them it would need a buffer law driven by its own quad-output waveform, the load impedance at 857 MHz, and a complex a3 from a front-end two-tone at the RF. These were not built, because both figures stand well above the -8 dBm limit.
