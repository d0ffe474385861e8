# Resistor widths that the kit can't draw

**Seen.** The schematics of `bias` and `rf_input` used res_high_po of W 1 um (RREP, RBUF, RTL, RRE, Rg) and `if_buffer` used W 0.5 um (its 100 kohm bias resistors). Magic's sky130 Tcl has generators only for the kit's five widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), so there was no W 1 or W 0.5 device to place. Once a width was drawn, the finger merge then refused an `if_buffer` unit of L 51.025 um, because Magic writes a resistor's length to 0.01 um and extracted it as 51.03.

**Cause.** The first cut sized the bias resistors by value and matching alone, and the schematic netlists simulate any width. The kit's res_high_po model takes any W, but its layout generators don't.

**Fix.** The 1.41 um generator draws W 1 correctly (it extracts as the generic res_high_po with w=1 and passes both DRC decks), so `bias` keeps W 1, drawn as short series units (RREP ten units of L 9.65, RBUF thirteen of L 9.85) to fit the cell, and `rf_input` takes the kit width W 1.41 at L 85.64 for its 20 kohm. `if_buffer` takes W 0.35 units, two in series a side at L 51.03. Every length was trimmed so that the value, head resistance included, stays within 0.05 % of the signed-off one, checked with an ngspice operating point, and every length is on the 0.01 um grid that Magic writes.
