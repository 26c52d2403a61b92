# Whole run over its CPU budget

A whole `signoff run` must fit in 120 CPU minutes, so that CI still passes on a 2-core machine. The sum of single runs on the extracted ring was about 475 CPU minutes (`doc/runtime.md`), and the whole clean-clone run of 2026-12-22 took 47 minutes of wall time on 8 cores. Nearly all of it goes into decks that hold both rings, with fourteen samplers, at steps of at most 0.2 ns.

## Where the time goes

We profiled a 3 us slice of the small-input channel deck at tt (6 sample clocks, 16,669 timepoints, 141 CPU s, eight runs side by side on 8 cores, 2026-12-22):

| Variant of the slice | CPU s | Timepoints |
|---|---|---|
| as in the benches | 141 | 16,669 |
| samplers replaced by 3 fF on each input | 34 | 16,610 |
| logic and its bridges removed | 102 | 16,644 |
| bridges kept, `d_cosim` removed | 98 | 16,660 |
| logic in Verilator instead of Icarus | 121 | 16,691 |
| `bypass=1` | 117 | 16,675 |
| steps of at most 0.3 ns | 116 | 11,653 |
| steps of at most 0.4 ns | 100 | 10,310 |

The samplers take three quarters of the time (462 of the channel's 700 transistors). The Icarus cosimulation took 40 s of the 141, although the logic does almost nothing: `d_cosim` steps the cosimulator at every accepted time point, and Icarus runs in a thread of its own that has to be woken each time.

## Attempts

1. **Device bypass** (`bypass=1` in the configuration's options). It saved 17% of the CPU time, but moved the rings. In `signoff sim signoff/trovco.toml smallinput --corner tt` the reference difference at 0.5% of full scale went from 80.8 to 86.0 kHz and the channel counted 19 against 21.2 expected, so `small_input` missed with 2.15 counts. Dropped, as it was in the first round for the period of one ring.
2. **Steps of at most 0.3 ns** in the channel deck, with the reference left at 0.2 ns. It saved 30% of the timepoints and about 15% of the CPU time, since each point took more iterations. `small_input` at tt missed with 2.11 counts at 0.1% of full scale (2 counted against 4.1). Dropped.
3. **Logic in Verilator.** `make rtl` now also builds the logic with ngspice's `vlnggen` into a library that `d_cosim` runs inside ngspice, and `spice/logic.spice` loads it. The counts are unchanged: `small_input` at tt read 0.114 and 0.107 counts and the mismatch samples 0.671 and 0.652, exactly as with Icarus. The four runs took 50.6 CPU minutes against 58.5 before, on a busier machine. Kept.
4. **Shorter supply windows.** The supply bench's zero-input transients now measure 16 periods after 0.3 us instead of 20 periods after 0.4 us and end at 1.0 us instead of 1.1 us (0.8 us was too short at ss_cold, `doc/failures/supply-zero-input-window.md`), and its full-scale ones end at 1.05 us instead of 1.4 us. On two mismatch samples at tt the zero-input difference agreed with the old window within 0.1 kHz (-54.14 against -54.14 kHz, and 0.05 against -0.05 kHz). At ss_cold two samples read shift_pct 0.027% and 0.012% at 2.35 CPU minutes a sample, against 0.030% and 0.008% at 3.0 minutes before. Kept.

5. **Samplers of the supply bench held in reset as their input devices.** The supply bench never clocks its samplers, so each one shows the rings only its tail, its two input pairs, the resets on the NMOS pair's drains and the PMOS pair's switches, nine of its 33 transistors. `benches/supply.tcl` now writes that view of the run's own sampler netlist (`scripts/idleview.tcl`, tests in `tests/scripts/idleview.test`) into a copy of the channel and runs the same four transients on it. Without mismatch at tt the two decks read (`signoff sim signoff/trovco.toml supply --corner tt --samples 0`, and the old deck through a copy of the configuration, 2026-12-22):

   | Figure | All 33 devices | Idle view |
   |---|---|---|
   | Zero-input period at 1.62 V | 376.19 ns | 376.15 ns |
   | Full-scale deviation | 16.135 MHz | 16.126 MHz |
   | Full-scale gain, P and N side | 55.163 and 55.134 counts | 55.061 and 55.174 counts |
   | Wall time, same machine load | 270 s | 100 s |

   A mismatch sample draws other values for the rings' devices than before, because the deck holds fewer devices, so the eight samples of the row are new draws. Two of them at ss_cold read shift_pct 0.013% and 0.031%. Kept.

6. **The ramp in two parts side by side.** The ramp was the longest single run of a whole sign-off (about 43 CPU minutes), and signoff starts it only after the rows listed before it, so it ended last. `benches/ramp.tcl` now simulates the 100-sample ramp as two whole-channel runs at once, from sample 0 and from sample 43, each from reset with three samples held at its starting input. The parts overlap by ten reads, and every step of the moving sum is taken from one part (`ramp::analyse_parts`, tests in `tests/scripts/ramp.test`). In the overlap the two parts read within 2 counts of each other, as the quantisation allows. `signoff sim signoff/trovco.toml ramp --corner tt` (2026-12-22, machine loaded with five other jobs) read 0 non-rising steps at K = 3, as the single run did, in 24.5 minutes of wall time and 47.8 CPU minutes (155,788 and 166,450 timepoints). This costs about 5 CPU minutes more and saves about 20 minutes of wall time. Kept.

7. **A sampler of 27 devices.** The sampler kept its NMOS StrongARM core, its four resets and its output buffers, but the PMOS pair now takes its sources from CLK, so it needs no switches and no clock inverter, and the NOR latch became a latch set through one NMOS a side against weak keepers (`doc/readout.md`). A first cut of 21 devices, without the resets of DP and DN and with the latch set straight from the sense nodes, remembered its last input (`doc/failures/saff-latch-memory.md`). We timed a 3.1 us slice of the small-input channel deck at tt at 0.2 ns steps with the cells of one signoff run, the variants of each round side by side on a machine running other jobs (2026-12-23, `build/exp/prof`, ngspice's `rusage all`):

   | Variant of the slice | Round 1 CPU s | Round 2 CPU s | Round 3 CPU s |
   |---|---|---|---|
   | samplers of 33 devices, Magic's ring | 131 | 101 | 93 |
   | samplers of 21 devices, Magic's ring | 97 | | 67 |
   | samplers of 27 devices, Magic's ring | | 97 | 78 |
   | samplers of 27 devices, fingers joined (attempt 8) | | 78 | |
   | samplers replaced by 3 fF on each input, Magic's ring | 43 | | |
   | the same, fingers joined | | 18 | |

   Every variant took 16,900 to 17,000 time points at about four Newton iterations each, and the load of the device models was three quarters of the time. Rounds run side by side disagree by up to 30%, so only ratios within a round count. The 27-device sampler takes 0.84 of the old slice (round 3), and with the joined fingers the slice takes 0.77 of the old one (round 2). Kept.
8. **The mirror's fingers joined.** Magic extracts each mirror device of the drawn ring as 24 fingers and adds eight shorted dummies, 56 instances a ring against 2 in the schematic. `make extract` now runs `signoff extract` and `scripts/fingers.tcl`, which joins fingers of one model, gate, bulk and length between the same two nets into one instance with `nf` fingers and the summed width and diffusion, and leaves out devices whose four terminals are one net. The channel's benches simulate that netlist (`extracted` in `signoff/trovco.toml`), while `signoff/ring.toml` still judges Magic's own. The ring bench read the same rest frequency as on Magic's netlist (43.357 against 43.357 MHz at tt, 43.491 against 43.489 at ss_cold, 42.193 against 42.195 at ff_hot, `signoff sim signoff/trovco.toml ring --corner tt,ss_cold,ff_hot`, 2026-12-23), and a slice with the 21-device sampler took 59 s against 79 s on Magic's netlist in a run side by side. A mismatch sample draws one value for each joined device instead of one a finger, which is the statistics of the fingers' mean. Kept.
9. **Steps chosen by each deck's own figures.** Only the small-input rows depend on the two rings' relative phase. The levels, agreement and ramp decks run at steps of at most 0.4 ns, where every figure stays within a tenth of its row's margin of the 0.2 ns run (`doc/runtime.md`). Beyond 0.4 ns the truncation error sets the steps (0.5 ns took 47,599 points against 48,306 at 0.4 ns), and gear at reltol=5e-3 with 1 ns steps moved the level means by 4%, so neither was taken. Kept.
10. **Shorter supply windows.** Eight ring periods from 0.15 us read the zero-input difference of the rings within 1.6 kHz of sixteen periods from 0.3 us (two samples at tt, where the row's margin is about 155 kHz), and the four transients end at 0.45 and 0.5 us instead of 1.0 and 1.05 us (the full-scale ones at 0.65 us since, `doc/failures/supply-full-scale-window.md`). A sample at ss_cold took 28 CPU s against 2.35 minutes. Kept.
11. **Small-input rows from edge times.** The rows compare the rings' frequency difference from interpolated crossings over three sample periods inside the whole-channel deck with the reference over the same window (`benches/smallinput.tcl`). A run takes 1.2 to 1.7 CPU minutes against 12.7, so the mismatch row now runs at every corner. The settings that once locked the rings read 3.28 counts at 0.1% of full scale and miss the row. Kept.
12. **Ring points of the model at 0.2 ns.** The model bench reads seven ring points at 0.1 ns steps over four sample periods, about 4 of its 5 to 6.5 CPU minutes. At 0.2 ns the run at tt took 217 CPU s against about 300 s, but the model's THD moved from -74.9 to -77.2 dB, 2.3 dB of the 3 dB within which it must agree with `make linearity`. Dropped.
13. **Test-mode deck at 2 ns steps.** The deck's figure compares each ring's scanned count with its own edges. At steps of at most 2 ns it still read 0 counts at tt (1471 and 1177 edges), but took 368 CPU s against 273 s at 1 ns on a machine with a similar load, because gear's truncation error and not the bound set its steps. Dropped.

14. **Start-up deck to 11 us.** The start-up row's limit is 10 us and no corner or crossing of either mode starts later than 6.21 us (`doc/crossings.md`), so the deck now ends at 11 us instead of 14, which leaves a microsecond past the limit to see the tails stay settled. It saves a fifth of each start-up run, about 1 CPU minute for each mode's three corners. Kept.

## What is left

The clean-clone run of commit 8a95a23 took 143.9 CPU minutes and 24.8 minutes of wall time on 8 cores (`doc/runtime.md`), against 307 before attempts 7 to 11. The agreement, testmode, ramp and model benches, with the model's fault runs, take about 100 of those minutes. Each is either a whole-channel deck of 14 to 60 us at the steps its figures need or seven ring points at 0.1 ns, and the samplers still take about half of every channel deck's point. What would cut further changes what is signed off: a shorter test-mode window than the 64 sample clocks of the specification, or fewer ring points in the model.
