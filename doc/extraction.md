# Cell extraction

Every whole-mixer bench simulates all six cells from the project's own extraction. `layout/extract.tcl` flattens a cell in Magic and extracts it with its wiring capacitance, one transistor a finger. `layout/merge_fingers.py` then joins the parallel fingers of each transistor into one instance with the schematic's W and nf, sums each net's junction area and perimeter over the fingers, drops the dummies (every terminal on one net), pairs each resistor unit and MIM unit with its schematic device, and names the inner nets and the devices as the schematic does (`src_p`, `core_n`, `XMREF`). The capacitors are kept as Magic found them. `make layout` writes the result to `build/layout/CELL.spice`, and signoff/doubal.toml names it as each cell's `extracted` netlist, so signoff holds it to the schematic and to at least half of Magic's capacitance in every run.

The merge changes the simulation, not the circuit. signoff's own extraction writes one transistor a finger (120 instances for `gm_pair` with its dummies, against 9 in the schematic), and each instance carries its own model evaluation. The kit's mismatch goes as 1/sqrt(L W) with W summed over the fingers, so a merged device keeps the spread of the drawn one. Because the merged devices keep the schematic's names, the benches' probes of inner devices (MREF and MST of `bias`, the sinks M3 and M4 of `if_buffer`) work on the extracted cells too.

| Cell | Devices after the merge | Wiring capacitors |
|---|---|---|
| bias | 45 | 155 |
| rf_input | 14 | 14 |
| gm_pair | 9 | 39 |
| quad | 8 | 33 |
| lo_limiter | 24 | 55 |
| if_buffer | 18 | 37 |

Magic reports about 4.5 % of extra capacitance across each MIM unit, on top of the device itself, from the top metal's fringe over the bottom plate (456 fF a side across Cin, 233 fF across each coupling cap of `if_buffer`). It is kept, since both extractions carry it.

## Against signoff's extraction

`make extraction_check` runs conv and nf at tt and ss_hot and bias_start at ss_cold on both netlists: the merged one through signoff/doubal.toml and signoff's own, one device a finger, through bench/extraction.toml. In the second, `bias` and `if_buffer` stay merged, because conv and bias_start probe their devices by name and signoff's extraction renumbers them. So the comparison covers the merge of `gm_pair`, `quad`, `rf_input` and `lo_limiter`. It was run once on the work tree of commit b6dc89a with all six cells drawn.

| Figure | Corner | Merged fingers | signoff's extraction | Difference |
|---|---|---|---|---|
| Conversion gain at -40 dBm (dB, conv) | tt | 7.4146 | 7.4155 | 0.0009 |
| Conversion gain at -18 dBm (dB, conv) | tt | 7.2232 | 7.2243 | 0.0011 |
| Least Gm drain margin, -40 dBm (V, conv) | tt | 0.4077 | 0.4084 | 0.0007 |
| Conversion gain at -40 dBm (dB, conv) | ss_hot | 7.5438 | 7.5358 | 0.0080 |
| Compression (dB, conv) | ss_hot | 0.1772 | 0.1741 | 0.0031 |
| Least Gm drain margin, -40 dBm (V, conv) | ss_hot | 0.1531 | 0.1530 | 0.0001 |
| DSB noise figure estimate (dB, nf) | tt | 8.8885 | 8.8769 | 0.0116 |
| DSB noise figure estimate (dB, nf) | ss_hot | 9.1787 | 9.1686 | 0.0101 |
| Bias settling (us, bias_start) | ss_cold | 1.8525 | 1.8525 | 0 |

Every figure agrees well inside what we allow (0.1 dB of gain, 0.2 dB of noise figure, 0.05 us of settling). The CPU times of these runs, taken with eight other simulations sharing the machine, were 191 s against 749 s for conv at tt and 76 s against 602 s for nf at tt, so the merged netlist runs about four times faster in conv and eight times in nf.

The merged `bias` and `if_buffer` were checked through their own configurations, with a scratch copy of each that names the merged netlist as `extracted`. The copy of signoff/if_buffer.toml (and of signoff/rf_input.toml) read the cell's gain within 0.003 dB of signoff's extraction at the four corners. The copy of signoff/bias.toml read the quad current reference as 0.5731, 0.5338, 0.7462 and 0.6401 mA at tt, ss_cold, ss_hot and ff_hot, against 0.5731, 0.5296, 0.7398 and 0.6444 mA on signoff's extraction, within 0.9 %.

## Limits

The bias_start comparison runs on the merged `bias` and `if_buffer` on both sides, so it tests only the other cells' extraction. Offset, the model bench, lo_start and lo_loop were not compared. A layout change that joins two nets inside a cell (the planted `re_short` does) still merges, because the match follows the schematic of the same copy. A layout device with no counterpart in the schematic, or a W or L that differs, stops `make layout`. The planted quad gate fault therefore builds only the GDS, which is all that LVS in signoff/quad.toml reads.
