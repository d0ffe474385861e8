Design review
=============

The architecture was reviewed before design by reviewers who had no part in it, working from the requirements and the architecture alone. A second set of cases came from a later reading of the architecture and the specification, and a third (B1 to B3, C1, C2) from a review of the bleeder change, given the whole plan with the first cut's netlists and waveforms. M1 came from holding the model against a transistor two-tone run, and D1 from the review after the release. D2, E5 and G3 came from the review of the plan for the drawn cells, the I/Q variant and the macro, and F1, F4 and H1 to H4 from the reviews of the CI-budget landing and of the LO range and noise estimate. E1 to E4 and E6 came from the same review of the plan and shaped the I/Q variant, which is now built. F2, F3 and G1 to G8 shaped the macro and its power-down, and J1 to J7 and K1 to K5 came from the review of the drawn cells and the I/Q variant and from the review of the plan's changes after it. J3 to J5 and K4 belong to the I/Q variant's LO path and mismatch bench, which are not mended yet, and stand in signoff/pending under iq_lo_range, iq_lo_absent and iq_mismatch_outputs. Every finding below is kept with its failing case, its severity, the fix, and the test or run that covers it. A fix whose part is not built yet is listed in signoff/pending under the key named here, with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the input caps inside the Gm pair, a DC sweep leaves both gates at vcm, the fit gives a1 = a3 = 0 and the model rows have no value.
     - serious
     - The caps and gate resistors are the leaf ``rf_input``, so ``gm_pair`` has its gates as ports.
     - The model bench sweeps ``gm_pair`` through its gates at every corner. Fit tests in tests/test_model_fit.py (a tanh pair recovered within 0.2 dB, a flat, a missing and a garbled sweep that must fail, the fitted slope against Geff from an operating point within 15 %, a kink inside the fit range that must read lower). The bench itself stops when its slope is more than 15 % off Geff from its own operating point. The planted fault ``re_short`` must pull model.iip3_dbm under -8 dBm.
   * - R2
     - The frozen-phase average counts gate-resistor noise and Gm flicker at 10.7 MHz, where they are far denser than around the LO harmonics. The estimate read 8 to 15 dB at tt.
     - serious
     - Each generator ahead of the quad is scaled by the ratio of its density at the Gm output at 433.92 MHz to that at 10.7 MHz.
     - Estimator unit tests (analytic input network of 109 ohm and 0.56 ohm, ten times denser generator, 1/f ahead of and after an ideal commutator). The nf bench prints the corrected and uncorrected estimate with group shares.
   * - R3
     - At ss, 1.71 V, 85 C with res low the load drop is 1.47 times typical and a DC-coupled follower puts its sink in triode.
     - serious
     - Locked ss_hot corner with res low and cap high. Followers AC-coupled with gates at vbuf. RL values include the heads.
     - conv prints sink_headroom_v beside gain_db at every corner.
   * - R4
     - At ss_cold constant gm pushes the pair toward weak inversion and the IIP3 falls under -8 dBm.
     - serious
     - Gm devices near 15 /V at tt with gm RE of 1.5.
     - conv prints gm_over_id at every corner. The model bench prints iip3_dbm and the fitted gm/I at every corner, with the iip3 row.
   * - R5
     - The ramp's displacement current starts a beta multiplier without its start-up, so both bias rows could pass with the start-up removed.
     - serious
     - bias_start takes iref_ua as the least of the ramp run, an operating point from a zero-current nodeset and a DC sweep of vdd from 0. It prints the start-up device current.
     - bias_start at every corner, and the planted fault ``no_startup`` (start-up gate tied to vss), which must fail bias_no_zero_state at every corner.
   * - R6
     - With the quad body effect and a 0.6 vdd LO crossing, the quad source falls below the Gm source while the LO crosses.
     - serious
     - Limiter crossing at 0.75 vdd or above, headroom restated with the body effect, dip judged by transient.
     - conv prints crossing_frac and gm_drain_margin_v at every corner. The nf bench prints the transient gain beside its frozen-phase gain.
   * - R7
     - Loading the models once a phase adds 13 minutes a corner.
     - minor
     - One ngspice session loops over every phase.
     - The CI run time, recorded in the README.
   * - R8
     - The model's buffer pole was taken as 1 kohm x 2 pF, near 80 MHz, where the real pole is near 0.7 GHz.
     - minor
     - The model takes the buffer's gain and phase at 10.7 MHz from an ac run of ``if_buffer`` with its load.
     - The model_gain row at every corner. The model bench prints the buffer's gain and phase in its log.
   * - R9
     - Follower and sink flicker at L = 0.15 um reaches the IF directly.
     - minor
     - Followers and sinks at L = 0.5 um.
     - The nf bench's share of the if_buffer group.
   * - S1
     - A fifth-order odd fit over +/-0.6 V of a tanh pair with v0 = 74 mV (ss_cold, RE shorted) reads -7.9 dBm where the pair has -18.6 dBm. A cubic fit cannot read below -4.1 dBm. A seventh-order fit reads -10.3 dBm. The figure follows the fit, not the pair. We reproduced these three numbers with a least-squares fit in numpy.
     - serious
     - The model fits IIP3 only over the range that the two tones use (about +/-50 mV) with a stated order and a residual limit, and is tested on a tanh pair of known IIP3.
     - The model bench fits an odd fifth-order polynomial over 1.1 times the peak gate voltage of its two -34 dBm tones (about +/-53 mV) and stops when the rms misfit exceeds 2 % of full scale. tests/test_model_fit.py recovers a tanh pair's IIP3 within 0.2 dB and reads a kink inside the range as a lower IIP3.
   * - S2
     - At ss_hot the Gm drain has 0.15 V of margin while a -20 dBm tone moves each load node by about 0.25 V, so the pair compresses near -20 dBm. A sweep with fixed drains and a linear load cannot show it.
     - serious
     - The Gm sweep for the model runs with the quad and RL connected and the LO gates held in one switched state, at each corner, and the model fits the differential load current of that sweep.
     - The model bench's sweep (quad and RL connected, lo_gate_p held at vdd) at every corner. On the circuit side the stack was restored (B1 to B3), and the compression bench now runs conv at -40 and -18 dBm at every corner. Before that, a scratch copy of conv at -20 dBm on the first cut read 4.53 dB at tt against 4.71 dB at -40 dBm, and -1.82 dB at ss_hot against -1.56 dB.
   * - B1
     - At ss_hot the Gm drain sits one quad Vgs, with body effect, under the LO high level. A W 20 um quad at the planned 0.66 mA leaves the Gm device only 0.03 to 0.09 V above Vdsat before the tone and the crossings.
     - serious
     - The quad is W 40 um and the stack is worked from its measured Vgs. The vcm replica holds less tail voltage at the hot corners.
     - The row of our own ``gm_drain_margin`` (conv, at least 0.1 V at every corner, crossings included).
   * - B2
     - A fixed bleed fraction leaves 0.33 to 0.48 mA in the quad at ss_cold, where a -18 dBm tone swings each side by about 0.44 mA, so the low side's quad device turns off near -20.5 dBm.
     - serious
     - The quad current is designed as a voltage over a res_high_po (16 Vsg/RREP from a diode of one bleeder finger), and the bleed is the rest of the Gm current, smallest at ss_cold.
     - The compression bench with the row of our own ``compression`` (at most 1 dB at every corner) and the least quad current at -18 dBm. conv prints the least quad current at -40 dBm.
   * - B3
     - At ss_hot and -18 dBm the IF swing at the load nodes puts the Gm device back in triode on every RF peak.
     - serious
     - B1 and B2 together, with RL at 900 ohm and a load drop near 0.5 V at every corner.
     - The compression bench prints the least Gm drain margin at -18 dBm at every corner.
   * - C1
     - A deck rerun with plain ngspice outside signoff's run folder reads 6 dB off, because the kit's models need the ``set ngbehavior=hsa`` that signoff writes into ``.spiceinit``.
     - serious
     - Every bench runs through ``signoff sim`` or ``signoff run``. Scratch decks copy signoff's ``.spiceinit``.
     - The Makefile's bench and crossings targets call signoff.
   * - C2
     - The noise after the quad was referred to the frozen-phase gain Gc, which at ss_hot stood 1.7 dB above the transient gain of the first cut.
     - minor
     - The nf bench prints F referred to Gc and F referred to the transient gain, and nf_dsb_db is the larger.
     - Estimator unit tests (a lower and a higher transient gain, the factor at half the gain, garbled gains that must fail). nf prints nf_gc_db and nf_tran_db at every corner.
   * - M1
     - The model's IIP3 at tt read 4.4 dB above a two-tone transient of the whole mixer (+1.0 against -3.4 dBm). A DC sweep and an IF-only buffer miss the quad source node's term at the RF, and the followers bend while they drive the 857 MHz sum product into the 2 pF load.
     - minor
     - CF, 1 pF across the load nodes, moved the transistor figure to -1.3 dBm for 0.02 to 0.12 dB of gain. The model keeps the DC law and reads 2.3 dB high at tt, as the datasheet says.
     - The two_tone bench at tt outside CI (doc/two_tone.md), beside the model bench's iip3_dbm. The runs that split the terms are in doc/failures/model-iip3-gap.md.
   * - D1
     - CI of the release took about 330 CPU minutes (54 minutes on 8 cores), so a 2-core machine could not finish it in CI's 120 minutes. signoff's extraction writes one transistor a finger (120 for ``gm_pair`` against 9 in its schematic), which made every whole-mixer transient several times slower, compression ran two more transients beside conv, and lo_start ran 4 us for a 2 us limit, 34 times.
     - serious
     - The project's own extraction merges the fingers back into the schematic's devices (layout/merge_fingers.py), and signoff holds it to the schematic and to Magic's capacitance. conv runs the -18 dBm level itself and prints compression_db, so the compression bench is gone. lo_start ends 100 LO periods after its 2 us limit. ``.ci/run`` prints its wall time, its CPU minutes and those of each configuration.
     - ``.ci/run`` on a clean clone of de8241c printed 60.0 CPU minutes in all (10.8 minutes on 8 cores), 58.4 of them for signoff/doubal.toml with its faults and 0.4 for the two cells' configurations, against the plan's lines of 90 and 10. The README keeps the table. doc/core_extraction.md compares conv and nf at tt on both extractions (0.001 and 0.011 dB apart).
   * - D2
     - bias_start read 1.75 us at ss_cold against the 2 us row with the bias as a schematic with estimated wire loads, so the drawn wiring on its slow nodes could take the row over.
     - serious
     - The bias is drawn and simulated from its merged extraction. The settling was worked toward 1.5 us at every corner, and what sets it is written down.
     - bias_start on the extracted bias at every corner in the CI run. The drawn bias reads 1.85 us at ss_cold with every cell drawn, so the 1.5 us target is missed and stays in signoff/pending: the Gm gates' RC behind a late start-up sets it, and three recorded attempts are in doc/failures/bias-settling-drawn.md. The locked 2 us row holds.
   * - E5
     - The kit's Magic rules extract no p-well to deep n-well junction, so ``if_buffer`` with D1 and D2 in its schematic could never match its layout, and dropping them would also drop the junction that once stalled the supply ramp.
     - serious
     - The junctions left the compared schematic. They stand in ``spice/if_buffer_wells.spice`` (subcircuit ``if_buffer_wells``), at the drawn wells' area and perimeter, and every bench that holds the followers instantiates it: conv, nf, offset, the model bench, bias_start, two_tone and the cell's own bench. lo_start and lo_loop hold no follower.
     - LVS of ``if_buffer`` in signoff/if_buffer.toml, and bias_start at every corner with the junctions in (CI run).
   * - G3
     - Junctions placed in spice/doubal.spice, the level above ``if_buffer``, would leave the macro's LVS two devices short.
     - serious
     - spice/doubal.spice stays cells only. The junctions live in the simulation-only file of E5, which no compared netlist includes.
     - LVS of the whole macro in signoff/doubal_top.toml against spice/doubal.spice over the six leaf netlists, and bias_start at every corner with the junctions in.
   * - F1
     - The pending row ``signoff_schematic_include`` blamed signoff for dropping the kit's pw2dn cards from a schematic run, while its ``[spice] include`` key serves that need.
     - serious
     - The two kit cards (the plain noresistor card and the RF card) are in ``[spice] include`` of every configuration that simulates the followers, and the row left signoff/pending. The corner library lacks the RF card's two multipliers, so the simulation-only file sets them.
     - ``signoff sim signoff/doubal.toml bias_start --corner tt --schematic --samples 0`` ran and read 1.4025 us. A configuration that listed each card twice made ngspice stop with a syntax error in the card's parameters, so a card included twice voids the run and can't change a figure silently.
   * - H1
     - bench/nf.py and bench/model.py built the LO from a constant, so ``--at lo_emf`` reached neither and nf printed the -5 dBm figure under any level.
     - serious
     - Both benches take the LO level from ``SIGNOFF_LO_EMF``, the variable that signoff sets for ``--at lo_emf``, and stop on a value that is not a positive number under 10 V. ``make lo_range`` runs nf with lo_start and conv.
     - tests/test_lo_level.py: a changed level reaches the decks of both benches, and five garbled values (text, empty, nan, negative, zero) fail.
   * - F4
     - The skewed stages that hold the LO crossing high also put the duty at 53.6 % at ss_cold, and with a mismatch sigma of 0.4 % the 55 % bound of lo_settle was 3.5 sigma away.
     - serious
     - The limiter was resized before it was drawn (MP1 3.5, MP4 84 nf 14, a latch of MPX 2 and MNX 5), which brought the nominal duty to 51.8 to 52.8 % over the corners with the crossing at 0.83 vdd or above.
     - lo_start at ss_cold with 30 samples, run once outside CI: nominal 52.79 %, but a sigma of 0.71 %, 3.0 sigma from 55 %. The spread grew, so the margin is open in signoff/pending, and doc/failures/lo-duty-crossing-trade.md gives the trade with its attempts.
   * - H2
     - With 64 frozen phases an LO edge at the quad gates held one or two phases, and the quad's noise, which peaks at the crossings, was sampled by where the grid fell. At tt the figure moved by 0.19 dB with the grid's offset.
     - serious
     - The estimate runs 256 phases, the count at which half a step of offset moves the figure by less than 0.05 dB at tt and ff_hot. The phase count and the offset can be set with ``--at nf_phases`` and ``--at nf_shift``.
     - ``make nf_grid`` at tt and ff_hot, 64 to 512 phases at two offsets, recorded in doc/noise_estimate.md: 0.049 and 0.010 dB at 256 phases, 0.001 dB at 512. The row at tt reads 0.025 dB under the 512-phase figure.
   * - H3
     - The source term is the one part of the estimate that a transient can check end to end, and it had not been checked.
     - minor
     - None needed. ``make noise_bands`` runs conv at tt with the RF on the odd LO harmonic bands up to k = 11.
     - doc/noise_estimate.md: the bands carry 1.158 times the fundamental pair, against 1.310 in the row's form of the estimate, so the row overstates the source term by 0.09 dB, on the safe side.
   * - H4
     - At -15 dBm the quad gate crossing fell to 0.675 vdd at ss_cold and the Gm drain margin under the -18 dBm tone to 0.032 V at ss_hot.
     - minor
     - The datasheet gives the LO range from ``make lo_range``, which runs lo_start, conv and nf at -15, -10, 0 and +5 dBm: every row holds over the whole range on the nominal circuit, and the crossing holds its 0.75 vdd target from -10 dBm up.
     - doc/lo_range.md, with all six cells drawn: at -15 dBm the crossing reads 0.705 vdd at ss_cold (0.835 vdd in conv with the later, stronger output stage, extracted, work tree of 8cb8156) and the drain margin 0.035 V at ss_hot.
   * - E1
     - The single mixer's skewed limiter stages would give both 2 f_LO clocks the same excess duty, which a servo on their difference cannot see. Both divider latches would then be transparent together for 50 to 85 ps of each edge, and p0 and p180 would come out wider than p90 and p270 (0.6 dB of I to Q gain error at tt, 1.0 dB at ss_cold, image rejection 29 and 25 dB).
     - serious
     - ``lo_limiter_2x`` is unskewed (three stages of p/n 3 to 3.5), and a servo on each output holds that output's own duty at 50 % against vdd/2 from a res_high_po divider. The overlap that the switches need is made only in the pulse drivers of ``lo_quadrature``.
     - iq_lo_settled at every corner in the CI run at 7b5e7eb prints each clock's duty (49.86 to 50.16 %), the time both clocks are high (2.9 ps a period at most), the four pulse widths (within 1.5 ps of each other at each corner) and the crossing of adjacent pulses (0.886 vdd or above, row lo_crossing). The rows gain_mismatch (0.005 dB at most), phase_error (0.02 degrees at most) and image_rejection (71.7 dB at least) hold at every corner, and image_rejection_mismatch reads 33.3 dB at the least of 30 samples at tt.
   * - E2
     - Followers sinking 0.5 mA from the constant-gm vbn fall to 0.35 mA at ss_cold, and the -18 dBm tone draws up to 0.5 mA from the load, so the falling follower cuts off and clipping alone costs 1.2 to 1.9 dB against the 1 dB row.
     - serious
     - ``if_buffer_iq`` sets its sinks by a res_high_po reference of its own, 0.89 mA at tt and 0.71 mA at ss_cold, 1.5 times the peak load current there. The first sizing was too weak (doc/failures/iq-buffer-sinks.md).
     - The compression row at every corner (0.44 dB at ss_cold, the worst). iq_conv prints the least follower current under the -18 dBm tone (0.10 mA at ss_cold) and the sink headroom (0.10 V there). At the negative peak of the tone at ss_cold the sink itself falls to 0.65 mA, 1.39 times the peak load current, as its headroom shrinks (iq_channel, ``make iq_cells``).
   * - E3
     - Changed in place, ``lo_limiter`` would lose the first-stage loop that lo_loop_margin measures and the skew that sets doubal's quad gate crossing, and ``if_buffer`` at another current would change doubal's headroom and noise. The duty servo is a new feedback loop, and a servo on a difference sets no common mode during the ramp.
     - serious
     - ``lo_limiter_2x``, ``lo_quadrature``, ``quad_iq`` and ``if_buffer_iq`` are new cells, and no file of doubal's cells changed. Each first stage keeps its own 110 kohm feedback resistor, and the servo trims it through 220 kohm.
     - iq_servo_step at every corner: a 0.4 pC kick on the integrating node settles with at most one overshoot, 3.3 % at the most (rows servo_overshoot and servo_overshoots). iq_lo_start at every corner: the LO path reaches full swing with its pulses in order 0.90 to 0.96 us after the start of a 1 us ramp (row lo_start). signoff/doubal.toml ended SIGNOFF PASS in the same run.
   * - E4
     - With the variant and the drawn cells CI would grow to about 300 CPU minutes, since the variant's 34 LO-path runs, its whole-circuit transients at two levels and four corners and its noise runs add about 140.
     - serious
     - Each configuration has its own line of the CPU budget. The variant takes gain, mismatch, phase, rejection and compression from one transient a corner (the tone steps from -40 to -18 dBm half way), and its 30 mismatch samples run on the LO path and switches alone for 0.1 us from the operating point. Its whole-circuit transients start with the pulses held high, so 0.2 us of settling is enough (doc/failures/iq-start-state.md).
     - The CI run at 7b5e7eb printed 37.1 CPU minutes for signoff/doubal_iq.toml with its fault, against its line of 45.
   * - E6
     - With RL_iq of 1.8 kohm, 2 pF to vdd and the single mixer's 1 pF CF, each load node would see 4 pF and the IF pole would sit near 21 MHz, costing 1 dB and 27 degrees at 10.7 MHz.
     - minor
     - RL_iq (1.8 kohm), the caps to vdd (1.54 pF a node) and CF were sized together, and CF is left out: the caps to vdd already shunt the 2 f_LO ripple, and a cap across the nodes counts twice. The pole sits at 42 to 65 MHz over the corners.
     - The gain rows at every corner (9.63 dB at least). The cell bench iq_channel (``make iq_cells``) prints the pole.
   * - F2
     - The Gm drain margin under the -18 dBm tone was 0.055 V at ss_hot, the first figure that a drawn bias with other currents would take away.
     - minor
     - None needed. The drawn bias kept it positive.
     - conv at every corner prints gm_drain_margin_large_v (0.05 V at ss_hot in the CI runs, README).
   * - F3
     - With the LO absent the limiter rests at its trip points, and the supply rises above its figure with the LO running.
     - minor
     - The datasheet states the supply with the LO absent, and ``pd`` holds the mixer off until the LO runs.
     - conv with ``--at lo_emf=0`` on the drawn cells: 16.75 mW at tt and 23.46 mW at ff_hot (a copy of conv without its crossing measures at ff_hot, where there is no crossing), recorded in the datasheet.
   * - G1
     - Power-down as first written parked both limiter chains low, so each latch NMOS fought a 96 um output PMOS, and left the start-up's pull-up feeding its switch.
     - serious
     - The chains park in opposite states with no DC path, MSP's gate goes to ``pd`` and the kick device MST has a series switch MSS.
     - pd_lo at tt and ff_hot: supply current with ``pd`` high (rows pd_current_typical, at most 1 uA, and pd_current_hot, at most 10 uA).
   * - G2
     - A wake from a long power-down refilled the follower gates from MP5's 8.5 uA at ss_cold, 1.6 us after the core restarts.
     - serious
     - ``vcm`` and ``vbuf`` are not driven in power-down. MP5 is sized as MP4 (W 160, 68 uA at ss_cold) with MRB and RBUF scaled so that ``vbuf`` keeps its level, and the wake hold of ``if_buffer`` ties the follower gates to ``vbuf`` (K1).
     - pd_lo at every corner (row pd_if_wake, at most 2 us) and pd_bias (row pd_wake, at most 1.5 us), both from the operating point with ``pd`` high.
   * - G4
     - One power-down bench with the LO on through 2 us of power-down, a wake and three pulses would take about 3 minutes a corner, and 12 more for the fault.
     - serious
     - The bias wake and the three pulses run in pd_bias with no LO (seconds a corner), at which the fault ``startup_disarmed`` aims. The supply current and the LO wake run in pd_lo, 0.4 us of power-down and 2.4 us after ``pd`` falls.
     - The CPU minutes of signoff/doubal.toml that ``.ci/run`` prints (README).
   * - G5
     - The macro's gain row would compare with a figure of another configuration, which signoff can't read.
     - serious
     - bench/macro_gain.py runs the -40 dBm tone on the macro's merged extraction and on the cells' own extractions side by side in one transient, and prints both gains and their difference.
     - Rows macro_gain (at least 4 dB) and macro_wiring_loss (within 0.3 dB) in signoff/doubal_top.toml, at tt.
   * - G6
     - The floorplan put ``if_buffer`` beside the quad, which breaks the mirror symmetry of the load nets.
     - minor
     - ``if_buffer`` sits over the quad, ``lo_limiter`` left of it, and the gate, Gm, load and IF pairs are mirrored about the core's axis at equal lengths.
     - layout/doubal.tcl prints each wire's length (doc/layout.md), and LVS of the macro.
   * - G7
     - "No row moves by more than its spread" can't be measured, since ngspice repeats exactly.
     - minor
     - Each power-down switch has a number: gain under 0.05 dB, NF under 0.1 dB, LO duty under 0.2 %, bias settling under 0.05 us, at every corner against the run before.
     - The README's table of both CI runs.
   * - G8
     - A deep n-well at the macro's edge can break a neighbour's spacing, and the LEF carries no keep-out.
     - minor
     - The deep n-wells keep 13.6 um or more to the macro's edge, against the kit's 6.3 um.
     - Measured on the macro's GDS (doc/layout.md), and DRC of the macro.
   * - J1
     - At ff_hot the quad gates overshot to 1.954 V on every LO edge, with MN4P and MN4N conducting at the end of the kit's 1.95 V model range.
     - serious
     - The output stage was made stronger on both sides (MP4 96 um, MN4 12 um), which holds the high gate and catches the kick with the duty unmoved (doc/failures/lo-gate-overshoot-ff-hot.md).
     - conv prints each gate's peak and least level over both RF levels, and the row quad_gate_peak holds the peak at 1.95 V or below at every corner. At ff_hot it reads 1.947 V, 3 mV inside the bound.
   * - J2
     - After a supply ramp at ss_cold the IF common mode was 137 mV low at 2 us and within 10 mV only at 5.7 us, which no row saw.
     - serious
     - bias_start prints the time at which the IF common mode comes within 20 mV of its value at the end of its 4 us window (if_cm_settle_us), or that it has not settled. The wake hold's timer cap is tied to vdd, so it also holds the follower gates through a supply ramp.
     - bias_start at every corner (design figure, README), and pd_lo at every corner for the wake from ``pd``.
   * - J6
     - lo_start's settle check counted samples at 200 a period, so a 55.31 % duty at ss_cold and -20 dBm passed the 55 % bound.
     - minor
     - bench/lo_settle.py judges each period after the run, with the duty from interpolated crossings of vdd/2 and the swing from the time above 0.9 vdd and below 0.1 vdd. pd_lo uses the same check after ``pd`` falls.
     - tests/test_lo_settle.py (a 50 % wave settles, a 55.3 % and a 44.7 % pulse fail, a short swing fails, a missing or garbled file fails) and tests/test_pd_wake.py. lo_start at ss_cold and -20 dBm now fails, and stands in signoff/pending.
   * - J7
     - The fault ``re_short`` reran the whole model bench with its transistor transient at every corner, to catch a figure of the block fits and the model alone.
     - serious (budget)
     - A short bench, model_iip3 (``bench/model.py --fits-only``), runs the block fits and the model's two-tone without the transient, with its own row at -8 dBm at every corner, and the fault aims at that row.
     - The CPU minutes that ``.ci/run`` prints. tests/test_model_bench.py shows that the model's intercept does not follow its LO duty and edge, which the short bench takes as nominal.
   * - K1
     - The follower gates refill through 100 kohm onto 5 pF, so no ``vbuf`` source can bring the IF common mode within 20 mV in 2 us.
     - serious
     - A wake hold in ``if_buffer``: a transmission gate from ``vbuf`` to each follower gate across R1 and R2, closed while ``pd`` is high and until a 1 pF timer, run down by a twentieth of the reference current once ``vbn`` is up, falls through an inverter's threshold (0.75 us after ``pd`` falls at ff_hot, 1.65 us at ss_cold). Three cuts were needed (doc/failures/wake-hold.md).
     - pd_lo at every corner (row pd_if_wake).
   * - K2
     - Parking a chain high with only a header on its first stage leaves 1.8 V across its 50 kohm feedback resistor, 36 uA.
     - serious
     - Each first stage has a header and a footer, and a pull device parks it (low on the p chain, high on the n chain), so the gate of the chain that parks high follows its output to vdd with no current.
     - pd_lo at tt and ff_hot (rows pd_current_typical and pd_current_hot).
   * - K3
     - Splitting the model bench would leave one of the locked rows iip3 and model_gain with no figure.
     - serious
     - The bench ``model`` stays whole. model_iip3 is a second bench with a row of its own.
     - signoff/doubal.toml ends SIGNOFF PASS with both locked rows judged.
   * - K5
     - The macro, the power-down rows and the channel mismatch add at least 17 minutes to the 2-core run of 55.
     - serious (budget)
     - conv's and the model's transients start with both quad gates held high at the operating point, so the follower coupling starts at its running charge and 0.2 us of settling replaces 1.2 us. The gain moved by 0.006 to 0.007 dB in conv and by 0.003 to 0.008 dB in the model's transient at the four corners. The fault re_short aims at model_iip3 (J7).
     - The 2-core run recorded in the README: at 790ec06, 54.8 minutes and 100.6 CPU minutes in all, 34.0 minutes and 65.7 CPU minutes of them for signoff/doubal.toml.
   * - L1
     - At -15 dBm and ss_cold most mismatch samples put the quad gate duty outside 45 to 55 %, and some gain under 4 dB.
     - minor
     - The datasheet gives the LO as -5 to +5 dBm.
     - doc/failures/lo-weak-input-duty.md
