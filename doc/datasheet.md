# trovco datasheet

trovco is a differential open-loop VCO-ADC channel in SKY130 for audio and biopotential signals. A PMOS transconductor steers two current-starved 7-stage rings in opposite directions, fourteen StrongARM samplers read the rings' phases at every sample clock, and the logic adds each ring's cycle count to its phase, differences it once per sample and subtracts the sides. The output is a 12-bit first-order noise-shaped count at 2.048 MHz. The rings use the cascode delay cell, in which each inverter sits between an outer PMOS and NMOS gated from the previous stage's internal nodes.

The sign-off figures of every row are given here and in no other document. Each figure names its source and the run that made it. Noise and phase-noise figures are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient.

| Source | Meaning |
|---|---|
| channel | the transistor channel, with the drawn ring extracted (capacitance only, each mirror device's fingers joined into one instance) and every other analog block from its schematic |
| extracted | the drawn ring alone, as Magic extracts it |
| schematic | the named blocks from their schematics, without the ring |
| model | the real-number SystemVerilog model, with its curves from block simulations at the same corner (`doc/model.md`) |
| logic | the RTL in Icarus, or the routed netlist from the stock OpenROAD flow |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the analog part and the logic |
| INP, INN | in | 0.3 V common mode, 400 mVpp differential full scale |
| CLKS | in | sample clock, 2.048 MHz, full swing |
| RST_N | in | asynchronous reset of the logic, active low |
| TEST_EN, TSEL_IN | in | test mode request, and which input gets the high test level |
| SCLK | in | scan clock of the test counts |
| OUT[11:0] | out | signed count a sample, OUT = P - N follows INP - INN |
| VALID | out | OUT holds a difference of two samples with both rings counting |
| TEST, TSEL | out | transmission-gate controls from the logic |
| SO | out | scan output of the test counts (start bit, then P and N, MSB first) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Input band | 20 Hz to 20 kHz |
| Sign-off corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 125 C, low R and C) |
| Crossings, outside CI | the ten corners of `signoff/crossings/trovco_crossings.toml` (`doc/crossings.md`) |

## Results

Sign-off run: the clean-clone `.ci/run` of commit 8a95a23 on 2026-12-23 (10:36 to 11:01 UTC, 8 cores, empty HOME), with ngspice 45 and the kit's combined models. It ran `signoff run signoff/ring.toml` and `signoff run signoff/trovco.toml` whole, both ended SIGNOFF PASS, and every figure in this section comes from that run's run folders under `build/signoff/`.

