# Supply stacks of the macro under DRC

**Seen.** The first DRC run of the wired macro (`signoff run signoff/doubal_top.toml --only drc,lvs,lef`) reported met3.6 (minimum metal3 area) at ten of the eleven supply stacks, where a metal1 or metal2 pin is taken up to the metal5 straps, and one via4.2 (via4 spacing) on the vdd trunk. LVS and the LEF check passed on the same layout.

**Cause.** The stacks repeat the limiter's old mistake (doc/failures/via-stack-metal3-area.md): a via2 and a via3 on one spot leave a metal3 island of about 0.13 um2. The via4 error came from the straps of the limiter's and the bias's vdd pins, which lie 1.55 um apart: the two straps merge into one piece of metal5, and each dropped its own via4 onto the trunk.

**Fix.** The `via` helper of layout/doubal.tcl paints a 0.5 um metal3 pad whenever a stack passes through metal3, and a strap that lands within 2.5 um of one already on its trunk shares that strap's via4. Both DRC decks then passed.
