# Doubal: double-balanced CMOS downconversion mixer, SKY130

Doubal converts a 433.92 MHz ISM-band signal to a 10.7 MHz IF with a 423.22 MHz low-side LO. It is a Gilbert cell carried over to 1.8 V NMOS: a resistively degenerated Gm pair, an NMOS switching quad with res_high_po loads, an inverter-chain LO limiter that drives the quad rail to rail, AC-coupled source followers in deep n-well at the IF behind 1 pF across the load nodes, and a constant-gm bias with its start-up. The IP draws 9.1 mW at the typical corner, gives 7.2 to 7.5 dB of conversion gain from the source EMF over process, supply and temperature, and has a DSB noise figure estimate of 8.2 to 9.3 dB from 200 ohm. All six cells are drawn, and every figure below is simulated on their extracted layouts.

## Block diagram

```
                      vdd
                  RL   |   RL
  lo_p --+------------+--------+        mix_p   +-----------+  if_p
  lo_n --| lo_limiter | lo_gate| quad   ------->| if_buffer |--------+
         +------------+ ------>| 4 nfet mix_n   | AC in,    |  if_n  | 1 kohm || 2 pF
                               +--+---+ ------->| DNW SF    |--------+
                           gm_p   ^   ^ gm_n    +-----------+
                                  |   |               ^ vbn, vbuf
  rf_p --+----------+   gate_p  +-+---+--------+      |
  rf_n --| rf_input |---------->| gm_pair      |      |
         | Cin, Rg  |   gate_n  | M1 M2 RE tail|      |
         +----------+           | bleeders MB  |      |
                                +--------------+      |
              ^ vcm                   ^ vbn, vbp      |
         +----+-----------------------+---------------+--+
         | bias (beta multiplier, start-up, replicas)    |
         +-----------------------------------------------+
```

## Pins

| Pin | Direction | Function | Notes |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | 9.1 mW at tt with the LO running |
| vss | ground | substrate and ground | |
| rf_p, rf_n | input | RF, differential | AC-coupled by 10 pF MIM caps; the gates sit at vcm behind 20 kohm. Not matched: the input is high impedance and the gain is taken from the EMF of a 200 ohm differential source. |
| lo_p, lo_n | input | LO, differential | -5 dBm from 100 ohm differential at 423.22 MHz (0.503 V peak EMF), -15 to +5 dBm. AC-coupled into a self-biased first inverter. |
| if_p, if_n | output | IF, differential | Source followers. The DC level is 0.42 V (ss_cold) to 0.73 V (ff_hot), 0.56 V at tt. Specified into 1 kohm in parallel with 2 pF, differential, with no DC path. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | | 433.92 | | MHz |
| LO frequency (low side) | | 423.22 | | MHz |
| LO level, available from 100 ohm differential | -15 | -5 | +5 | dBm |
| IF load, differential | | 1 kohm in parallel with 2 pF | | |

The LO range is the one over which every row that was run holds at the four locked corners. It comes from the LO range run (doc/lo_range.md), which ran lo_start, conv and nf at -15, -10, 0 and +5 dBm at each corner, with all six cells drawn and extracted (work tree of commit b6dc89a). Gain, power at tt, the noise figure estimate, LO settling, the Gm drain margin and compression hold over the whole range. The quad gate crossing holds its 0.75 vdd design target from -10 dBm up. At -15 dBm it falls to 0.705 vdd at ss_cold, where the rows still hold but the quad switches more softly, so -10 dBm or more is the recommended level. The offset and the model were run at -5 dBm only.

The supply with the LO absent is higher than with it running: with no LO the limiter rests at its trip points. The design review recorded 11.4 mW at tt and 21.1 mW at ff_hot for the release (F3 of the review). That run was not repeated with the drawn limiter.

## Electrical characteristics

