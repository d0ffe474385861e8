# The offset bench reads the start of the LO, not the settled offset

**Seen.** The offset bench averages if_p less if_n over 40 LO periods from 0.2 us after the LO starts at the operating point. We ran the deck of its first mismatch sample at tt from the CI run at 6797b91 (all six cells extracted), with the transient carried on to 3 us. The differential mean read 7.62 mV in the bench's window, the figure that the bench printed, then 3.86 mV at 0.6 us, 1.99 mV at 1 us and 0.22 mV at 2.8 us. At the operating point it was 0.23 mV. The decay has a time constant near 0.6 us.

**Cause.** When the LO starts, the load nodes step to their running level, and their mismatch makes part of the step differential. The 5 pF coupling caps carry that step to the follower gates, which return to vbuf through 100 kohm, 0.5 us. The window lies inside that settling, so the bench reads the step together with the followers' own offset.

**Outcome.** The bench is kept, and the datasheet gives the row's window and says that it is not the settled offset. The figure of the window is larger than the settled one in this sample, and the 10 mV row holds with it. A settled figure needs about 3 us of transient a sample, ten times the CPU of the 30 samples now run, or a start with the coupling caps at their running charge.
