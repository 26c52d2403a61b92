# Simulation cost

The whole-channel transients set the length of a sign-off run. Three things made them dearer in this round. The drawn ring is extracted with its wiring capacitance and one device a finger (84 devices a ring against 30 in the schematic), the samplers carry a second input pair, and every deck that holds both rings now takes steps of at most 0.2 ns, because looser settings locked the rings together through the simulator (`doc/failures/rings-locked-by-the-simulator.md`). The levels bench at tt went from 3.6 ms a timepoint and 15 CPU s a sample clock to 10.3 ms and 27.6 s. Each channel bench prints its own `ms_per_timepoint` and `cpu_s_per_sample`.

The table gives the CPU time of one run at tt, from `signoff sim signoff/trovco.toml BENCH --corner tt` on 2026-12-22 on the extracted ring with the native mirror, on a machine running six to nine other simulations. The runs a whole `signoff run` makes follow from the rows.

| Bench | Simulated | CPU of one run at tt | Runs in `signoff run` | CPU minutes in all | minutes |
|---|---|---|---|---|---|
| ring | 2 x 1.4 us, one ring and its readout | 1.1 min | 3 | 3 | 10 |
| noise | .noise, then the ring's impulse sensitivity (command) | 3.3 min | 3 | 10 | 15 |
| supply | 4 x 1.1 us, both rings, samplers unclocked | 4.1 min a sample | 24 (8 samples at 3 corners) | 98 | 20 |
| levels | 14.1 us, whole channel with logic | 13.3 min | 4 (3 corners and the slow clock at tt) | 53 | 60 |
| ramp | 51.2 us, whole channel with logic | 50.9 min | 1 | 51 | 110 |
| startup | 14 us from a supply ramp, no logic | 4.5 min | 3 | 14 | 20 |
| sampler | 8 sample clocks of the readout at the row case | 1.3 min | 3 | 4 | 10 |
| smallinput | a 2.8 us reference of the rings, then 19.5 us of the whole channel | 20 min (2.7 for the reference, 17.3 for the channel) | 12 (2 levels and 2 samples at 3 corners) | 240 | 60 |
| logic | Icarus benches and a short cosimulation | 0.2 min | 1 | 0.2 | 5 |
| testmode | stops at parse until the test-mode logic exists | under 0.1 min | 3 | 0.1 | 30 |
| ring (signoff/ring.toml) | DRC, LVS, extraction and the drawn ring's row, with its two faults | 2.2 min for the whole run | 1 | 2 | 10 |

That adds up to about 475 CPU minutes for a whole CI run, four times the 120 minutes aimed at. On 8 cores we estimate 75 to 85 minutes of wall time, because signoff starts the runs in the order of the rows and the ramp, the longest single run, starts only after the 24 supply runs. On a 2-core machine it would not fit the 120 minutes that CI may take. These are sums of the single runs above. The one whole run on these decks is the clean-clone `.ci/run` of 2026-12-22 made by the project's CI after the last stop: 2810 s of wall time in all, 2761 s of it in `signoff run signoff/trovco.toml`'s spec check, on a machine whose core count that log does not state; it failed only on `supply_sensitivity` at ss_cold (`doc/failures/supply-full-scale-window.md`), whose two full-scale transients now run 1.4 us instead of 1.1 us, about 0.5 CPU minute more a sample (3.0 CPU minutes a sample at ss_cold after the change). Its CPU time was not recorded. A second clean-clone `.ci/run` on the lengthened supply deck (2026-12-22, 15:33 to 16:20 UTC, 8 cores) passed: 47.4 minutes of wall time, 2790 s of it in `signoff run signoff/trovco.toml`'s spec check, every row met or pending, `supply_sensitivity` met in all 24 runs (worst 0.037%, tt sample 1). That is within the 60-minute wall aim, but not near 30 minutes, and the CPU sum above is still about four times the 120-minute aim. What takes the time is the small-input rows (about half of it), the supply bench's mismatch samples and the three whole-channel benches, all of them for the same reason: two extracted rings with fourteen samplers, integrated finely enough that their relative phase is right. `ringcmp` (6.3 min at tt) and `sampler_offset` have no row and are not run by `signoff run`.

The cheaper settings that were tried, and what they did to the rings, are in the failure note. The next steps to bring the cost down are a readout netlist that the extraction does not split finger by finger, and a sampler with fewer devices.
