# Start-up fault went blind once the bias was drawn

**Seen.** The planted fault `no_startup` patched only the bias schematic. Once signoff/doubal.toml simulated the bias from its merged extraction, the patched schematic no longer reached any bench, so bias_start would have kept its start-up and the fault would not have been caught.

**Cause.** A drawn cell is simulated from its layout, so a fault in the schematic alone changes nothing that the benches see, as with `re_short` in the Gm pair before it.

**Fix.** The patch ties the gate of MST to vss in layout/bias.tcl as well, and its build makes both `build/bias.spice` and `build/layout/bias.spice`. LVS of the patched copy still matches, and bias_start on it read 5.5e-6 uA at tt before the CI run, where the fault failed bias_no_zero_state at every corner.
