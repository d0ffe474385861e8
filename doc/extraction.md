# Core extraction

Every whole-mixer bench simulates the drawn core (`gm_pair` and `quad`) from the project's own extraction. `layout/extract.tcl` flattens each cell in Magic and extracts it with its wiring capacitance, one transistor a finger. `layout/merge_fingers.py` then joins the parallel fingers of each device into one instance with the schematic's W and nf, sums each net's junction area and perimeter over the fingers, drops the dummies (every terminal on one net) and names the inner nets and the devices as the schematic does (`src_p`, `tail`, `load_p`, `XM1`). The capacitors are kept as Magic found them. `make layout` writes the result to `build/layout/gm_pair.spice` and `build/layout/quad.spice`, and signoff/doubal.toml names them as each cell's `extracted` netlist, so signoff holds them to the schematic and to at least half of Magic's capacitance in every run.

The merge changes the simulation, not the circuit. signoff's own extraction writes one transistor a finger, 120 instances for `gm_pair` (with its dummies) against 9 in the schematic, and each instance carries its own model evaluation. The merged `gm_pair` has 9 devices and 39 wiring capacitors, the merged `quad` 8 devices and 33 capacitors. The kit's mismatch goes as 1/sqrt(L W) with W summed over the fingers, so a merged device keeps the spread of the drawn one.

## Against signoff's extraction

We ran conv and nf once at tt on both netlists, with the work tree of commit b2cee83. The merged netlist came from `signoff sim signoff/doubal.toml conv --corner tt` (and `nf`), and signoff's own from `signoff sim bench/extraction.toml conv --corner tt` (and `nf`), which `make extraction_check` repeats. Both run the same decks with the other four cells as schematic netlists.

| Figure at tt | Merged fingers | signoff's extraction | Difference |
|---|---|---|---|
| Conversion gain at -40 dBm (dB, conv) | 7.4464 | 7.4473 | 0.0009 |
| Conversion gain at -18 dBm (dB, conv) | 7.2579 | 7.2589 | 0.0010 |
| Compression (dB, conv) | 0.1886 | 0.1884 | 0.0002 |
| Least Gm drain margin, -40 dBm (V, conv) | 0.4202 | 0.4208 | 0.0005 |
| DSB noise figure estimate (dB, nf) | 9.062 | 9.051 | 0.011 |
| CPU time of conv, both levels (s) | 125 | 467 | |
| CPU time of nf (s) | 32 | 193 | |

The gain agrees within 0.001 dB and the noise estimate within 0.011 dB, against the 0.1 dB and 0.2 dB that we allow. conv runs 3.7 times faster and nf 6 times faster on the merged netlist.

## Limits

The comparison was run at tt only. The other corners were not compared, and neither were offset, the model bench and lo_start. A layout change that joins two nets inside a cell (the planted `re_short` does) still merges, because the match follows the schematic of the same copy. A layout device with no counterpart in the schematic, or a W that differs, stops `make layout`. The planted quad gate fault therefore builds only the GDS, which is all that LVS in signoff/quad.toml reads.
