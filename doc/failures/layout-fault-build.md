# Planted quad gate fault stopped in its own build

**Seen.** The first CI run with the merged core extraction failed signoff/quad.toml: the planted fault `quad_gate_lo_phase` read as no catch, because its build (`make layout`) exited 1 in build/layout/quad.spice.

**Cause.** `make layout` now also merges the extracted fingers into the schematic's devices, and that step stops when a layout device has no counterpart in the schematic. A gate on the wrong LO phase is exactly such a device, so the fault was refused by our own build before signoff's LVS could see it.

**Fix.** The fault's build draws only the GDS (`make build/layout/quad.gds`), which is all that the quad's analog configuration reads. The stop in the merge stays, since a whole-mixer run must never simulate a core that does not match its schematic.
