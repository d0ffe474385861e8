# Doubal: double-balanced CMOS downconversion mixer, SKY130

Doubal converts a 433.92 MHz ISM-band signal to a 10.7 MHz IF with a 423.22 MHz low-side LO. It is a Gilbert cell carried over to 1.8 V NMOS: a resistively degenerated Gm pair, an NMOS switching quad with res_high_po loads, an inverter-chain LO limiter that drives the quad rail to rail, AC-coupled source followers in deep n-well at the IF behind 1 pF across the load nodes, and a constant-gm bias with its start-up. The IP draws 9.4 mW at the typical corner, gives 7.2 to 7.5 dB of conversion gain from the source EMF over process, supply and temperature, and has a DSB noise figure estimate of 8.2 to 9.3 dB from 200 ohm. A power-down input turns it off to 14 nA at tt, and it is back within 2 us of waking. All six cells are drawn and placed as one 184.6 um by 316.6 um macro, and every figure below is simulated on their extracted layouts. The I/Q pair `doubal_iq`, which shares the front end, has its own section at the end.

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
| vdd | supply | 1.71 to 1.89 V | 9.4 mW at tt with the LO running |
| vss | ground | substrate and ground | |
| pd | input | power-down, active high | CMOS level in the vdd domain. High turns every current off (14 nA at tt, 4.3 uA at ff_hot); after it falls the LO and the IF common mode are back within 2 us (section Power-down). Tie to vss if unused. |
| rf_p, rf_n | input | RF, differential | AC-coupled by 10 pF MIM caps; the gates sit at vcm behind 20 kohm. Not matched: the input is high impedance and the gain is taken from the EMF of a 200 ohm differential source. |
| lo_p, lo_n | input | LO, differential | -5 dBm from 100 ohm differential at 423.22 MHz (0.503 V peak EMF), -5 to +5 dBm. AC-coupled into a self-biased first inverter. |
| if_p, if_n | output | IF, differential | Source followers. The DC level is 0.42 V (ss_cold) to 0.73 V (ff_hot), 0.56 V at tt. Specified into 1 kohm in parallel with 2 pF, differential, with no DC path. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | | 433.92 | | MHz |
| LO frequency (low side) | | 423.22 | | MHz |
| LO level, available from 100 ohm differential | -5 | -5 | +5 | dBm |
| IF load, differential | | 1 kohm in parallel with 2 pF | | |

