# The duty servo of lo_limiter_2x: too little gain, then overshoot, then no headroom

**Seen.** The first servo left the duty at 50.17 % at tt, where the chain alone gives 50.29 % at tt and 49.90 % at ss_cold. After its gain was raised, a kick on the integrating node overshot by 5.6 % at tt. Later, at ss_cold, the tail of the servo amplifier sat in triode.

**Causes and fixes.**
- The trim resistor loads the integrating node, so the integrator leaks, and the loop's DC gain was only about 3. That gain is set by the amplifier's gm times the first stage's input impedance, not by the trim resistor. The amplifier current was doubled, for a loop gain of about 6.
- With more gain, the 13 ns low-pass on the output and the first stage's input pole sat too close to the crossover. The low-pass cap went from 0.25 to 0.15 pF (8 ns). A 5 pF integrating cap also cured the overshoot, but it was slower and much larger.
- The W 4, L 2 PMOS mirror of the amplifier needed 1.36 V, which left 0.19 V across the input device at ss_cold. The mirror became W 16, L 1, with the tail and bias devices at L 1, and its node now sits at 0.67 V at tt and 0.49 V at ss_cold.

**Now.** iq_servo_step (schematic, CI run at 7b5e7eb) reads an overshoot of 0.56 to 3.27 % with at most one overshoot at the four corners, settling to 2 % in 109 to 201 ns.
