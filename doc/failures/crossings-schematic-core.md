# Crossings ran on the schematic core

**Seen.** doc/crossings.md said that `make crossings` simulated the drawn core extracted. The run folders of that run include build/gm_pair.spice and build/quad.spice, the schematic netlists, and a scratch configuration built the same way read 7.53 dB of gain at tt against 7.46 dB with the core extracted.

**Cause.** bench/crossings.toml was written before the core was drawn and never got the two `[[cell]]` layout keys that signoff/doubal.toml has, so signoff took the schematics for gm_pair and quad.

**Fix.** bench/crossings.toml now carries the same layout keys, and the crossings were run again on the extracted core. doc/crossings.md gives the figures of the new run.