The LO range starts at -5 dBm, the lowest level that was run under mismatch (lo_start's 30 samples at tt in CI, and at ss_cold outside CI). From -15 to +5 dBm every row that was run holds at the four locked corners on the nominal circuit only. That comes from the LO range run (doc/lo_range.md), which ran lo_start, conv and nf at -15, -10, 0 and +5 dBm at each corner with all six cells drawn and extracted, on the limiter before its power-down switches (work tree of commit b6dc89a). Gain, power at tt, the noise figure estimate, LO settling, the Gm drain margin and compression held over that range. The limiter with its power-down switches and stronger output stage was run again at -15 dBm (work tree of commit 8cb8156): lo_start reads a quad gate crossing of 0.81 to 0.90 vdd and a duty of 51.7 to 52.9 % at the four corners, and conv at ss_cold reads 7.19 dB of gain and a crossing of 0.835 vdd, so on the nominal circuit the crossing holds its 0.75 vdd design target at -15 dBm. Under mismatch at ss_cold, -15 dBm fails. In most samples the LO duty at the quad gates leaves 45 to 55 %, the two gates can be low at once, and some samples read less than 4 dB of conversion gain. The first stage then swings too little for the trip offsets of the later stages (doc/failures/lo-weak-input-duty.md). At -20 dBm the duty of the nominal circuit at ss_cold reaches 62.8 % and lo_start no longer settles. The +5 dBm end was run on the nominal circuit only, and the offset and the model at -5 dBm only.

The supply with the LO absent is higher than with it running, because the limiter then rests at its trip points (section Power-down).

## Electrical characteristics

Min, typ and max are taken over the four locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and caps high), ss_hot (ss, 1.71 V, 85 C, resistors low, caps high) and ff_hot (ff, 1.89 V, 85 C, resistors and caps low). Typ is tt. Unless the Source column says otherwise, every figure comes from one `.ci/run` on a clean clone of commit 8cb8156, whose `signoff run signoff/doubal.toml` ended SIGNOFF PASS, with all six cells simulated from their extracted layouts (Magic, capacitance only, fingers merged back into the schematic's devices, doc/extraction.md). Each row gives the bench that printed it.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, source EMF to IF load, -40 dBm | 7.18 | 7.39 | 7.52 | dB | at least 4 | extracted, conv |
| DSB noise figure estimate from 200 ohm | 8.22 | 8.91 | 9.32 | dB | at most 14 (11 at tt) | extracted, nf (estimate) |
| IIP3, each of two tones 200 kHz apart, available from 200 ohm | -1.09 | 0.91 | 2.27 | dBm | at least -8 | model, model bench |
| IIP3 on transistors at tt, two tones at -30 and -36 dBm | | -1.3 | | dBm | | core extracted, other cells schematic, two_tone bench at ed8d268 |
| Model gain against the transistors, magnitude | 0.17 | 0.25 | 0.28 | dB | at most 0.5 | model and extracted, model bench |
| Gain compression at -18 dBm available | 0.13 | 0.19 | 0.31 | dB | at most 1 (own) | extracted, conv |
| Supply power with the LO running | 6.45 | 9.37 | 13.89 | mW | at most 12 at tt | extracted, conv |
| IF output offset 0.2 to 0.29 us after the LO starts, sigma of 30 mismatch samples, tt | | 4.19 | | mV | at most 10 | extracted, offset |
| Bias settling after a 1 us supply ramp | 1.25 | 1.52 | 1.88 | us | at most 2 | extracted, bias_start |
| Bias reference current, least of three starts | 16.9 | 25.3 | 37.3 | uA | at least 1 | extracted, bias_start |
| IF common mode within 20 mV of final after a 1 us supply ramp | 1.32 | 1.58 | 1.92 | us | | extracted, bias_start |
| LO limiter settling to full swing and 45 to 55 % duty | 0.90 | 0.90 | 0.90 | us | at most 2 | extracted, lo_start |
| LO duty at the quad gates (out_p) | 52.0 | 52.2 | 52.6 | % | 45 to 55 | extracted, lo_start |
| Phase margin of the self-biased limiter stage | 81.9 | 86.8 | 91.7 | deg | at least 60 | extracted, lo_loop |
| Quad gate crossing, fraction of vdd | 0.86 | 0.89 | 0.90 | | 0.75 (target) | extracted, conv |
| Highest voltage of either quad gate | 1.79 | 1.88 | 1.95 | V | at most 1.95 (own) | extracted, conv |
| Least Gm drain margin above Vdsat, -40 dBm | 0.154 | 0.407 | 0.407 | V | at least 0.1 (own) | extracted, conv |

Power is limited at tt only, and the ff_hot figure (13.89 mW) is no miss. The offset bench starts the LO at the operating point and averages 0.2 to 0.29 us after it starts. That window lies inside the settling of the follower coupling (100 kohm on 5 pF, 0.5 us), so the figure holds the step that the load nodes make when the LO starts, carried across the coupling caps, and is not the settled offset (doc/failures/offset-window.md). The highest quad gate voltage is 1.879 V at tt (vdd 1.80 V), 1.830 V at ss_cold, 1.794 V at ss_hot and 1.947 V at ff_hot (vdd 1.89 V), where the Gm drain's kick through the quad's gate capacitance lifts the high gate on each LO edge. The limiter's output stage (MP4 96 um, MN4 12 um) holds it 3 mV inside the 1.95 V to which the kit's 1.8 V models hold (doc/failures/lo-gate-overshoot-ff-hot.md). The least gate voltage is -16 to -33 mV. At the crossing of the ranges at ff, 1.71 V and 85 C, conv reads 6.94 dB and a crossing of 0.81 vdd (doc/crossings.md). The other two crossings were last run with only the core drawn, where every row held.

## Power-down

`pd` high turns every DC path of the mixer off, so a duty-cycled receiver can turn it off between its listening windows. `bias` pulls its NMOS mirror gates to vss and its PMOS mirror gate to vdd, so the Gm tail, the bleeders, the quad and the followers carry no current, and its start-up is disarmed with no current of its own. `lo_limiter` cuts the DC path of each self-biased first stage and parks its two chains in opposite states, so the output latch agrees with the stages that drive it and nothing toggles with the LO still running. The IF outputs float.

When `pd` falls, the start-up kicks the bias out of its zero state from a supply that is already up, and the limiter restarts within a few tens of nanoseconds. The follower gates are the slow part: they refill through 100 kohm onto their 5 pF coupling caps, and the load nodes fall by about 0.5 V as the Gm tail comes up and drag them further. So `if_buffer` holds each follower gate at `vbuf` through a transmission gate while `pd` is high and until a small timer has run down after it falls (0.75 us at ff_hot to 1.65 us at ss_cold), and `bias` drives `vbuf` hard enough (68 uA at ss_cold) to refill the gates. The IF common mode is within 20 mV of its final value during the hold itself, once `vbuf` and the load nodes have settled. The timer's cap is tied to vdd, so the hold also acts after a supply ramp.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit | Limit (own) | Source |
|---|---|---|---|---|---|---|---|
| Supply current with `pd` high and the LO running (transient average) | 0.014 | 0.000 | 0.032 | 4.28 | uA | at most 1 at tt, 10 at ff_hot | extracted, pd_lo |
| LO at full swing and 45 to 55 % duty, from `pd` falling | 0.033 | 0.043 | 0.033 | 0.026 | us | at most 2 | extracted, pd_lo |
| IF common mode within 20 mV of its final value, from `pd` falling | 0.82 | 1.05 | 0.83 | 0.65 | us | at most 2 | extracted, pd_lo |
| Every bias current within 5 % of final, from `pd` falling after a long power-down | 0.76 | 1.00 | 0.77 | 0.57 | us | at most 1.5 | extracted, pd_bias |
| The same after a `pd` pulse of 20 ns / 200 ns / 2 us | 0.16 / 0.32 / 0.59 | 0.24 / 0.35 / 0.75 | 0.16 / 0.39 / 0.62 | 0.12 / 0.27 / 0.46 | us | at most 1.5 | extracted, pd_bias |

Both benches start from the operating point with `pd` high, which is the state after a long power-down, and read the supply current as a transient average, because an operating point can land in a false state. At ss_cold the current is under the simulator's resolution (it reads -0.8 nA). Most of the current at ff_hot is the leakage of the limiter's output PMOS that is off with the whole supply across it (doc/failures/lo-pd-leakage-ff-hot.md). While the hold charges the follower gates, the coupling caps kick the load nodes above vdd for about 0.1 us (1.93 V at ff_hot on schematic cells), and `vbuf` overshoots to 1.76 V at ss_hot (vdd 1.71 V, pd_bias), both within the 1.95 V of the kit's models.

With the LO absent and `pd` low the limiter rests at its trip points, and the supply rises above its figure with the LO running: 16.75 mW at tt and 23.46 mW at ff_hot on the drawn cells (conv with `--at lo_emf=0` on the work tree of commit 8cb8156, and at ff_hot a copy of conv without its crossing measures, since there is no crossing to measure). A receiver should hold `pd` high until its LO runs.

## What changed from the bipolar Gilbert cell

**Stack headroom.** A bipolar cell stacks two Vbe and a tail on a supply of 3 V or more. Here the stack is a tail, the degenerated pair, the quad and the loads on 1.71 V at the slow corners. We run the pair at a modest overdrive, hold the quad gates at the rail while they conduct and keep the load drop near 0.5 V at every corner. The quad's gate is at vdd, so the Gm drain sits one quad Vgs (with body effect) under vdd, whatever the load does. The least Gm drain margin above Vdsat is 0.15 V at ss_hot with a -40 dBm tone and 0.05 V with -18 dBm, the tightest point of the design.

**Transconductance law.** A bipolar pair follows tanh(v/2Vt) and is linearised by emitter degeneration. The MOS pair at L 0.25 um is partly velocity saturated and runs near gm/I of 16 /V at tt (20.5 at ss_cold, where constant-gm bias pushes it toward weak inversion). Degeneration by 100 ohm a leg ((gm + gmb) RE near 1.8) sets Geff near 5.5 mS at every corner and makes the pair's IIP3 the model's -1.1 to +2.4 dBm.

**Hard switching.** A bipolar quad switches over a few Vt. A MOS quad needs a large differential gate swing to steer fully, and while it is part-way the switching pair adds its noise to the IF. The limiter therefore drives the quad rail to rail with 49 to 74 ps edges and its two outputs crossing high (0.86 to 0.90 vdd), so the steering of the quad takes 15 to 17 ps of each half period (model bench) and its noise share stays at 8 to 10 % of the output noise (nf).

**Bleeders and a designed quad current.** The pair's 2 mA would drop too much across 900 ohm loads. PMOS bleeders feed part of it straight into the Gm drains, and the quad carries a designed current set as 16 Vsg of a bleeder replica over a res_high_po (0.53 mA at tt, 0.48 to 0.68 mA over the corners, model bench). The bleed is the rest of the tail current, least at ss_cold (0.19 mA each side) where the tail is least, so the quad never runs dry under a -18 dBm tone (least quad current 0.12 to 0.24 mA between LO edges, compression bench).

## Noise figure estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate. The nf bench takes the quad gate voltages at 256 phases of one LO period from a transient of the whole mixer, freezes each phase as DC gate drives, and runs an ac and a noise analysis at 10.7 MHz at each. The conversion gain comes from the first Fourier coefficient of the 256 transfers and the output noise from their time average, with each generator ahead of the quad scaled from its density at 10.7 MHz to that at 433.92 MHz. The figure that the row takes is the larger of F referred to the frozen-phase gain and F referred to the transient gain. It counts the source noise in the LO harmonic bands as added noise, as if there were no input filter, and it keeps the quad's flicker at its 10.7 MHz value, which overstates it. doc/noise_estimate.md gives the method and its tests (the 2/pi gain of an ideal switch and the 8/pi^2 share of its first harmonic). At tt the Gm pair with its bleeders makes 68 % of the output noise, the source 17 %, the quad with its loads 8 % and the followers 7 %. The phase count is chosen so that where the grid falls on the LO edges moves the figure by less than 0.05 dB, and a check of the source term against transient runs on the LO harmonic bands shows the estimate on the safe side by 0.09 dB (doc/noise_estimate.md).

## Real-number model

model/doubal.sv is a SystemVerilog real-number model of the mixer, run by Icarus Verilog. The model bench (`bench/model.py`) builds its parameters at each corner from block runs on the same netlists as the other benches, and compares its gain with its own transistor transient. The figures below are from the `.ci/run` at 8cb8156:

| Parameter | From | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Input network gain (EMF to gates) at 433.92 MHz | ac of rf_input loaded by gm_pair | 0.962 | 0.966 | 0.964 | 0.957 |
| Gm fit a1 (mS) | DC sweep of gm_pair into the held quad and RL | 5.33 | 4.74 | 5.98 | 6.06 |
| Gm fit a3 (mA/V^3) | same | -3.85 | -5.37 | -4.52 | -3.22 |
| Gm fit a5 (mA/V^5) | same | -17.8 | -23.2 | -68.3 | -22.7 |
| Quad steering edge (ps) and duty | whole-mixer transient | 16.6, 0.500 | 15.2, 0.500 | 17.5, 0.500 | 16.9, 0.500 |
| RL (ohm a side) and its pole (MHz) | ac of the held quad with if_buffer | 892, 73 | 992, 59 | 781, 76 | 777, 93 |
| Buffer gain at 10.7 MHz | same run | 0.836 | 0.826 | 0.853 | 0.845 |
| Model gain (dB) | Icarus, one tone at -40 dBm | 7.64 | 7.42 | 7.69 | 7.64 |
| Transistor gain (dB) | whole-mixer transient | 7.39 | 7.18 | 7.52 | 7.35 |

The fit is an odd fifth-order polynomial over +/-53 mV, 1.1 times the peak gate voltage of the two -34 dBm tones, and its rms misfit is under 1e-5 % of full scale at every corner. The load pole sits near 60 to 94 MHz because CF (1 pF across the load nodes) is part of the load. The model reads 0.17 to 0.28 dB more gain than the transistors, because it leaves out the RF current that the quad's source node draws at 433.92 MHz and the charge that moves at each LO crossing (the frozen-phase gain of the nf bench stands 0.2 to 0.4 dB above the transient gain for the same reason).

The model's IIP3 (+0.9 dBm at tt) is about 2.2 dB better than the transistors' (-1.3 dBm at tt, two_tone bench with only the core drawn, doc/two_tone.md). The model's only nonlinearity is the Gm pair's DC law. On transistors the quad's source node adds a term at the RF, and the followers add one because they drive the LO+RF sum product at 857 MHz into the 2 pF of the load. CF takes most of the second term away, which moved the transistor IIP3 from -3.4 to -1.3 dBm. doc/failures/model-iip3-gap.md gives the runs that split the terms. Both figures are well above the -8 dBm limit.

## Plots

The plots are made by `make plots` (doc/plots.py) from the outputs of the `.ci/run` at 8cb8156 named above (`python3 doc/plots.py CLONE/build/signoff/doubal doc CLONE/build/signoff/doubal_iq` on that run's clone).

![IF spectrum at tt](if_spectrum.png)

![Gain and noise figure estimate over the corners](gain_noise_corners.png)

![LO at the quad gates and the quad's steering at tt](lo_gates.png)

![Shares of the output noise in the NF estimate](noise_shares.png)

![Model two-tone test at tt with its IIP3 extrapolation](two_tone.png)

## Layout

All six cells are drawn with the PDK's device generators in Magic, one script a cell, and `layout/doubal.tcl` places and wires them as one macro with its LEF abstract (doc/layout.md). Each cell passes DRC (KLayout and Magic) and LVS in its own configuration, every whole-mixer bench simulates all six extracted, and the macro passes DRC, LVS against spice/doubal.spice and the LEF check in signoff/doubal_top.toml.

The macro is 184.6 um by 316.6 um (58458 um2), with the RF pins on the bottom edge, the IF pins on the top edge, the LO pins on the left edge and vdd, vss and `pd` on the right edge:

| Pin | Edge | Metal | x (um) | y (um) |
|---|---|---|---|---|
| rf_p | bottom | metal3 | 63.3 | 0.3 |
| rf_n | bottom | metal3 | 103.9 | 0.3 |
| lo_p | left | metal3 | 0.3 | 181.0 |
| lo_n | left | metal3 | 0.3 | 162.6 |
| if_p | top | metal3 | 60.8 | 316.2 |
| if_n | top | metal3 | 106.4 | 316.2 |
| vdd | right | metal5 | 183.0 | 175.8 |
| vss | right | metal5 | 183.0 | 107.4 |
| pd | right | metal3 | 183.5 | 177.4 |

Positions are the pin centres from the macro's lower-left corner. The deep n-wells keep at least 13.6 um to the macro's edge, because the LEF carries no keep-out. On its merged extraction at tt the macro reads the same conversion gain as its cells' own extractions within 0.013 dB (macro_gain, in the run named under Electrical characteristics).

![The macro](macro_layout.png)

| Cell | Width (um) | Height (um) | Area (um2) | Matching |
|---|---|---|---|---|
| rf_input | 137.3 | 102.0 | 13995 | the two Cin blocks (six MIM units each) mirrored, Rg between them |
| gm_pair | 39.3 | 49.8 | 1955 | M1 and M2 A B B A with end dummies, bleeders A B B A, RE units A B B A |
| quad | 43.3 | 31.3 | 1352 | 2 x 4 common centroid of split halves, RL as D A B B A D |
| if_buffer | 137.5 | 116.6 | 16032 | followers in mirrored deep n-wells, sinks A B B A, caps, resistors and wake switches mirrored |
| lo_limiter | 57.0 | 44.0 | 2508 | the two chains with their power-down switches mirrored about a vdd strap, outputs at equal length on the quad's side |
| bias | 66.3 | 86.9 | 5754 | RB in 5.73 um units with end dummies, PMOS mirror interdigitated in one row, MN1 between halves of MN2 |

![The six cells](cells_layout.png)

## Doubal I/Q: the I/Q pair with a 25 % LO

`doubal_iq` gives the same downconversion in two channels 90 degrees apart, for a low-IF or image-reject receiver. It takes the LO at twice its frequency (846.44 MHz), divides it by two into four 25 % pulses and steers one Gm pair through eight switches, so that each Gm drain sees exactly one conducting switch at every instant. A channel reads 9.6 to 9.8 dB of conversion gain from the source EMF over the four corners, the two channels match within 0.005 dB and 0.02 degrees, and the whole IP draws 13.1 mW at tt. `bias`, `rf_input` and `gm_pair` are doubal's cells, unchanged and simulated from their extracted layouts. The four new cells are schematics with estimated wire loads, since the plan draws them after the macro.

```
                            4 x RL_iq, C to vdd
  lo2_p --+---------------+  ck  +----------------+ p0 p90 p180 p270 +---------+ ip in qp qn +---------------+ ifi_p/n
  lo2_n --| lo_limiter_2x |----->| lo_quadrature  |----------------->| quad_iq |------------>| if_buffer_iq  |-------->
          | unskewed, with|      | /2, 25 % AND,  |                  | 8 nfet  |             | x2            | ifq_p/n
          | duty servo    |      | skewed drivers |                  +----+----+             +---------------+
          +---------------+      +----------------+                  gm_p ^ ^ gm_n
  rf_p/n --> rf_input --> gm_pair (bias, bleeders as in doubal) ---------+ +
```

### Pins

| Pin | Direction | Function | Notes |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | 13.1 mW at tt with the LO running |
| vss | ground | substrate and ground | |
| rf_p, rf_n | input | RF, differential | as doubal's: 10 pF MIM coupling, high impedance, gain taken from the EMF of a 200 ohm source |
| lo2_p, lo2_n | input | 2 f_LO, differential | 846.44 MHz, -5 dBm from 100 ohm differential (0.503 V peak EMF), AC-coupled into self-biased inverters |
| ifi_p, ifi_n | output | I channel IF, differential | source followers, each pair specified into 1 kohm in parallel with 2 pF, differential |
| ifq_p, ifq_n | output | Q channel IF, differential | as the I channel; with the RF above the LO, Q leads I by 90 degrees |

### How it works

Each Gm drain feeds four switches, one for each quarter of the LO period: gm_p goes through p0 to ip, p90 to qp, p180 to in and p270 to qn, and gm_n through the same pulses to in, qn, ip and qp. A channel's switching function is therefore a 25 % pulse less the same pulse half a period later. Its fundamental is 2 (2/pi) sin(pi/4) = 0.90 against 4/pi = 1.27 for doubal's 50 % quad, 3 dB less. But each load now carries a Gm side's current for only two quarters of the period, so RL_iq is 1.8 kohm for the same mean drop as doubal's 0.9 kohm, which gives 6 dB back. A channel thus reads about 2.3 dB above doubal (9.78 against 7.41 dB at tt).

We use a 25 % LO because a 50 % I/Q pair needs either two Gm pairs, which doubles the front end's power and input capacitance, or one Gm pair whose current splits between an I switch and a Q switch at every instant, which couples the channels. With 25 % pulses exactly one switch conducts on each Gm drain at a time, so the Gm pair, its input network and its bias can be shared, and two channels cost one front end.

The 2 f_LO limiter is unskewed, and a servo on each output holds its own duty at 50 % against vdd/2 from a res_high_po divider, trimming the first inverter's bias through 220 kohm. The divider's two latches are then never transparent together (in the nominal circuit both clocks are above vdd/2 for 3 ps a period at most), so p0 to p270 come out equal. The overlap that keeps a switch on during each hand-over is made only in the pulse drivers, whose fast rise and slow fall make adjacent pulses cross at 0.88 vdd or above. The divider can start in either of its two states, which inverts I and Q together and keeps the pulse order.

Both loads of a channel conduct in the same two quarters, so they carry a common-mode ripple at 2 f_LO. Two MIM units of 0.77 pF from each load node to vdd cut it to 29 to 46 mV. A cap across the load nodes would not filter it and would count twice in the IF pole, so there is none: RL_iq and the caps to vdd put the pole at 42 MHz (ss_cold) to 65 MHz (ff_hot), which costs 0.1 to 0.3 dB at 10.7 MHz. The ripple and the pole come from the cell bench `iq_channel` (table below).

The buffers are doubal's followers with their sinks set by a res_high_po reference of their own (0.89 mA at tt and 0.71 mA at ss_cold) rather than by the constant-gm current, which would fall to 0.35 mA at ss_cold and cut the falling follower off under the -18 dBm tone. At ss_cold the mean sink current is 1.54 times the 0.46 mA peak load current, and at the negative peak of the tone, where its headroom is least, the sink still carries 0.65 mA. The coupling time constant is 0.2 us.

With the LO absent the two duty servos of lo_limiter_2x oscillate by themselves, so the four pulses keep toggling at a few MHz (signoff/pending, iq_lo_absent). When the LO starts from the operating point, where every pulse is low, the follower gates refill from vbuf, so the IF outputs need about a microsecond to reach their common mode (doc/failures/iq-start-state.md). The whole-circuit benches start with the pulses held high to skip that.

### Electrical characteristics

Min, typ and max are taken over the four locked corners of doubal, which signoff/doubal_iq.toml writes out. Typ is tt. Every figure in this table comes from the `.ci/run` on a clean clone of commit 8cb8156 named for doubal, whose `signoff run signoff/doubal_iq.toml` ended SIGNOFF PASS, with the `pd` of the shared bias tied to vss. `bias`, `rf_input` and `gm_pair` are simulated from their merged extractions and the four new cells from their schematics. The rows are our own, since the specification names the variant as later work and locks none of its figures.

| Parameter | Min | Typ | Max | Unit | Limit | Bench |
|---|---|---|---|---|---|---|
| Conversion gain of each channel, source EMF to its load, -40 dBm | 9.63 | 9.78 | 9.78 | dB | at least 7 | iq_conv |
| Gain mismatch between I and Q | 0.0004 | 0.003 | 0.003 | dB | at most 0.3 | iq_conv |
| Quadrature phase error at 10.7 MHz | 0.002 | 0.012 | 0.021 | deg | at most 2 | iq_conv |
| Image rejection from the I and Q phasors | 73.0 | 73.7 | 80.4 | dB | at least 30 | iq_conv |
| Image rejection left by the LO path and switches, 30 mismatch samples at tt | 33.3 | 45.6 (median) | 62.4 | dB | at least 25 in each | iq_lo_settled |
| Compression, gain at -40 dBm less gain at -18 dBm | 0.27 | 0.33 | 0.44 | dB | at most 1 | iq_conv |
| DSB noise figure estimate, I and Q | 8.21 | 8.93 | 9.31 | dB | at most 11 | nf_iq (estimate) |
| Supply power with the LO running | 9.79 | 13.10 | 17.67 | mW | at most 15 at tt | iq_conv |
| LO path at full swing with its pulses in order, from a 1 us supply ramp | 0.90 | 0.90 | 0.96 | us | at most 2 | iq_lo_start |
| Duty servo overshoot after a kick on its integrating node | 0.56 | 3.27 | 3.27 | % | at most 10, one overshoot | iq_servo_step |
| Lowest crossing of adjacent pulses at the switch gates | 0.886 | 0.926 | 0.951 | vdd | at least 0.75 | iq_lo_settled |

Power is limited at tt only, so the ff_hot figure (17.67 mW) is no miss. The nominal image rejection is set by the simulator's numerical noise, not by the circuit. Under mismatch the LO path and the switches leave a phase error of 0.13 degrees sigma (0.53 at most) and a gain error of 0.14 dB sigma (0.38 at most), from which the least sample reads 33.3 dB. The load resistors' mismatch, which adds its own gain error at the IF, is not in that bench.

Design figures of the `.ci/run` at 7b5e7eb, before the stiff `vbuf` of the bias, which raised the variant's power by 0.15 mW at tt:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Clock duty of ck_p and ck_n at vdd/2 (%, iq_lo_settled) | 50.08 / 50.16 | 49.86 / 49.90 | 49.90 / 50.01 | 49.99 / 50.03 |
| Time both clocks are above vdd/2 (ps a clock period, iq_lo_settled) | 2.9 | 0 | 0 | 0.1 |
| Pulse widths at vdd/2, p0 to p270 (ps, iq_lo_settled) | 661.5 to 662.8 | 654.3 to 654.9 | 690.6 to 692.1 | 666.5 to 667.6 |
| LO path supply current (mA, iq_lo_settled) | 1.37 | 1.23 | 1.31 | 1.58 |
| Servo settling to 2 % after the kick (ns, iq_servo_step) | 201 | 171 | 152 | 109 |
| Least Gm drain margin above Vdsat, -40 / -18 dBm (V, iq_conv) | 0.430 / 0.322 | 0.409 / 0.308 | 0.182 / 0.075 | 0.418 / 0.293 |
| Least switch current of a side, -40 / -18 dBm (mA, iq_conv) | 0.48 / 0.13 | 0.44 / 0.13 | 0.64 / 0.24 | 0.56 / 0.16 |
| Sink headroom above Vdsat, -40 / -18 dBm (V, iq_conv) | 0.40 / 0.20 | 0.29 / 0.10 | 0.53 / 0.33 | 0.54 / 0.33 |
| Least follower current and peak load current at -18 dBm (mA, iq_conv) | 0.21, 0.48 | 0.10, 0.46 | 0.29, 0.47 | 0.35, 0.47 |
| Frozen-phase gain Gc beside the transient gain, I (dB, nf_iq) | 10.12 / 9.77 | 9.94 / 9.61 | 9.97 / 9.68 | 10.08 / 9.63 |
| Output noise shares, I: Gm pair, source, switches and loads, buffer (%, nf_iq) | 68, 17, 10, 5 | 64, 20, 11, 5 | 67, 15, 12, 5 | 69, 16, 9, 6 |

The noise figure is referred to the transient gain, the larger of the two estimates at every corner (doc/noise_estimate.md, section on the I/Q variant). At ss_cold the follower keeps 0.10 mA at the negative peak of the -18 dBm tone and the sink 0.10 V of headroom, the thinnest figures of the buffers. The planted fault `iq_p90_p270_swap` swaps the p90 and p270 gates on the gm_p side of `quad_iq`. In the run at 8cb8156 it dropped the Q gain to -26 to -33 dB and the image rejection to -0.17 to -0.07 dB at every corner, so image_rejection failed as it must. The LO path was also run at the three crossings of the ranges (doc/crossings.md), where it settles in 0.90 to 0.94 us and its pulses cross at 0.87 vdd or above.

### Cell benches

Each new cell also has a bench of its own, which feeds it from bench sources with real edges and loads it with its next stage or a stand-in of kit devices. They are not in CI. `make iq_cells` ran them at the four corners on the cells of commit 7b5e7eb, all schematics.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| Limiter duty of ck_p and ck_n at vdd/2 (%) | 50.05 / 50.03 | 50.05 / 50.07 | 49.93 / 49.93 | 49.98 / 50.00 | lo_limiter_2x_duty |
| Limiter settling to full swing and 47 to 53 % duty from a 1 us ramp (us) | 0.96 | 1.01 | 1.00 | 0.90 | lo_limiter_2x_duty |
| Limiter supply current with its servo (mA) | 0.44 | 0.37 | 0.42 | 0.56 | lo_limiter_2x_duty |
| Pulse widths at vdd/2 (ps) | 655 | 638 to 639 | 683 | 659 to 660 | lo_quadrature_pulses |
| Lowest crossing of adjacent pulses (fraction of vdd) | 0.936 | 0.845 | 0.962 | 0.948 | lo_quadrature_pulses |
| Clock input capacitance of lo_quadrature (fF) | 42.2 | 40.9 | 41.4 | 43.4 | lo_quadrature_pulses |
| Divider and drivers, supply power (mW) | 1.53 | 1.32 | 1.39 | 1.78 | lo_quadrature_pulses |
| IF pole of the load nodes (MHz) | 51.3 | 42.0 | 52.6 | 64.6 | iq_channel |
| 2 f_LO common-mode ripple on a load pair (mV) | 35 | 29 | 42 | 46 | iq_channel |
| Sink current, mean (mA) | 0.89 | 0.71 | 0.98 | 1.09 | iq_channel |

The limiter bench loads each output with two kit inverters, about the 42 fF of the divider's clock input. The divider bench makes its clocks with bench pulse sources through kit inverters, and iq_channel drives the switches with bench pulses that cross at 0.80 vdd, so their figures cover each cell alone. With the cells together, iq_lo_settled and iq_conv give the figures of the table above.

![The four pulses at the switch gates and the I and Q outputs at tt](iq_pulses.png)

The plot is made by `make plots` (doc/plots.py, function iq_pulses) from the transient of the nf_iq bench at tt of the `.ci/run` at 8cb8156.
