# Slow-clock row blind under Verilator

The row `dc_levels_slow_clock` guards the fix of `doc/failures/cosim-time-reversal.md`, the 1 ns output delay of the logic's d_cosim model. That failure was found with the logic in Icarus, whose shim stops the run with `time reversal`. The channel decks now run the logic in Verilator. Verilator's shim keeps no time of its own to go back from, so a step that ngspice rejects after the logic has run past it leaves only d_cosim's note in the log:

```
Instance: a.xlogic.acore   Message: XSPICE time is behind vtime:
XSPICE 5.890682263530965e-07
Cosim  5.891069640278844e-07
```

We put the 100 ps delay back in a scratch copy of the tree and ran the new slow-clock deck (below) at tt at the levels deck's settings (trapezoidal rule, 0.2 ns steps, edges 4 to 9 read), with the old readers. ngspice printed the note just after seven of the eight CLKS edges, the first at 589 ns, and ran to the end. The counts were right (0 errors, level means -44.5 and +45.5 counts at -0.4 and +0.4 of full scale), and signoff judged the row met, because the note is not an error line. The product, with its 1 ns delay, printed no such note.

Fix: `XSPICE time is behind vtime` voids a run in the one log rule of `scripts/figures.tcl` (`doc/failures/log-readers-three-rules.md`). The case has its own short deck, `benches/slowclock.sp`, so that it no longer takes a whole 14.1 us levels run. It holds -0.4 and then +0.4 of full scale for three samples each (one settling, two measured, read at CLKS edges 3 to 8) with the sample clock's 1 ns edges through 2 kOhm, and its post (`benches/slowclock.tcl`) voids the run on any line of the rule before it counts level errors as the levels bench does. The levels are 0.8 of full scale apart, far from any lock of the two rings, so the deck needs no 0.2 ns steps.

How often the 100 ps logic fell behind depended on the step control, so the deck was chosen by the runs below, all at tt on 2026-12-23. Gear was cheapest, but at 0.5 ns steps it let the 100 ps logic through without a note, and at 1 ns it caught it once. The deck keeps the trapezoidal rule of the other channel decks with steps of at most 0.5 ns, which caught it at four of eight CLKS edges for 1.4 CPU minutes.

| Method, steps, edges read, reader | Logic delay | Result | ngspice CPU | `signoff sim` CPU |
|---|---|---|---|---|
| trapezoidal, 0.2 ns, 4 to 9, old | 1 ns | 0 errors, counts -44 -45 -45 32 44 46, no note | 185 s | 191 s |
| the same | 100 ps | 0 errors, met, seven notes | 168 s | 175 s |
| gear at reltol=5e-3, 1 ns, 3 to 8, one rule | 1 ns | 0 errors, no note | 98 s | 107 s |
| the same | 100 ps | one note (2.542 us), post exits 1, row not measured | 94 s | 101 s |
| gear at reltol=5e-3, 0.5 ns, 3 to 8, one rule | 100 ps | 0 errors, met, no note | 79 s | 84 s |
| trapezoidal, 0.5 ns, 3 to 8, one rule (the deck) | 1 ns | 0 errors, counts -46 -44 -44 30 46 45, no note | 79 s | 83 s |
| the same | 100 ps | four notes (0.589, 1.077, 2.054 and 4.007 us), post exits 1, row not measured | 109 s | 113 s |

Each run was `signoff sim signoff/trovco.toml slowclock --corner tt --out build/...`, the 100 ps runs in scratch copies of the tree with `delay=100p` in `spice/logic.spice`, two at a time. ngspice CPU is its own `Transient analysis time`, and the last column the user time of the whole `signoff sim` under `/usr/bin/time`. The 14.1 us levels deck with the slow clock and the 100 ps delay under Verilator was not run.