Min, typ and max are taken over the four locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and caps high), ss_hot (ss, 1.71 V, 85 C, resistors low, caps high) and ff_hot (ff, 1.89 V, 85 C, resistors and caps low). Typ is tt. Unless the Source column says otherwise, every figure comes from one `.ci/run` on a clean clone of commit 7336ed2, whose `signoff run signoff/doubal.toml` ended SIGNOFF PASS, with all six cells simulated from their extracted layouts (Magic, capacitance only, fingers merged back into the schematic's devices, doc/extraction.md). Each row gives the bench that printed it.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, source EMF to IF load, -40 dBm | 7.20 | 7.41 | 7.54 | dB | at least 4 | extracted, conv |
| DSB noise figure estimate from 200 ohm | 8.18 | 8.89 | 9.32 | dB | at most 14 (11 at tt) | extracted, nf (estimate) |
| IIP3, each of two tones 200 kHz apart, available from 200 ohm | -1.09 | 0.91 | 2.27 | dBm | at least -8 | model, model bench |
| IIP3 on transistors at tt, two tones at -30 and -36 dBm | | -1.3 | | dBm | | core extracted, other cells schematic, two_tone bench at ed8d268 |
| Model gain against the transistors, magnitude | 0.16 | 0.25 | 0.28 | dB | at most 0.5 | model and extracted, model bench |
| Gain compression at -18 dBm available | 0.13 | 0.19 | 0.31 | dB | at most 1 (own) | extracted, conv |
| Supply power with the LO running | 6.29 | 9.13 | 13.56 | mW | at most 12 at tt | extracted, conv |
| IF output offset, sigma of 30 mismatch samples, tt | | 4.37 | | mV | at most 10 | extracted, offset |
| Bias settling after a 1 us supply ramp | 1.23 | 1.49 | 1.85 | us | at most 2 | extracted, bias_start |
| Bias reference current, least of three starts | 16.9 | 25.3 | 37.3 | uA | at least 1 | extracted, bias_start |
| LO limiter settling to full swing and 45 to 55 % duty | 0.90 | 0.90 | 0.90 | us | at most 2 | extracted, lo_start |
| LO duty at the quad gates (out_p) | 51.9 | 52.1 | 52.8 | % | 45 to 55 | extracted, lo_start |
| Phase margin of the self-biased limiter stage | 82.7 | 87.6 | 92.5 | deg | at least 60 | extracted, lo_loop |
| Quad gate crossing, fraction of vdd | 0.85 | 0.88 | 0.90 | | 0.75 (target) | extracted, conv |
| Least Gm drain margin above Vdsat, -40 dBm | 0.153 | 0.408 | 0.408 | V | at least 0.1 (own) | extracted, conv |

Power is limited at tt only, and the ff_hot figure (13.56 mW) is no miss. The drawn limiter draws about 0.13 mA more than its schematic did at tt (its own crossing bench, run on both netlists while it was drawn), from its wiring, which is most of the 0.2 mW that the tt power rose by against the release. At the three crossings of the ranges that the locked corners leave out (doc/crossings.md, run with only the core drawn) every row held, and the quad gates crossed at 0.72 vdd at ff, 1.71 V, 85 C, under the 0.75 vdd design target. The crossings were not run again with the six cells drawn.

## What changed from the bipolar Gilbert cell

**Stack headroom.** A bipolar cell stacks two Vbe and a tail on a supply of 3 V or more. Here the stack is a tail, the degenerated pair, the quad and the loads on 1.71 V at the slow corners. We run the pair at a modest overdrive, hold the quad gates at the rail while they conduct and keep the load drop near 0.5 V at every corner. The quad's gate is at vdd, so the Gm drain sits one quad Vgs (with body effect) under vdd, whatever the load does. The least Gm drain margin above Vdsat is 0.15 V at ss_hot with a -40 dBm tone and 0.05 V with -18 dBm, the tightest point of the design.

**Transconductance law.** A bipolar pair follows tanh(v/2Vt) and is linearised by emitter degeneration. The MOS pair at L 0.25 um is partly velocity saturated and runs near gm/I of 16 /V at tt (20.5 at ss_cold, where constant-gm bias pushes it toward weak inversion). Degeneration by 100 ohm a leg ((gm + gmb) RE near 1.8) sets Geff near 5.5 mS at every corner and makes the pair's IIP3 the model's -1.1 to +2.4 dBm.

**Hard switching.** A bipolar quad switches over a few Vt. A MOS quad needs a large differential gate swing to steer fully, and while it is part-way the switching pair adds its noise to the IF. The limiter therefore drives the quad rail to rail with 49 to 74 ps edges and its two outputs crossing high (0.84 to 0.90 vdd), so the steering of the quad takes 15 to 17 ps of each half period (model bench) and its noise share stays at 8 to 10 % of the output noise (nf).

**Bleeders and a designed quad current.** The pair's 2 mA would drop too much across 900 ohm loads. PMOS bleeders feed part of it straight into the Gm drains, and the quad carries a designed current set as 16 Vsg of a bleeder replica over a res_high_po (0.53 mA at tt, 0.48 to 0.68 mA over the corners, model bench). The bleed is the rest of the tail current, least at ss_cold (0.19 mA each side) where the tail is least, so the quad never runs dry under a -18 dBm tone (least quad current 0.12 to 0.24 mA between LO edges, compression bench).

## Noise figure estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate. The nf bench takes the quad gate voltages at 256 phases of one LO period from a transient of the whole mixer, freezes each phase as DC gate drives, and runs an ac and a noise analysis at 10.7 MHz at each. The conversion gain comes from the first Fourier coefficient of the 256 transfers and the output noise from their time average, with each generator ahead of the quad scaled from its density at 10.7 MHz to that at 433.92 MHz. The figure that the row takes is the larger of F referred to the frozen-phase gain and F referred to the transient gain. It counts the source noise in the LO harmonic bands as added noise, as if there were no input filter, and it keeps the quad's flicker at its 10.7 MHz value, which overstates it. doc/noise_estimate.md gives the method and its tests (the 2/pi gain of an ideal switch and the 8/pi^2 share of its first harmonic). At tt the Gm pair with its bleeders makes 68 % of the output noise, the source 17 %, the quad with its loads 8 % and the followers 7 %. The phase count is chosen so that where the grid falls on the LO edges moves the figure by less than 0.05 dB, and a check of the source term against transient runs on the LO harmonic bands shows the estimate on the safe side by 0.09 dB (doc/noise_estimate.md).

## Real-number model

model/doubal.sv is a SystemVerilog real-number model of the mixer, run by Icarus Verilog. The model bench (`bench/model.py`) builds its parameters at each corner from block runs on the same netlists as the other benches, and compares its gain with its own transistor transient:

| Parameter | From | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Input network gain (EMF to gates) at 433.92 MHz | ac of rf_input loaded by gm_pair | 0.962 | 0.966 | 0.964 | 0.957 |
| Gm fit a1 (mS) | DC sweep of gm_pair into the held quad and RL | 5.33 | 4.74 | 5.98 | 6.06 |
| Gm fit a3 (mA/V^3) | same | -3.85 | -5.37 | -4.52 | -3.22 |
| Gm fit a5 (mA/V^5) | same | -17.8 | -23.2 | -68.3 | -22.7 |
| Quad steering edge (ps) and duty | whole-mixer transient | 16.1, 0.500 | 16.1, 0.500 | 16.4, 0.500 | 15.5, 0.500 |
| RL (ohm a side) and its pole (MHz) | ac of the held quad with if_buffer | 892, 74 | 992, 60 | 781, 76 | 777, 94 |
| Buffer gain at 10.7 MHz | same run | 0.838 | 0.827 | 0.855 | 0.847 |
| Model gain (dB) | Icarus, one tone at -40 dBm | 7.66 | 7.44 | 7.71 | 7.66 |
| Transistor gain (dB) | whole-mixer transient | 7.42 | 7.21 | 7.54 | 7.38 |

The fit is an odd fifth-order polynomial over +/-53 mV, 1.1 times the peak gate voltage of the two -34 dBm tones, and its rms misfit is under 1e-5 % of full scale at every corner. The load pole sits near 60 to 94 MHz because CF (1 pF across the load nodes) is part of the load. The model reads 0.16 to 0.28 dB more gain than the transistors, because it leaves out the RF current that the quad's source node draws at 433.92 MHz and the charge that moves at each LO crossing (the frozen-phase gain of the nf bench stands 0.2 to 0.4 dB above the transient gain for the same reason).

The model's IIP3 (+0.9 dBm at tt) is about 2.2 dB better than the transistors' (-1.3 dBm at tt, two_tone bench with only the core drawn, doc/two_tone.md). The model's only nonlinearity is the Gm pair's DC law. On transistors the quad's source node adds a term at the RF, and the followers add one because they drive the LO+RF sum product at 857 MHz into the 2 pF of the load. CF takes most of the second term away, which moved the transistor IIP3 from -3.4 to -1.3 dBm. doc/failures/model-iip3-gap.md gives the runs that split the terms. Both figures are well above the -8 dBm limit.

## Plots

The plots are made by `make plots` (doc/plots.py) from the outputs of the `.ci/run` at 7336ed2 named above, copied into build/signoff/doubal.

![IF spectrum at tt](if_spectrum.png)

![Gain and noise figure estimate over the corners](gain_noise_corners.png)

![LO at the quad gates and the quad's steering at tt](lo_gates.png)

![Shares of the output noise in the NF estimate](noise_shares.png)

![Model two-tone test at tt with its IIP3 extrapolation](two_tone.png)

## Layout

All six cells are drawn with the PDK's device generators in Magic, one script a cell (doc/layout.md). Each passes DRC (KLayout and Magic) and LVS in its own configuration, and every whole-mixer bench simulates all six extracted. The cells are not yet placed and wired as one macro.

| Cell | Width (um) | Height (um) | Area (um2) | Matching |
|---|---|---|---|---|
| rf_input | 137.3 | 102.0 | 13995 | the two Cin blocks (six MIM units each) mirrored, Rg between them |
| gm_pair | 39.3 | 49.8 | 1955 | M1 and M2 A B B A with end dummies, bleeders A B B A, RE units A B B A |
| quad | 43.3 | 31.3 | 1352 | 2 x 4 common centroid of split halves, RL as D A B B A D |
| if_buffer | 137.5 | 116.6 | 16032 | followers in mirrored deep n-wells, sinks A B B A, caps and resistors mirrored |
| lo_limiter | 57.0 | 43.6 | 2485 | the two chains mirrored about a vdd strap, outputs at equal length on the quad's side |
| bias | 52.3 | 82.9 | 4329 | RB in 5.73 um units with end dummies, PMOS mirror interdigitated in one row, MN1 between halves of MN2 |

The cells add up to about 40,100 um2. The MIM caps of `rf_input` and `if_buffer` take most of it.

![The six cells, placed roughly as in the macro's floorplan](cells_layout.png)
