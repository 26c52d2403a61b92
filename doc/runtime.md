# Simulation cost

The whole-channel transients set the length of a sign-off run. The first typical run of the levels bench, with ngspice's default tolerances and a 0.5 ns step, took 5.66 ms a timepoint and 34.3 CPU seconds a sample clock. With `reltol=2e-3` and a 1 ns step (see `doc/failures/channel-transient-cost.md`) the same bench takes 6.34 ms a timepoint over 125,000 timepoints, and 27.4 CPU seconds a sample clock. Both figures are printed by the bench itself (`ms_per_timepoint`, `cpu_s_per_sample`) and come from `signoff sim signoff/trovco.toml levels --corner tt` on 2026-12-21, on a machine running other simulations beside it.

Each long bench has its `minutes` from these figures, with room for a slower corner and a loaded machine. The CPU time of one run of each bench at tt was:

| Bench | Simulated | CPU time at tt | Runs in a sign-off | minutes |
|---|---|---|---|---|
| ring | 2 x 1.4 us, one ring and its readout | 0.6 min | 3 | 10 |
| noise | .noise, 20 Hz to 20 kHz | under 0.1 min | 3 | 30 (default) |
| supply | 4 x 1.1 us, both rings, samplers unclocked | 2.8 to 3.0 min a sample | 24 (8 samples at 3 corners) | 20 |
| levels | 14.1 us, whole channel with logic | 13.2 min (15.7 at ss_cold, 19.7 at ff_hot) | 3 | 40 |
| ramp | 51.2 us, whole channel with logic | 50.6 min (29.0 s a sample clock) | 1 | 90 |
| startup | 14 us from a supply ramp, no logic | 2.3 min (3.5 at ss_cold, 3.3 at ff_hot) | 3 | 20 |
| logic | Icarus benches and a short cosimulation | 0.2 min | 1 | 5 |
| testmode | fails at once until the test-mode logic exists | under 0.1 min | 3 | 30 |

A whole run adds up to about 180 CPU minutes. signoff starts the runs in the order of the rows, so the ramp starts only after the 24 supply runs, about 10 minutes in, and its single run then sets the end. A whole `signoff run` therefore takes about an hour on 8 cores, at the 60-minute limit and well over the 30 minutes we aim for. The ramp's 105 sample clocks are the floor, and the XSPICE time-step effect described in the failure note is the main thing left to remove.