In the Source column, "channel" is the whole channel with the ring extracted from its layout (capacitance only, the mirror's fingers joined) and every other block from its schematic, "schematic" is a block from its xschem netlist, "model" is the real-number model built from that corner's block simulations, and "estimate" is a phase-noise estimate from .noise and the rings' impulse sensitivity. The table holds every row of both configurations at every corner. Each line names its figure as bench.figure. The lines marked "no row" are figures that the same bench prints beside a row, and "not run" marks a corner at which the bench does not run. A row whose limit names a corner is judged only there, but its bench may still print the figure at the others. Where a row runs mismatch samples, the cell gives the worst sample unless it says otherwise.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| `ring_rest_frequency`, `ring_rest_frequency_stretch` | `ring.f0_mhz` | at least 12 MHz at 100 uA, stretch 24 MHz at tt | 43.36 MHz | 43.49 MHz | 42.19 MHz | extracted ring, schematic readout on every phase |
| no row, ring voltage VDD - RL | `ring.vring` |  | 1.003 V | 1.073 V | 0.961 V | as above |
| no row, sink current | `ring.isink_ua` |  | 100.7 uA | 100.2 uA | 107.0 uA | as above |
| no row, frequency at 200 uA | `ring.f_over_mhz` |  | 68.46 MHz | 70.43 MHz | 64.11 MHz | as above |
| `headroom_margin` | `headroom.min_margin_mv` | at least 50 mV | 395 mV | 203 mV | 269 mV | schematic (bias, switches, transconductor, mirrors) |
| `sampler_code` | `sampler.code_errors` | 0 bits | 0 | 0 | 0 | schematic readout, 1 V phases, 24.125 cycles a sample, 1.1-stage edges |
| `input_noise` | `noise.irn_uvrms` | at most 10 uVrms, 20 Hz to 20 kHz | 6.17 uVrms | 6.17 uVrms | 6.18 uVrms | schematic, `.noise` |
| no row, the rings' share | `noise.ring_uvrms` |  | 2.08 uVrms | 3.10 uVrms | 3.50 uVrms | estimate, extracted ring |
| `input_noise_with_ring` (stretch) | `noise.irn_total_uvrms` | at most 10 uVrms | 6.51 uVrms | 6.91 uVrms | 7.10 uVrms | estimate |
| `sndr`, `sndr_stretch` | `model.sndr_db` | at least 56 dB, stretch 66 dB at tt | 73.7 dB | 76.6 dB | 72.6 dB | model, -6 dBFS 1 kHz tone |
| no row, SNR | `model.snr_db` |  | 79.8 dB | 80.1 dB | 78.5 dB | model |
| no row, THD, harmonics 2 to 9 | `model.thd_db` |  | -74.9 dB | -79.2 dB | -73.9 dB | model |
| no row, gain | `model.gain_counts_per_mv` |  | 0.564 counts/mV | 0.600 counts/mV | 0.468 counts/mV | model |
| `model_agreement` | `agreement.error_pct` | at most 2% of the full-scale count | 0.12% | 0.39% | 0.86% | model against channel, five DC levels |
| `dc_levels` | `levels.errors` | 0 errors | 0 | 0 | 0 | channel with its logic |
| `supply_current` | `levels.idd_ua` | at most 500 uA, judged at tt | 471.1 uA | 331.7 uA | 720.5 uA | channel and synthesised logic |
| no row, analog part | `levels.idd_analog_ua` |  | 430.3 uA | 302.6 uA | 661.6 uA | channel |
| no row, logic part | `levels.idd_logic_ua` |  | 40.8 uA | 29.1 uA | 59.0 uA | synthesised logic at the run's ring rates |
| `ramp_monotonic` | `ramp.non_rising`, at K = `ramp.k_samples` | 0 steps, tt | 0 (K = 3) | not run | not run | channel with its logic |
| `dc_levels_slow_clock` | `slowclock.errors` | 0 errors, tt | 0 | not run | not run | channel with its logic, 1 ns clock edges through 2 kOhm |
| `small_input`, 0.1% of full scale (din 2e-4) | `smallinput.error_counts` | at most 2 counts in 36 samples | 0.01 | 0.60 | 0.11 | channel against the reference run |
| `small_input`, 0.5% of full scale (din 1e-3) | `smallinput.error_counts` | at most 2 counts in 36 samples | 0.11 | 0.50 | 0.02 | as above |
| `small_input_mismatch`, samples 1 and 2 | `smallinput.error_counts` | at most 2 counts in 36 samples | 0.00, 0.06 | 0.58, 0.22 | 0.06, 0.04 | as above, zero input |
| `supply_sensitivity`, worst of 8 samples | `supply.shift_pct` | at most 1% of the full-scale deviation | 0.034% | 0.061% | 0.018% | channel with its samplers held in reset |
| no row, full-scale gain of each side, range over 8 samples | `supply.gain_p_counts`, `supply.gain_n_counts` |  | 55.0 to 55.9 counts | 59.0 to 59.8 counts | 45.4 to 46.2 counts | as above |
| no row, gain mismatch of the sides, range over 8 samples | `supply.gain_mismatch_pct` |  | -0.23 to 0.24% | -0.30 to 0.61% | -0.15 to 0.10% | as above |
| no row, zero-input offset at 1.62 V, range over 8 samples | `supply.offset_low_counts` |  | -0.17 to 0.35 counts | -0.23 to 0.34 counts | -0.33 to 0.41 counts | as above |
| `startup` | `startup.t_start_us` | at most 10 us | 2.23 us | 3.62 us | 3.73 us | channel without its logic, from a supply ramp |
| `test_mode_count` | `testmode.count_error` | at most 1 count | 0 | 0 | 0 | channel in test mode |
| no row, scanned counts P, N | `testmode.scanned_p`, `testmode.scanned_n` |  | 1470, 1176 | 1188, 900 | 1738, 1481 | as above |
| `logic_bench` | `logic.failures` | 0 failures | 0 | not run | not run | logic, Icarus and two cosimulations |
| `logic_reset` | `logic.unknown_outputs` | 0 outputs | 0 | not run | not run | logic, Icarus |
| `flow_violations` | `flow.route_violations` | 0 violations | 0 | not run | not run | logic, routed |
| `flow_setup_slack` | `flow.setup_slack_ns` | at least 0 ns, slow and fast Liberty | 0.441 ns | not run | not run | logic, routed |
| `flow_hold_slack` | `flow.hold_slack_ns` | at least 0 ns, slow and fast Liberty | 0.160 ns | not run | not run | logic, routed |
| `flow_gate_level` | `flow.gate_errors` of `flow.gate_words` | 0 words | 0 of 448 | not run | not run | logic, routed with its slow and fast SDF |
| `ring_f0` (`signoff/ring.toml`) | `ring.f0_mhz` | at least 12 MHz at 100 uA | 43.16 MHz | 43.32 MHz | 41.95 MHz | extracted, each phase loaded by the readout's input gates and 10 fF |

The checks and planted faults of the same run:

| Check | Configuration | Must | Result |
|---|---|---|---|
| DRC of the drawn ring | `signoff/ring.toml` | find no error | no violation |
| LVS of the drawn ring | `signoff/ring.toml` | match | 30 devices and 10 ports match |
| `ring_feedback_wrong_phase` | `signoff/ring.toml` | fail LVS | caught by LVS |
| `ring_stage_outer_gates_swapped` | `signoff/ring.toml` | fail `ring_f0` | caught: the ring does not oscillate at any corner |
| `count_one_edge_late` | `signoff/trovco.toml` | fail `logic_bench` | caught, 1558 failures |
| `gm_tail_width` | `signoff/trovco.toml` | fail `sndr` | caught, SNDR 44.1, 37.3 and 53.4 dB at tt, ss_cold and ff_hot |
| Verdict | `signoff/trovco.toml`, `signoff/ring.toml` | SIGNOFF PASS | SIGNOFF PASS, SIGNOFF PASS |

The run before it, on commit 9c76d65 (09:14 to 09:42 UTC), read the same figure in every cell but two and ended SIGNOFF FAIL on `signoff/trovco.toml`. Mismatch sample 5 of `supply_sensitivity` at ss_cold gave no value, because its slow ring's eighth period ended after the full-scale transient's 0.5 us stop (`doc/failures/supply-full-scale-window.md`), and the planted fault `gm_tail_width` went uncaught, because the model bench stopped without a figure on a ring point of the faulty transconductor whose ring ran slower than the margin after its window (`doc/model.md`). Both benches were mended before the run above.

## Supply current

The row `supply_current` takes the whole channel at 1.8 V. The levels deck measures the analog current of the running channel, and its post adds the logic's current at the ring rates of the same run, from the synthesised netlist in OpenSTA (`doc/flow.md`). The synthesised netlist has no clock buffers and no wires, so the routed logic draws somewhat more, and `doc/flow.md` gives both at the same rates. The Liberty is the one nearest the corner, and a mixed process (fs or sf) takes the tt files.

The specification sets the limit of 500 uA at tt and 1.8 V only. The figures at the other corners and crossings are given so that the current can be budgeted over the whole range, and they are not judged. The Results table gives the sign-off corners. The ten crossings come from one command on 2026-12-23, on the circuit of commit 31681c7 with the 21-device first cut of the sampler. It exits 1, because it judges `supply_current`, which is set at tt only, at these corners too, but it printed every run's figures:

```
signoff sim signoff/crossings/trovco_crossings.toml levels --corner ss_cold_nom,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_rclow,ff_hot_rchigh,tt_rclow,tt_rchigh -j 2 --out build/d_crossings/levels
```

| Crossing | Process, supply, temperature, passives | Analog, `idd_analog_ua` | Logic, `idd_logic_ua` | Total, `idd_ua` | Ring rates P, N |
|---|---|---|---|---|---|
| ss_cold_nom | ss, 1.62 V, -40 C, typical | 349.8 uA | 32.23 uA | 382.0 uA | 38.09, 37.04 MHz |
| ff_hot_low | ff, 1.62 V, 125 C, low | 625.1 uA | 47.04 uA | 672.1 uA | 52.58, 51.88 MHz |
| sf_cold | sf, 1.62 V, -40 C, typical | 334.9 uA | 35.43 uA | 370.3 uA | 36.25, 35.18 MHz |
| fs_cold | fs, 1.62 V, -40 C, typical | 358.2 uA | 37.78 uA | 396.0 uA | 40.06, 38.93 MHz |
| sf_hot | sf, 1.62 V, 125 C, typical | 520.8 uA | 44.36 uA | 565.1 uA | 47.51, 46.85 MHz |
| fs_hot | fs, 1.62 V, 125 C, typical | 531.0 uA | 43.77 uA | 574.8 uA | 44.83, 44.18 MHz |
| ss_cold_rclow | ss, 1.62 V, -40 C, low | 415.4 uA | 34.70 uA | 450.1 uA | 43.25, 42.06 MHz |
| ff_hot_rchigh | ff, 1.62 V, 125 C, high | 458.7 uA | 41.80 uA | 500.5 uA | 43.22, 42.59 MHz |
| tt_rclow | tt, 1.8 V, 27 C, low | 517.0 uA | 43.55 uA | 560.6 uA | 49.40, 48.41 MHz |
| tt_rchigh | tt, 1.8 V, 27 C, high | 371.6 uA | 38.24 uA | 409.9 uA | 39.28, 38.45 MHz |

The bias current follows the sheet resistance of its res_high_po resistor and the temperature (`doc/headroom.md`), and every other current of the channel follows the bias. So low-resistance passives and 125 C raise the current, and five crossings draw more than 500 uA. Note that one of them is tt_rclow, typical transistors at 1.8 V and 27 C with low-resistance passives, which reads 560.6 uA. The limit is met at tt with typical passives only.

## Conversion

The SNDR rows run on the model, because a spectrum of 131072 samples is far beyond a transistor run. The model's third harmonic is the sum of the pair's compression and the ring's bend, and the two partly cancel, so SNDR at -6 dBFS is only as good as the ring points. `make linearity` holds the model's THD against a converged DC sweep of the transistors at each corner (`doc/model.md`).

The curves below come from `make datasheet-plots` on 2026-12-22, with the 33-device sampler: the spectrum from a `model` run at tt, in dB against a full-scale tone, and the transfer curve from an `agreement` run at tt.

![Output spectrum of the model at tt](spectrum.png)

![Transfer curve, transistors and model, at tt](transfer.png)

### SNDR against input level

The model was run at nine levels of a 1 kHz tone from one set of block curves a corner by `make sndr-levels` (`signoff sim model/levels.toml model_levels --corner C`), tt and ss_cold on 2026-12-22 and ff_hot on 2026-12-23, over 20 Hz to 20 kHz. These runs predate the 27-device sampler and the ring points over four sample periods, and have not been repeated. Their ring points span 1.2 times full scale, so the -6 dBFS figures differ from the `sndr` row within the uncertainty of the third harmonic. Below about -40 dBFS, THD is the noise in the harmonics' bins.

| Level (dBFS) | tt SNDR, SNR, THD (dB) | ss_cold | ff_hot |
|---|---|---|---|
| -80 | 7.0, 7.0, -28.7 | 6.7, 6.7, -28.9 | 6.1, 6.1, -27.7 |
| -60 | 26.7, 26.7, -48.7 | 23.1, 23.1, -49.3 | 26.1, 26.1, -48.4 |
| -40 | 45.9, 46.0, -63.9 | 46.2, 46.3, -68.7 | 45.1, 45.2, -66.9 |
| -20 | 65.7, 65.7, -85.7 | 65.6, 65.7, -87.7 | 64.7, 64.8, -84.6 |
| -10 | 75.1, 76.2, -81.7 | 75.2, 75.9, -83.6 | 74.0, 75.1, -80.6 |
| -6 | 72.9, 79.8, -73.8 | 74.4, 79.7, -76.0 | 71.9, 78.7, -72.9 |
| -3 | 67.9, 82.8, -68.0 | 70.4, 83.0, -70.6 | 66.7, 81.8, -66.9 |
| -1 | 64.2, 84.6, -64.3 | 67.4, 84.3, -67.5 | 62.9, 83.8, -63.0 |
| 0 | 62.4, 86.1, -62.5 | 66.1, 86.0, -66.2 | 61.0, 84.8, -61.0 |

SNDR peaks at -10 dBFS at every corner, and above that level the third harmonic sets it. The dynamic range is extrapolated, not measured: a least-squares line through the SNDR at -80, -60 and -40 dBFS reaches 0 dB at -87.2, -85.6 and -86.4 dBFS, which gives 87.2, 85.6 and 86.4 dB at tt, ss_cold and ff_hot. The ss_cold point at -60 dBFS lies 3 dB below that line (`doc/model.md`). The plot is drawn from the same sweep by `make datasheet-plots`, with SNR dashed.

![SNDR and SNR of the model against input level](sndr_levels.png)

## Gain against supply

The channel has no trim, so gain and offset are given as they leave the chip. The Results table gives each side's gain, their mismatch and the offset over the supply bench's mismatch samples. The full-scale differential gain against supply comes from the print-only bench `gainsupply` (`make datasheet-plots`, 2026-12-22, with the 33-device sampler), on the channel without mismatch.

| Supply | tt (counts a sample) | ss_cold | ff_hot |
|---|---|---|---|
| 1.62 V | 109.9 | 117.6 | 90.7 |
| 1.8 V | 110.3 | 118.4 | 91.1 |
| 1.98 V | 110.6 | 119.7 | 91.4 |

![Full-scale gain against supply](gain_supply.png)

## Rings

The cascode ring is compared with a plain current-starved ring of equal gate area at equal current by the print-only bench `ringcmp`, with the 27-device readout on every phase of both rings: `signoff sim signoff/trovco.toml ringcmp --corner tt,ss_cold,ff_hot` with the cascode ring extracted and the plain ring as a schematic, and the same with `--schematic` (2026-12-23). Every phase-noise figure is an estimate (`doc/ring.md`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cascode ring rest frequency, extracted | 43.36 MHz | 43.49 MHz | 42.19 MHz |
| Cascode ring rest frequency, schematic | 49.82 MHz | 50.59 MHz | 47.56 MHz |
| Plain ring rest frequency, schematic | 39.64 MHz | 38.42 MHz | 38.18 MHz |
| Lead of the extracted cascode ring over the plain ring | 9.4% | 13.2% | 10.5% |
| Lead of the cascode schematic over the plain ring | 25.7% | 31.7% | 24.6% |
| L at 1 MHz, extracted cascode / schematic cascode / plain (estimate) | -126.9 / -125.4 / -127.1 dBc/Hz | -128.2 / -118.9 / -128.7 dBc/Hz | -126.8 / -125.9 / -126.0 dBc/Hz |
| L at 10 kHz, the same three (estimate) | -86.4 / -84.9 / -86.5 dBc/Hz | -86.6 / -78.3 / -87.0 dBc/Hz | -86.5 / -85.5 / -85.7 dBc/Hz |
| Frequency noise, 20 Hz to 20 kHz, the same three (estimate) | 2.53 / 2.62 / 2.84 ppm | 3.02 / 5.62 / 2.86 ppm | 2.63 / 2.71 / 3.23 ppm |

The noise and model benches take the rings' phase-noise estimate on different pulse grids, so their ring shares of the input noise differ (`doc/ring.md`, `doc/model.md`).

![Ring layout](ring_layout.png)

## Test mode

TEST_EN forces the inputs to the two test levels, and two 16-bit counters count each ring's rising edges over 64 sample clocks, then shift out on SO (`doc/logic.md`). The test-mode deck compares each ring with its own edges, so it runs at looser tolerances than the other channel decks, and its scanned counts are close to but not those of a converged run.

## Second mode: feed-forward cascode ring

In the second mode, `spice/channel_ff.spice`, the channel keeps its bias, switches, transconductor and logic, and each side has the differential feed-forward cascode ring `ring_ff` with its own readout in place of the single-ended ring (`doc/ring_ff.md`). Its pins are those of the first mode, and the logic reads the same 14-state code from samplers that compare the two sides of each stage. `signoff/trovco_ff.toml` holds the mode's three rows, and `signoff/ring_ff.toml` judges the drawn ring alone. These configurations have no locked rows, so their limits are the ones the plan sets for the mode.

| Port of `ring_ff` | Description |
|---|---|
| VDD, VSS | supply |
| IIN | mirror diode input, from the transconductor's drain |
| PHP0..PHP6, PHN0..PHN6 | the two sides of each stage's output |

The figures below put each of the mode's figures beside the first mode's. The first mode's come from the sign-off run of the Results section. The mode's come from these runs on 2026-12-23, with ring_ff extracted (capacitance only, couplings under 1 fF moved to VSS) and every other analog block from its schematic:

- R1: `signoff run signoff/ring_ff.toml -j 2` on the kept drawing of `doc/failures/ring-ff-wiring.md` (DRC, LVS and the planted fault there).
- R2: `signoff sim signoff/trovco_ff.toml ring_ff --corner tt,ss_cold,ff_hot` on commit f49fba4.
- R3: `signoff sim signoff/trovco_ff.toml levels --corner tt` and `signoff sim signoff/trovco_ff.toml startup --corner tt,ss_cold,ff_hot` on commit 8ec4f59.
- R4: `make ff-records` on commit 8ec4f59, which runs the five levels at ss_cold and ff_hot and the supply bench with two mismatch samples at every corner.

| Figure | Limit | Corner | First mode | Second mode | Run |
|---|---|---|---|---|---|
| Ring rest frequency at 100 uA with the readout | at least 12 MHz | tt | 43.36 MHz | 46.68 MHz | R2 |
| | | ss_cold | 43.49 MHz | 46.33 MHz | R2 |
| | | ff_hot | 42.19 MHz | 44.22 MHz | R2 |
| Drawn ring alone, with the readout's gate loads (`ring_f0`, `ring_ff_f0`) | at least 12 MHz | tt | 43.16 MHz | 46.2 MHz | R1 |
| | | ss_cold | 43.32 MHz | 45.9 MHz | R1 |
| | | ff_hot | 41.95 MHz | 43.7 MHz | R1 |
| Ring voltage VDD - RL | | tt | 1.003 V | 0.930 V | R2 |
| Frequency at 200 uA | | tt | 68.46 MHz | 73.98 MHz | R2 |
| Five DC levels (`dc_levels`) | 0 errors | tt | 0 | 0 | R3 |
| | | ss_cold | 0 | 0 | R4 |
| | | ff_hot | 0 | 0 | R4 |
| Level means at -0.8, -0.4, 0, 0.4 and 0.8 of full scale | | tt | -90.5, -45.25, 0.0, 45.0, 90.25 counts (the 0.4 ns run of `doc/runtime.md`) | -98.0, -49.0, 0.0, 48.75, 97.75 counts | R3 |
| Supply current at 1.8 V, logic included (`supply_current`) | at most 500 uA | tt | 471.1 uA | 471.3 uA (428.3 analog, 43.0 logic) | R3 |
| | not set | ss_cold | | 332.3 uA | R4 |
| | not set | ff_hot | | 719.7 uA | R4 |
| Start-up to bias settled and both rings running (`startup`) | at most 10 us | tt | 2.23 us | 2.23 us | R3 |
| | | ss_cold | 3.62 us | 3.62 us | R3 |
| | | ff_hot | 3.73 us | 3.73 us | R3 |
| Zero-input shift from 1.62 to 1.98 V with mismatch, worst sample | at most 1% of the full-scale deviation | tt | 0.034% (8 samples) | 0.039% (2 samples) | R4 |
| | | ss_cold | 0.061% (8 samples) | 0.039% (2 samples) | R4 |
| | | ff_hot | 0.018% (8 samples) | 0.026% (2 samples) | R4 |

The clean-clone `.ci/run` of commit 0661629 (2026-12-23, 17:37 to 18:20 UTC) ended SIGNOFF PASS on `signoff/ring_ff.toml` and `signoff/trovco_ff.toml` and read the same figures for the mode's CI rows: 0 level errors and 471.3 uA at tt, start-up in 2.226, 3.619 and 3.729 us, and `ring_ff_f0` of 46.20, 45.94 and 43.74 MHz at tt, ss_cold and ff_hot, with its planted fault caught. The start-up times of both modes agree because the tails, which are the same circuits, settle last. The mode's rings run differentially 1.45 to 1.95 us after the ramp starts (R3), and at every crossing by 2.14 us (`doc/crossings.md`). The mode's gain is higher than the first mode's because ring_ff runs faster for the same current (60.4 to 60.9 counts at full scale a side at tt in R4, against 55.0 to 55.9).

### Four rings compared

At equal gate area a stage (80 um2), 100 uA into the mirror and the mode's own readout on every output node, the four rings compare as below. The cascode ring and ring_ff are extracted from their layouts, and the two plain rings are schematics. The runs and the method are in `doc/ring.md`, and every phase-noise figure is an estimate.

| Ring | Corner | f0 | Vring | L at 1 MHz | L at 10 kHz | Frequency noise, 20 Hz to 20 kHz |
|---|---|---|---|---|---|---|
| Plain | tt | 39.64 MHz | 0.783 V | -127.1 dBc/Hz | -86.5 dBc/Hz | 2.84 ppm |
| | ss_cold | 38.42 MHz | 0.879 V | -128.7 dBc/Hz | -87.0 dBc/Hz | 2.86 ppm |
| | ff_hot | 38.18 MHz | 0.719 V | -126.0 dBc/Hz | -85.7 dBc/Hz | 3.23 ppm |
| Cascode, extracted | tt | 43.36 MHz | 1.003 V | -126.9 dBc/Hz | -86.4 dBc/Hz | 2.53 ppm |
| | ss_cold | 43.49 MHz | 1.073 V | -128.2 dBc/Hz | -86.6 dBc/Hz | 3.02 ppm |
| | ff_hot | 42.19 MHz | 0.961 V | -126.8 dBc/Hz | -86.5 dBc/Hz | 2.63 ppm |
| ring_ff, extracted | tt | 46.68 MHz | 0.930 V | -125.4 dBc/Hz | -85.0 dBc/Hz | 2.79 ppm |
| | ss_cold | 46.33 MHz | 1.011 V | -127.8 dBc/Hz | -87.0 dBc/Hz | 2.29 ppm |
| | ff_hot | 44.22 MHz | 0.872 V | -125.4 dBc/Hz | -84.9 dBc/Hz | 3.18 ppm |
| Plain feed-forward | tt | 44.89 MHz | 0.750 V | -124.8 dBc/Hz | -84.4 dBc/Hz | 3.13 ppm |
| | ss_cold | 42.97 MHz | 0.846 V | -127.7 dBc/Hz | -87.0 dBc/Hz | 2.48 ppm |
| | ff_hot | 41.54 MHz | 0.682 V | -124.1 dBc/Hz | -83.9 dBc/Hz | 3.39 ppm |

ring_ff is the fastest of the four at every corner, 4.8 to 7.7% ahead of the drawn cascode ring, as the reference expects, though its noise estimates are not the lowest at tt or ff_hot.

![ring_ff layout](ring_ff_layout.png)
