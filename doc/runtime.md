# Simulation cost

The whole-channel transients set the length of a sign-off run. The first typical run of the levels bench, with ngspice's default tolerances and a 0.5 ns step, took 5.66 ms a timepoint and 34.3 CPU seconds a sample clock, on a machine that was running other simulations beside it. With `reltol=2e-3` and a 1 ns step (see `doc/failures/channel-transient-cost.md`) the ramp in a whole `signoff run` took 3.57 ms a timepoint and 15.4 CPU seconds a sample clock. Both figures are printed by the benches themselves (`ms_per_timepoint`, `cpu_s_per_sample`).

Each long bench has its `minutes` from these figures, with room for a slower corner and a loaded machine. The table gives the time of each run in the whole `signoff run signoff/trovco.toml` that `.ci/run` made on a fresh clone on 2026-12-21, 8 cores, every bench at every corner.

| Bench | Simulated | Time of one run at tt | Runs | minutes |
|---|---|---|---|---|
| ring | 2 x 1.4 us, one ring and its readout | 0.4 min | 3 | 10 |
| noise | .noise, 20 Hz to 20 kHz | under 0.1 min | 3 | 30 (default) |
| supply | 4 x 1.1 us, both rings, samplers unclocked | 1.5 min a sample (1.9 at ss_cold, 1.6 at ff_hot) | 24 (8 samples at 3 corners) | 20 |
| levels | 14.1 us, whole channel with logic | 7.6 min (8.8 at the slowest corner) | 3 | 40 |
| ramp | 51.2 us, whole channel with logic | 26.8 min | 1 | 90 |
| startup | 14 us from a supply ramp, no logic | 1.4 min (1.7 at ss_cold, 1.5 at ff_hot) | 3 | 20 |
| logic | Icarus benches and a short cosimulation | 0.2 min | 1 | 5 |
| testmode | stops at once until the test-mode logic exists | under 0.1 min | 3 | 30 |

The spec check took 1,909 s, and `.ci/run` took 32 minutes of wall time and 96 CPU minutes in all. The planted logic fault, added after that run, reruns levels at the three corners in 521 s, and the next `.ci/run` took 40 minutes and 114 CPU minutes. signoff starts the runs in the order of the rows, so the ramp starts about 5 minutes in, after the supply runs, and its single run sets the end. The ramp's 105 sample clocks are the floor of a whole run, and the XSPICE time-step effect described in the failure note is the main cost left to remove.
