# Layout

All six leaf cells are drawn, and `layout/doubal.tcl` places and wires them as one macro (section Macro below). Each cell is drawn by a short Magic script of its own (`layout/CELL.tcl`), with the drawing helpers (rectangles, vias, taps, pins, device placement) in `layout/draw.tcl`. Every transistor, resistor and MIM cap comes from the kit's own generators in Magic's sky130 Tcl (`sky130::sky130_fd_pr__nfet_01v8_draw` and its siblings), each drawn once into a small device cell named after its cell (`quad_switch`, `bias_mirror`) and placed by the script. The wiring is plain rectangles and vias: metal1 for gate rings and taps, horizontal metal2 tracks over the fingers for sources and drains, and vertical metal3 columns that join the tracks. `make layout` runs the scripts in batch and writes `build/layout/CELL.gds`.

![The six cells, placed roughly as in the macro's floorplan](cells_layout.png)

The picture is made by `make picture` (`layout/picture.py`, KLayout's Python module) from the GDS files. It stacks `rf_input`, `gm_pair`, `quad` and `if_buffer` from the bottom up, with `lo_limiter` left of the quad and `bias` right of the Gm pair. The cells are not wired to each other there; the macro is in its own section below.

| Cell | Width (um) | Height (um) | Area (um2) | Devices drawn |
|---|---|---|---|---|
| rf_input | 137.3 | 102.0 | 13995 | 12 MIM units, 2 resistors |
| gm_pair | 39.3 | 49.8 | 1955 | 9 devices, 2 dummies |
| quad | 43.3 | 31.3 | 1352 | 8 devices, 2 dummy loads |
| if_buffer | 137.5 | 116.6 | 16032 | 11 MIM units, 4 resistors, 16 transistors |
| lo_limiter | 57.0 | 44.0 | 2508 | 30 transistors, 2 MIM caps, 2 resistors |
| bias | 66.3 | 86.9 | 5754 | 44 devices (22 resistor units), RB dummies and end dummies |

The MIM caps set the size of `rf_input` and `if_buffer`. The kit's generator draws one MIM device up to 30 um a side, so the 10 pF input caps are six units of 28.75 um and the 5 pF coupling caps four units of 24.9 um, and the schematics list the same units. The kit's generators also draw res_high_po only in the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um. The W 1 resistors of `bias` and `rf_input` are drawn by the 1.41 um generator at W 1, which it accepts, and the W 0.5 bias resistors of `if_buffer` became W 0.35 units with their length trimmed to keep the value (doc/failures/resistor-kit-widths.md).

## Quad

Each switch (W 40, L 0.15, nf 8) is split into two halves of four 5 um fingers. The eight halves sit in a 2 x 4 array:

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| top | M1 | M2 | M3 | M4 |
| bottom | M4 | M3 | M2 | M1 |

The two halves of every switch lie on a diagonal, so all four switches share the centroid of the array. In each half the three outer strips are the drain (out_p or out_n) and the two inner strips the source, which keeps the Gm drain node (in_p, in_n) on the smaller diffusion. The LO tracks run between the two rows, and each half reaches its own with a short metal1 stub from its gate ring.

The four RL units stand in one row above the switches as D R2 R4 R3 R1 D. The out_p side (R1, R2) and the out_n side (R3, R4) are both centred on the row, and the end dummies have both heads on the substrate ring. A tap bar runs between the switches and the loads, because the ring alone leaves the top row just over the 15 um that LU.2 allows.

## Gm pair

M1 and M2 (W 200, L 0.25, nf 20) are each split into two groups of ten fingers, placed A B B A with a two-finger dummy at each end. The dummies have gate, source and drain on the tap bar under the row, so LVS drops them. Here the outer strips are the source and the inner strips the drain, again the smaller diffusion on the node that carries 434 MHz. The gate tracks run above the row.

The bleeders MB1 and MB2 repeat the A B B A pattern above the pair, in their own n-well with a vdd tap ring, and all their fingers share one gate bar (vbp). The four RE units sit under the pair as R1 R3 R4 R2 and the tail (one device of 40 fingers) under them. The whole cell is inside one substrate ring.

Every size of gm_pair is a variable at the top of the script. A change of `bleed_w` and `bleed_nf` moves the bleeder row, its n-well and the output columns with it (W 40 with nf 10 was drawn once as a check and passed DRC). The three bleeder tracks need a finger of at least 2.5 um. Note that bench/gm_geff.sp holds its own copy of the bleeder diode (W 4, a sixteenth of a bleeder), and the benches hold probe copies of the core devices. tests/test_probe_sizes.py fails when one of them no longer matches its cell.

## Bias

The rows run from the bottom up. The W 1 resistors (RREP as ten units of L 9.65, RBUF as thirteen of L 9.85, RTL and RRE) stand in one row between two dummies. The five RB units follow as 5.73 um by 10.2 um units between two dummies, standing vertical like RL and RE, so that the gain's resistor ratio holds across the three cells. The NMOS row sits on a tap bar: the start-up devices MSN and MST on the left, then MN2, MN1 and MN2 with one finger of MN1 between two of MN2 on each side, then MREF, MNB and MRC. MRB has its own deep n-well with its body tied to its source. The PMOS mirror is one 30-finger row in one n-well, with its drain strips in the order MP4 1 4 3 4 2 4 5 4 2 4 3 4 1 4, which is symmetric about the middle. MPD and the start-up pull-up MSP share that n-well at its end. vbn, vbp, vcm and vbuf leave on metal3 at the left edge, which faces the core, and vdd, vss and `pd` are at the right edge.

The power-down devices (the `pd` inverter, the pulls MDN, MDP and MDV, the kick switch MSS and the start-up node's pull-down MSD) sit with the start-up devices at the right end of their rows. MRB grew to W 30 and MP5 to W 160 for the stiff `vbuf`, and RBUF became five W 2.85 units, so the mirror row now holds 44 fingers with its drains still symmetric about the middle.

## rf_input

Each Cin is six MIM units in a 2 x 3 block. The two blocks are mirrored about the cell's axis, with R1 and R2 (W 1.41, L 85.64) between them. Each block's bottom plate is one metal3 sheet on `rf_p` or `rf_n`, and the top plates go to the gates, so that nothing of the RF path runs under a plate but the plate itself. `rf_p` and `rf_n` are on the bottom edge, `gate_p` and `gate_n` on the top edge toward the Gm pair, and `vcm` on the right edge.

## lo_limiter

The two chains are mirrored about a vdd strap on the cell's axis. Their PMOS rows share one n-well along that axis and the NMOS rows lie outside it. The coupling caps and the LO pins are on the left, each RF (W 0.35, L 50) runs straight along the outer edge, and the output stages and the cross-coupled latch sit at the right edge, where `out_p` and `out_n` leave on metal2 at equal length for the quad's gate lines. Each chain has a power-down column left of its first stage (header, footer, its own `pd_b` inverter and the pull device that parks it), mirrored like the rest, and `pd` leaves on the top edge, away from the LO inputs.

## if_buffer

The bottom row holds the coupling caps C1 to C4 (p side) and C5 to C8 (n side) as mirrored 2 x 2 blocks, with CF between them as two anti-parallel halves, so that each load node carries one bottom plate. Above them each follower sits in its own deep n-well, the two wells mirrored. Inside each well a p-tap ring ties the p-well to the follower's source, and the n-well ring over the deep n-well's edge is on vdd. The sinks stand A B B A between the wells with a vss ring of their own, and the bias resistors (two series units a side) lie outside the wells. The deep n-well keeps at least 16 um to the cell's edge, against the 6.3 um of the kit's spacing rule, so a neighbour can't violate it. The junction of each p-well to its deep n-well (460.94 um2 and 96.24 um, measured on the GDS as deep n-well less n-well ring) is not extracted by Magic and stands in `spice/if_buffer_wells.spice`.

The wake hold is drawn outside the bias resistors. The two transmission gates (pfet 8 um, nfet 4 um) are mirror images, each pfet in an n-well of its own tied to `vbuf`, and each reaches its follower gate bar by an equal metal2 stub and metal3 column. The logic (the `pd` inverter, the timer devices and the two inverters that make `hold_b` and `hold`) stands in four small columns on the n side, with the 1 pF timer cap CT above them, more than 30 um from the follower gates. `hold` and `hold_b` cross the cell on metal2 above the wells. The long timer sink MTN (L 4) pushes the column after it out by its extra length. `pd` enters on metal2 at the right edge beside `vbn` and `vbuf`.

## Ports

Every port is labelled in the top cell, with the schematic's names.

| Cell | Port | Layer | Where |
|---|---|---|---|
| quad | vdd | metal1 | bar under R3 and R1 |
| quad | vss | metal1 | substrate ring |
| quad | in_p, in_n | metal3 | foot of the source columns |
| quad | lo_p, lo_n | metal2 | left end of the LO tracks |
| quad | out_p, out_n | metal3 | output columns |
| gm_pair | vdd | metal1 | n-well tap ring |
| gm_pair | vss | metal1 | substrate ring |
| gm_pair | gate_p, gate_n | metal2 | left end of the gate tracks |
| gm_pair | vbn | metal1 | tail gate ring |
| gm_pair | vbp | metal1 | bleeder gate bar |
| gm_pair | out_p, out_n | metal3 | top of the output columns |
| bias | vbn, vbp, vcm, vbuf | metal3 | left edge |
| bias | vdd, pd | metal3 | right edge |
| bias | vss | metal1 | substrate ring, right edge |
| rf_input | rf_p, rf_n | metal3 | bottom edge |
| rf_input | gate_p, gate_n | metal2 | top edge |
| rf_input | vcm | metal2 | right edge |
| rf_input | vss | metal1 | tap ring |
| lo_limiter | in_p, in_n | metal3 | left edge |
| lo_limiter | out_p, out_n | metal2 | right edge |
| lo_limiter | vdd, vss | metal2 | right edge, on the straps |
| lo_limiter | pd | metal2 | top edge |
| if_buffer | in_p, in_n | metal3 | bottom edge |
| if_buffer | out_p, out_n | metal3 | top edge |
| if_buffer | vdd, vbuf, vbn, pd | metal2 | right edge |
| if_buffer | vss | metal1 | ring |

## Macro

`layout/doubal.tcl` reads the six cells' GDS files, places them and draws the wires, the supply straps and the pins, and Magic writes the macro's GDS and its LEF abstract (`make macro`). There is no router: each connection is one entry that names its net, the two pins it joins and the steps between them, and every pin position is read from the placed cell's own label, so a cell that grows still connects.

![The macro](macro_layout.png)

The core runs up the middle: `rf_input` at the bottom with the RF pins on the bottom edge, `gm_pair`, `quad`, and `if_buffer` at the top with the IF pins on the top edge. The RF, gate, Gm, load and IF nets are mirrored about the core's vertical axis and each pair is equally long (gate 70.0 um, gm 13.8 um, mix 24.0 um). `lo_limiter` sits left of the quad with the LO pins on the left edge, so LO and RF never cross, and its two gate lines are 25.9 um each. `bias` sits right of the Gm pair, and `vbn`, `vbp`, `vcm` and `vbuf` leave its left edge and run up the right side. Signals use metal2 along x and metal3 along y. vdd and vss run as metal5 straps from each cell's supply pin to metal4 trunks right of the bias, and no metal4 lies over a cell, because the MIM caps reach their top plates from metal4. `pd` enters at the right edge into the bias on metal3, runs up the bias's right side to the followers, and crosses the gap between the quad and the followers on metal4 to the limiter's top edge, because `vbn` and `vbuf` cross the same gap on metal2. The deep n-wells keep at least 13.6 um to the macro's edge against the kit's 6.3 um, since the LEF carries no keep-out.

The macro is 184.6 um by 316.6 um (58458 um2). Its pins, with positions from the lower-left corner:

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

signoff/doubal_top.toml signs the macro off: DRC in KLayout and Magic, LVS of the whole macro against spice/doubal.spice over the six leaf netlists, the LEF check, and one row from bench/macro_gain.py, which runs conv's -40 dBm tone at tt on the macro's merged-finger extraction and on the cells' own extractions side by side in one transient. The planted fault `macro_lo_swap` (tests/faults/macro_lo_swap.patch) swaps the LO pins at the macro's edge, and LVS must refuse it. The project's extraction of the macro (`build/layout/doubal.spice`) flattens the top level through the six leaf netlists and merges the fingers as for a cell.

## Checks

Each cell has its own configuration of kind analog (`signoff/CELL.toml`) with the four corners of the specification and one row on a bench that feeds the cell as its neighbours would. The figures below are from the `.ci/run` at 7336ed2, on signoff's own extraction of each cell.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Quad transimpedance, lo_p high, 0.6 mA +/- 100 uA a side (ohm) | quad_zt | 1400 to 2200 | 1800 | 1991 | 1581 | 1587 |
| Gm pair Geff at 433.92 MHz (mS) | gm_geff | 4 to 8 | 5.48 | 5.39 | 5.62 | 5.63 |
| Quad current that bias sets, one side (mA) | bias_quad_current | 0.4 to 0.9 | 0.573 | 0.530 | 0.740 | 0.644 |
| rf_input gain, source EMF to the Gm gates at 433.92 MHz (dB) | rf_input_gain | -1 to 0 | -0.26 | -0.23 | -0.25 | -0.29 |
| Quad gate crossing that lo_limiter gives (fraction of vdd) | lo_limiter_crossing | 0.75 to 1 | 0.877 | 0.892 | 0.847 | 0.848 |
| if_buffer gain into 1 kohm and 2 pF at 10.7 MHz (dB) | if_buffer_gain | -2.5 to -0.8 | -1.54 | -1.31 | -1.66 | -1.77 |

The benches feed each cell as the mixer does. gm_geff and rf_input_gain take the gate common mode from a copy of the bias cell's vcm replica (1.10 to 1.30 V over the corners), and gm_geff holds its drains at 1.0 V with vbn and vbp from a 25 uA diode each. bias_quad_current loads vbn and vbp with kit copies of the Gm tail and one bleeder, and reads half the tail current less one bleeder current, which is 16 Vsg over RREP to first order. lo_limiter_crossing drives the quad's merged extraction from the LO source of lo_start with the supply already up. if_buffer_gain feeds the load nodes through 900 ohm a side from vdd less 0.5 V, with vbn from a 25 uA diode and vbuf from a copy of MRB and RBUF, and holds the wells of `spice/if_buffer_wells.spice`. Each row's bounds catch a gross fault of its cell (an open leg, a shorted unit or a dead sink), as the comment above the row in its configuration says.

While iterating, `signoff extract signoff/CELL.toml CELL` runs the match in seconds. The planted fault `quad_gate_lo_phase` (tests/faults/quad_gate_lo_phase.patch) moves the gate stub of the top half of M1 to lo_n, and LVS of quad must refuse it.
