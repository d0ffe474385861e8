# p-taps inside the follower wells turned into n-taps

**Seen.** The first `if_buffer` layout passed KLayout's DRC and LVS, but Magic's full rules reported 1,624 tap.10 errors inside the two deep n-wells.

**Cause.** The script drew the p-tap ring of each follower's p-well before it painted the n-well ring over the deep n-well's edge. Magic paints by layer type, and the n-well it painted afterwards over the ring's corners turned those p-taps into n-taps.

**Fix.** The wells are painted first and the taps last. Both decks and LVS pass, and the p-well of each follower is tied to its source by the ring as drawn.
