# pd shorted to vbn in the macro

**Seen.** The first wiring of `pd` in layout/doubal.tcl made the macro's extraction put the gates of the Gm tail and the follower sinks on `pd`, and LVS reported the port `pd` with five extra nfet gates and the net `vbn` unmatched. The merge of the macro's extraction stopped on an nfet with its gate on `pd` and its drain on `if_p`.

**Cause.** The wire from the limiter's `pd` pin crossed the gap between the quad and the followers on metal2, 4.2 um above the quad's top edge. The bias had grown by 4 um in height with its power-down devices, so `vbn`'s metal2 run across the same gap, 4 um above the bias's top edge, came within 0.1 um of that track and merged with it.

**Fix.** `pd` crosses the gap on metal4, which no other net of the gap uses. Each cell pin is still read from its label, so the two tracks could meet again if a cell grew, but LVS of the macro in signoff/doubal_top.toml would then fail as it did here.
