# Simulation cost

The whole-channel transients set the length of a sign-off run. Each point of such a deck evaluates every transistor of two extracted rings with their fourteen samplers, and takes about four Newton iterations, so the cost of a point follows the number of devices. Three changes cut it: a sampler of 27 devices instead of 33 (`doc/readout.md`), the ring's mirror simulated as one instance a device instead of 24 fingers and eight dummies (`make extract`), and steps of at most 0.4 ns in the decks whose figures allow it. The profile that set the targets and every attempt, kept or dropped, are in `doc/failures/ci-cpu-time.md`.

## Steps of each deck

Only the small-input rows depend on the two rings' relative phase, so they keep steps of at most 0.2 ns at the default reltol, and the settings that once locked the rings (trtol forced to 1, reltol=2e-3, 1 ns steps) fail them (`doc/failures/rings-locked-by-the-simulator.md`). Every other whole-channel deck takes the loosest steps at which each of its own figures stays within a tenth of its row's margin of a 0.2 ns run. Both runs of each pair below were made at tt on 2026-12-23 with `signoff sim signoff/trovco.toml BENCH --corner tt --at tmax=0.2n,0.4n` (`build/exp/steps`), with the 21-device first cut of the sampler.

| Deck | Figure | Row's margin / 10 | 0.2 ns | 0.4 ns | Time points |
|---|---|---|---|---|---|
| levels | `levels.errors` | 0 (limit 0) | 0 | 0 | 77,273 and 48,306 |
| levels | `levels.idd_ua` | 2.9 uA | 470.8 uA | 470.9 uA | |
| levels | level means (counts) | | -90.25, -45.25, -0.25, 45.25, 90.5 | -90.5, -45.25, 0.0, 45.0, 90.25 | |
| agreement | `agreement.error_pct` | 0.16% | 0.429% | 0.443% | |
| ramp | `ramp.non_rising` at K = 3 | 0 (limit 0) | 0 | 0 | 321,366 and 202,175 |

At 0.5 ns the levels deck took 47,599 points, so the truncation error and not the bound sets the steps beyond 0.4 ns. Gear at reltol=5e-3 with 1 ns steps took 23,017 points but moved the level means by 4% (-86.5 against -90.25 counts at -0.8 of full scale), and gear at the default reltol took 92,935, so neither was taken. The levels, agreement and ramp decks run at 0.4 ns. The test-mode deck compares each ring's scanned count with that ring's own edges, which do not depend on the rings' relative phase, and keeps gear at reltol=5e-3 with 1 ns steps. The slow-clock deck runs at 0.5 ns (`doc/failures/slow-clock-under-verilator.md`), and the supply bench's windows are in `doc/readout.md`.

## Time limits

A bench's `minutes` only guards against a hung run, and busy machines have run the same channel deck five to seven times slower a point than a quiet one. Every bench's `minutes` in `signoff/trovco.toml` is at least eight times its run in the table below, which was itself taken with every core busy.

## One whole run

The clean-clone `.ci/run` of commit c70b038 (2026-12-23, 11:49 to 12:13 UTC, 8 cores, empty HOME, beside a copy of the shared folder) took 139.6 CPU minutes of user time and 1.3 of system time, 140.9 in all, measured with `/usr/bin/time -v` around the whole run, in 24.0 minutes of wall time, and ended SIGNOFF PASS on both configurations. The run of commit 8a95a23 (10:36 to 11:01 UTC) took 143.9 and 1.3 minutes in 24.8 minutes, and the run before it, on commit 9c76d65, failed on two bench faults since mended (`doc/datasheet.md`). That is over the 120 CPU minutes aimed at and over the budget of `signoff/pending`'s `ci_cpu_time`, so it stays listed; on a machine with 2 cores the run would take about 75 minutes of wall time, within CI's 120.

## Second mode

The second mode's rows in CI are the drawn ring_ff alone (`signoff/ring_ff.toml`), the five DC levels and the supply current at tt and the start-up at every corner (`signoff/trovco_ff.toml`). Its other figures are `make ff-records`. The mode's decks are the first mode's decks on channel_ff (`benches/ffmode.tcl`). Before the rows were written, whole runs of those decks at tt on the schematic ring_ff took 7.4 CPU minutes for the levels and 1.8 for the start-up, and with the first drawing of ring_ff 13.0 and 10.2 (three corners), 2026-12-23. The start-up deck of both modes then ended at 11 us instead of 14, the drawing's couplings under 1 fF went to ground (`doc/ring_ff.md`), and the floorplan was redrawn (`doc/failures/ring-ff-wiring.md`). On commit 8ec4f59 the levels at tt then took 5.4 CPU minutes and the three start-ups 5.6, measured with `/usr/bin/time` around `signoff sim`, and `signoff run signoff/ring_ff.toml` took 1.7, so the mode's CI rows come to 12.7 CPU minutes against the 15 planned. In the clean-clone run of commit 0661629 below, with the machine running other simulations, the same rows read 6.8, 4.9 and about 2 minutes from their run folders.

| Bench of the mode | Simulated | Runs | CPU (min), commit 8ec4f59 | `minutes` |
|---|---|---|---|---|
| levels | 14.1 us at 0.4 ns, channel_ff with logic, then the logic's power | 1 (tt) | 5.4 | 60 |
| startup | 11 us from a supply ramp, no logic | 3 | 5.6 | 40 |
| `signoff/ring_ff.toml` | DRC, LVS, extraction, the drawn ring at three corners, one fault | | 1.7 | 10 |

