# Rings locked together by the simulator

The whole-channel decks read small differences between the two rings as zero. At tt, with the levels deck's settings (trapezoidal rule, `reltol=2e-3`, 1 ns step, trtol forced to 1 by the XSPICE bridges), 0.1% and 0.5% of full scale gave 1 and 17 counts over 36 samples, where the rings' own frequency difference gives 4.4 and 22.2. The two rings share one time grid, and the truncation error that each ring picks up depends on where the other ring's edges put the time points. That error works like a weak coupling that depends on their relative phase, so two rings whose frequencies differ by less than the lock range run at one frequency. The circuit is not at fault: the rings with their transconductor and no logic, at `reltol=1e-3` and a 0.2 ns step, read 17.8 and 90.4 kHz at those inputs, in proportion, and a run at `reltol=1e-4` and a 0.05 ns step agreed within 1 kHz.

We searched the settings with the `smallinput` bench at tt (`signoff sim` on a clone of the landed circuit, 2026-12-22). Over 36 samples the expected counts were 4.4 and 22.2.

| Method, reltol, step | 0.1% | 0.5% | CPU s a sample clock |
|---|---|---|---|
| trapezoidal, 2e-3, 0.5 ns, `xtrtol=7` | 0 | 5 | 7.7 |
| trapezoidal, 1e-3, 0.2 ns, `xtrtol=7` | 4 | 22 | 13.5 |
| gear, 4e-3, 1 ns, `xtrtol=7` | 0 | 0 | 6.4 |
| gear, 3e-3, 1 ns, `xtrtol=7` | -1 | 1 | 12.6 |
| gear, 2e-3, 2 ns, `xtrtol=7` | 0 | 0 | 12.3 |
| gear, 2e-3, 1 ns, `xtrtol=7` | 4 | 22 | 12.1 |

The CPU figures were taken on a machine running six other simulations. Gear at `reltol=2e-3` with a 1 ns step was the cheapest setting that held the relative phase on that circuit, and the whole-channel decks first moved to it. Once the drawn ring, the native mirror and the complementary sampler were in, the same setting locked the rings again. In a `signoff run` on a clean clone (2026-12-22, stopped once this was seen), the supply bench on gear read zero-input offsets under 0.01 count a sample in all eight mismatch samples at tt, where its converged run reads -0.37 count (-54 kHz) for the second sample. Every whole-channel deck then took the trapezoidal rule at the default `reltol=1e-3` with steps of at most 0.2 ns, the setting that read 4 and 22 counts above and agreed with `reltol=1e-4` and 0.05 ns, at 12% more CPU than gear on the first circuit. Now only the small-input decks and the zero-input runs of the supply bench keep 0.2 ns. The levels, agreement and ramp decks take 0.4 ns, where each of their figures stays within a tenth of its row's margin of the 0.2 ns run, the test-mode deck compares each ring with its own edges on gear at `reltol=5e-3` with 1 ns steps, and the supply bench's full-scale runs, whose rings are about 16 MHz apart and far from any lock, stay on gear at 1 ns. The rows `small_input` and `small_input_mismatch` hold the relative phase at every corner. Each compares the rings' frequency difference, read from interpolated crossings over three sample periods inside the whole-channel deck, with a reference run of the channel netlist without its logic at converged tolerances, and fails beyond 2 counts over 36 samples (8.1 kHz). The settings that once locked the rings read 3.28 counts at 0.1% of full scale and miss the row (`doc/failures/ci-cpu-time.md`). Note how sharp the edge is. The lock range moved with the circuit, so a change that speeds the rings or sharpens their edges must be checked against these rows again.
