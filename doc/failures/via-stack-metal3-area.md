# Metal3 under the minimum area at stacked vias

**Seen.** KLayout's and Magic's DRC reported met3.6 (minimum metal3 area) at the stacked vias from metal1 to metal4 in `lo_limiter` and at the Rg heads in `rf_input`. The limiter's first layout also put tap implants 0.125 um outside the cell's edge.

**Cause.** A via2 and via3 landing on its own leaves a metal3 island far under the 0.24 um2 minimum, since no wire runs on metal3 there. The `tap` helper grows the implant past the tap's metal, so a tap bar drawn to the edge of the cell leaves implant outside it.

**Fix.** Each stack gets an explicit metal3 pad of 0.5 to 0.6 um a side, and tap bars end 0.2 um short of the cell's edge.
