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

RUNTIME_TABLE