The clean-clone `.ci/run` of commit 0661629 (2026-12-23, 17:37 to 18:20 UTC, 8 cores, empty HOME) ended SIGNOFF PASS on all four configurations and took 215.4 CPU minutes of user time and 1.8 of system time, 217.3 in all, in 42.7 minutes of wall time. During that run the machine also ran the mode's start-up at the ten crossings and two ring runs, and every first-mode bench took longer than in the run of c70b038 although its deck had not changed: the ring bench 0.55 against 0.4 minutes, testmode 15.6 against 8.6, smallinput 23.0 against 12.6 in all. The CPU minutes of a whole run therefore follow the machine's load, and this one cannot be set against the 150 planned with the second mode. `ci_cpu_time` stays in `signoff/pending` with this figure. A second clean-clone run, of commit 5f81830 (18:23 to 19:07 UTC), had the machine to itself and still took 229.9 CPU minutes of user time and 1.8 of system time, 231.7 in all, in 43.3 minutes of wall time, and ended SIGNOFF PASS on all four configurations. Its unchanged first-mode benches were as slow as in the loaded run (the ring bench 0.73 minutes, testmode 14.1, agreement 12.3), so the machine itself ran about 1.7 times slower than at noon. The second mode's rows took 6.8 (levels), 5.0 (start-up) and about 2.2 (`signoff/ring_ff.toml`) minutes there, 14.0 in all. A third clean-clone run, of commit 0bad3cf (2026-12-24, 03:25 to 04:59 UTC, 8 cores, empty HOME, no other work on the machine), whose only change against 581afbb is one paragraph of `doc/logic.md`, ended SIGNOFF PASS on all four configurations with exit 0 and took 518.1 CPU minutes of user time and 2.7 of system time, 520.8 in all, in 94.0 minutes of wall time, measured with `/usr/bin/time -v` around `.ci/run`; with no deck changed, that is about 2.2 times the run of 5f81830, so this machine ran slower again. A fourth, of commit e54ef76 (05:00 to 06:34 UTC, the same machine, run with `CI=true`), whose only change beside that is the text of `signoff/pending`, also ended SIGNOFF PASS on all four configurations with exit 0 and took 506.1 CPU minutes of user time and 2.6 of system time, 508.7 in all, in 93.8 minutes of wall time.

## Benches of the first mode

The table gives each bench's time in the run of 8a95a23, read from its run folders (first file to last file of each run). With every core busy a run's wall time is its CPU time within a few percent, and the ramp's two parts run side by side, so its CPU is twice its wall time. Single runs on a quieter machine took about half as long: testmode 4.6 minutes at tt and agreement 7.8 minutes (`signoff sim`, 2026-12-23). Every bench's `minutes` is at least eight times its longest run here.

| Bench | Simulated | Runs | Longest run (min) | All runs (min) | `minutes` |
|---|---|---|---|---|---|
| agreement | levels deck (14.1 us at 0.4 ns), seven ring points, the model at five levels | 3 | 8.1 | 24.2 | 85 |
| testmode | 35.7 us, whole channel in test mode, gear at reltol=5e-3 with 1 ns steps | 3 | 8.6 | 23.8 | 85 |
| ramp | two parts of 28.4 and 30.4 us side by side at 0.4 ns, whole channel with logic | 1 | 10.2 (20 CPU) | 20.4 | 100 |
| model | transconductor sweeps and .noise, seven ring points, ring noise estimate, 131072 samples in Verilator | 3 | 5.0 | 14.9 | 55 |
| smallinput | 1.69 us of the reference and 1.69 us of the whole channel, side by side | 12 | 1.3 | 12.6 | 15 |
| levels | 14.1 us at 0.4 ns, whole channel with logic, then the logic's power | 3 | 4.2 | 12.4 | 60 |
| supply | four transients of 0.45 and 0.65 us, samplers held in reset | 24 | 0.37 | 8.1 | 12 |
| noise | .noise, two ring runs, ring noise estimate | 3 | 1.9 | 5.2 | 30 |
| startup | 14 us from a supply ramp, no logic | 3 | 1.9 | 5.3 | 40 |
| flow | stock ORFS run of the logic, then the routed netlist in Icarus with SDF at both corners | 1 | 3.4 | 3.4 | 40 |
| sampler | 8 sample clocks of the readout | 3 | 1.0 | 2.8 | 15 |
| ring | 2 x 1.4 us, one ring and its readout | 3 | 0.4 | 1.2 | 12 |
| slowclock | 4.3 us at 0.5 ns, whole channel with logic, slow clock edges | 1 | 1.3 | 1.3 | 20 |
| logic | Icarus benches and two short cosimulations | 1 | 0.3 | 0.3 | 10 |
| headroom | operating points | 3 | 0.01 | 0.03 | 5 |
| faults of `signoff/trovco.toml` | `count_one_edge_late` (logic), `gm_tail_width` (model at three corners) | 4 | 6.0 | 17.1 | |
| `signoff/ring.toml` | DRC, LVS, extraction, the drawn ring at three corners, two faults | | | under 1 | 12 |

The build and `make test` took about 2 minutes. The agreement, testmode, ramp and model benches with the model's fault runs take about 100 of the 144 minutes. `ringcmp`, `sampler_offset` and `gainsupply` have no row and are not run by `signoff run`; ringcmp took 9 and 8 CPU minutes for three corners extracted and as schematics, and `make linearity` 56.
