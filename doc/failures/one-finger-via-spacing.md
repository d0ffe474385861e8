# Metal1 spacing at the vias of one-finger logic devices

**Seen.** The first layout of the wake logic in `if_buffer` failed m1.2 (metal1 spacing, 0.14 um) in both decks, 15 places in KLayout and 102 in Magic, all in the four inverter columns. The switches and the rest of the cell were clean.

**Cause.** Magic's via1 comes with a metal1 pad of 0.36 by 0.26 um, the long side across the finger. The two strips of a one-finger L 0.15 device are only 0.44 um apart, so a via on each strip at the same height leaves 0.08 um between the pads. On the fingers of W 0.42 to 1 um, a via at the centre of a strip also comes within 0.1 um of the gate contact at the end of the finger. Note that `strips` in layout/draw.tcl puts the strips of a one-finger L 0.15 device 0.24 um from its centre, where the generator draws them at 0.22 um (l / 2 + 0.145). Its pitch is right for two fingers or more.

**Fix.** Each logic device has a gate contact only at the end that faces the gate bar (the generator's `topc` and `botc`). Its source runs on metal1 straight out of the other end onto the tap bar, so it needs no via, and the drain via sits 0.15 um off the centre of the finger, away from the gate contact. The timer sink, whose gate goes down to `vbn`, keeps vias on both strips, which its L 0.5 leaves room for. The same layout, with every new size scaled by 1.05 (and by 0.95, held at the kit's minimum width of 0.42 um), passes both decks.
