# Core layout

The quad and the Gm pair are drawn by one Magic script, `layout/core.tcl`. Every transistor and resistor comes from the kit's own generators in Magic's sky130 Tcl (`sky130::sky130_fd_pr__nfet_01v8_draw` and its siblings), each drawn once into a small device cell and placed by the script. The wiring is plain rectangles and vias: metal1 for gate rings and taps, horizontal metal2 tracks over the fingers for sources and drains, and vertical metal3 columns that join the tracks. `make layout` runs the script in batch and writes `build/layout/quad.gds` and `build/layout/gm_pair.gds`.

![quad (left) and gm_pair (right)](core_layout.png)

The picture is made by `make picture` (`layout/picture.py`, KLayout's Python module) from the GDS files.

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

## Checks

Each cell has its own configuration of kind analog (`signoff/quad.toml`, `signoff/gm_pair.toml`) with the four corners of the specification and one row on a bench that feeds the cell as its neighbours would.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Quad transimpedance, lo_p high, 0.6 mA +/- 100 uA a side (ohm) | quad_zt | 1400 to 2200 | 1800 | 1991 | 1581 | 1587 |
| Gm pair Geff at 433.92 MHz (mS) | gm_geff | 4 to 8 | 5.50 | 5.41 | 5.65 | 5.66 |

The figures are on the extracted netlists (`signoff sim signoff/quad.toml quad_zt --corner C` and the same for gm_pair). The gm_geff bench takes its gate common mode from a copy of the bias cell's vcm replica, which gives 1.20 V at tt and 1.11 to 1.30 V over the corners. Its drains are held at 1.0 V, and vbn and vbp come from a 25 uA diode each.

While iterating, `signoff extract signoff/quad.toml quad` runs the match in seconds. The planted fault `quad_gate_lo_phase` (tests/faults/quad_gate_lo_phase.patch) moves the gate stub of the top half of M1 to lo_n, and LVS of quad must refuse it.
