# Cosimulation sent back in time by a slow sample clock

A levels run at tt whose sample clock had 1 ns edges through 2 kOhm, instead of 100 ps through 50 Ohm, stopped at 12.3 us with `Error: time reversal (1.2307691e-05->1.230765714e-05) in Icarus Shim VPI!` (`signoff sim` on a copy of `benches/levels.sp`, 2026-12-22). The logic's d_cosim model had a 100 ps output delay. When Icarus produces an output more than that delay before the end of an accepted analog step, d_cosim shortens the next step to the logic's time. A slow clock edge through 2 kOhm makes ngspice reject and retry steps around the edge, and a retried step that ended before the logic's time fed it an input event from its past. We raised the d_cosim output delay to 1 ns, so an output of the logic lands inside the step that ngspice is already taking and no step is cut back to it. OUT is read in the middle of the 488 ns sample period, so 1 ns costs nothing. The same slow-clock run then converted its five levels with 0 errors. The case is kept as the row `dc_levels_slow_clock` at tt. It first ran the whole levels deck with `clkedge = 1 ns` and `clkres = 2 kOhm`, and now runs a short deck of its own with the same clock, two levels of three samples (`benches/slowclock.sp`).
