# Crossings

The three sign-off corners pair slow transistors with cold and high-resistance passives, and fast ones with hot and low-resistance passives. The channel can also meet the other pairings that the specification's ranges allow, so each block's shortest bench is run once at ten crossings by `make crossings`, outside CI. The crossings are corners of `signoff/crossings/trovco_crossings.toml`, which includes `signoff/trovco.toml` and adds them.

| Crossing | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_nom | ss | -40 C | 1.62 V | typical |
| ff_hot_low | ff | 125 C | 1.62 V | low |
| sf_cold | sf | -40 C | 1.62 V | typical |
| fs_cold | fs | -40 C | 1.62 V | typical |
| sf_hot | sf | 125 C | 1.62 V | typical |
| fs_hot | fs | 125 C | 1.62 V | typical |
| ss_cold_rclow | ss | -40 C | 1.62 V | low |
| ff_hot_rchigh | ff | 125 C | 1.62 V | high |
| tt_rclow | tt | 27 C | 1.8 V | low |
| tt_rchigh | tt | 27 C | 1.8 V | high |

The headroom, ring, sampler, start-up and noise figures below come from `make crossings JOBS=4` on 2026-12-22, with the native ring mirror and the drawn ring (extracted, capacitance only) in every bench that holds the ring, and with the readout's earlier 33-device sampler. The bench logs are in `build/crossings/`. The supply current was taken later with the 21-device first cut of the sampler, whose analog current differs from the 27-device cell only in the samplers' own dynamic current (under 1 uA a readout), by its own command.

## Transconductor and mirrors

`benches/headroom.sp` (schematic, no ring) at +FS, in volts unless marked. The margins are VSD - VDSsat for the tail (MTP) and the input device that feeds ring P (MIN, whose drain is the mirror diode), and the rail less the knee for the sink of ring P, with the rail at VDD - 1.1 V.

| Crossing | Tail (uA, zero input) | Steering (%) | Tail margin | Input margin | Diode VGS | Sink knee | Sink margin |
|---|---|---|---|---|---|---|---|
| ss_cold_nom | 81.9 | 34.6 | 0.179 | 0.599 | 0.375 | 0.248 | 0.272 |
| ff_hot_low | 141 | 21.7 | 0.348 | 0.219 | 0.335 | 0.399 | 0.121 |
| sf_cold | 78.3 | 35.5 | 0.143 | 0.708 | 0.312 | 0.244 | 0.276 |
| fs_cold | 82.9 | 34.4 | 0.368 | 0.377 | 0.397 | 0.249 | 0.271 |
| sf_hot | 117 | 22.4 | 0.210 | 0.460 | 0.285 | 0.377 | 0.143 |
| fs_hot | 122 | 21.8 | 0.437 | 0.135 | 0.363 | 0.376 | 0.144 |
| ss_cold_rclow | 97.7 | 34.0 | 0.148 | 0.584 | 0.393 | 0.264 | 0.256 |
| ff_hot_rchigh | 102 | 22.7 | 0.434 | 0.266 | 0.281 | 0.357 | 0.163 |
| tt_rclow | 120 | 27.3 | 0.388 | 0.449 | 0.367 | 0.327 | 0.373 |
| tt_rchigh | 85.3 | 28.7 | 0.461 | 0.484 | 0.325 | 0.289 | 0.411 |

Every device keeps at least 0.12 V. The first run of these crossings, with the nfet_01v8_lvt mirror, found the input device 36 mV inside triode at fs_hot and 47 mV from it at ff_hot_low. That is mended by the native mirror (`doc/failures/gm-bottom-margin-fs-hot.md`). The headroom bench has no row, so this table is the record.

## Ring

`benches/ring.sp` with the extracted ring and its readout, 100 uA into the mirror for f0 and 200 uA for the overload frequency.

| Crossing | f0 (MHz) | Vring (V) | Sink current (uA) | Overload frequency (MHz) |
|---|---|---|---|---|
| ss_cold_nom | 43.39 | 1.073 | 100.2 | 70.13 |
| ff_hot_low | 42.41 | 0.936 | 106.8 | 63.85 |
| sf_cold | 42.80 | 1.094 | 100.4 | 69.84 |
| fs_cold | 45.11 | 0.972 | 100.3 | 72.48 |
| sf_hot | 42.93 | 1.029 | 110.0 | 63.64 |
| fs_hot | 39.19 | 0.944 | 102.0 | 60.36 |
| ss_cold_rclow | 43.39 | 1.073 | 100.2 | 70.13 |
| ff_hot_rchigh | 42.41 | 0.936 | 106.8 | 63.85 |
| tt_rclow | 43.24 | 1.004 | 100.7 | 68.20 |
| tt_rchigh | 43.24 | 1.004 | 100.7 | 68.20 |

The ring row (at least 12 MHz) holds at every crossing. The ring holds no kit resistor or capacitor, so the passive crossings read as their transistor corners. At 125 C the native sink gives up to 10% more current than its diode, because its drain sits near 0.7 V and the diode's near 0.3 V.

## Sampler

`benches/sampler.sp` at the row case of `sampler_code` (1 V phases, 24.125 ring cycles a sample, edges of 1.1 stage delays), 56 bits a run.

| Crossing | Code errors | Slowest decision (ns) |
|---|---|---|
| ss_cold_nom | 0 | 0.322 |
| ff_hot_low | 0 | 0.159 |
| sf_cold | 0 | 0.241 |
| fs_cold | 0 | 0.224 |
| sf_hot | 0 | 0.180 |
| fs_hot | 0 | 0.230 |
| ss_cold_rclow | 0 | 0.322 |
| ff_hot_rchigh | 0 | 0.159 |
| tt_rclow | 0 | 0.149 |
| tt_rchigh | 0 | 0.149 |

## Start-up

`benches/startup.sp`, the whole channel without its logic from a 1 us supply ramp: the later of both rings oscillating and both tails settling within 3% of their operating point.

| Crossing | Rings running (us) | Tails settled (us) | `t_start_us` |
|---|---|---|---|
| ss_cold_nom | 1.95 | 4.72 | 4.72 |
| ff_hot_low | 1.81 | 5.74 | 5.74 |
| sf_cold | 1.80 | 4.20 | 4.20 |
| fs_cold | 1.82 | 3.13 | 3.13 |
| sf_hot | 1.96 | 6.21 | 6.21 |
| fs_hot | 2.04 | 6.10 | 6.10 |
| ss_cold_rclow | 1.95 | 5.16 | 5.16 |
| ff_hot_rchigh | 1.81 | 5.42 | 5.42 |
| tt_rclow | 1.63 | 3.76 | 3.76 |
| tt_rchigh | 1.63 | 3.92 | 3.92 |

The start-up row (at most 10 us) holds at every crossing. The tails, not the rings, set the time, and they settle slowest at 125 C. The first `make crossings` run stopped sf_hot and fs_hot at signoff's 20-minute limit while CI ran beside it at a lower priority, so those two come from a second run, `signoff sim signoff/crossings/trovco_crossings.toml startup --corner sf_hot,fs_hot`.

## Noise

`benches/noise.tcl`: the transconductor's input-referred noise from `.noise` over 20 Hz to 20 kHz, the rings' share from their impulse-sensitivity estimate and the channel's frequency gain, and the two added in power (`doc/ring.md`). The ring share is an estimate, since ngspice has no periodic noise analysis. The noise run was started on its own, `signoff sim signoff/crossings/trovco_crossings.toml noise --corner ... -j 2`, once the start-up runs of `make crossings` had stopped it.

| Crossing | Transconductor (uVrms) | Rings, estimate (uVrms) | Total (uVrms) |
|---|---|---|---|
| ss_cold_nom | 5.63 | 1.84 | 5.92 |
| ff_hot_low | 6.21 | 3.34 | 7.05 |
| sf_cold | 5.64 | 5.60 | 7.95 |
| fs_cold | 5.64 | 2.06 | 6.01 |
| sf_hot | 6.85 | 3.57 | 7.73 |
| fs_hot | 7.02 | 3.43 | 7.81 |
| ss_cold_rclow | 5.01 | 1.82 | 5.33 |
| ff_hot_rchigh | 7.57 | 3.53 | 8.36 |
| tt_rclow | 5.51 | 2.06 | 5.88 |
| tt_rchigh | 6.77 | 2.34 | 7.16 |

The noise row (at most 10 uVrms) holds at every crossing, and so does the stretch row with the ring estimate added. The ring estimate is largest at sf_cold (5.60 uVrms) and the transconductor's own noise at ff and 125 C with high-resistance passives (7.57 uVrms). We have not traced either to a device yet.

## Supply current

`benches/levels.sp`, the whole channel with its logic over five DC levels, with the logic's current added by its post from the synthesised netlist at the ring rates of the same run (`doc/flow.md`). `make crossings` does not run it, so it was run on its own on 2026-12-23, on the circuit of commit 31681c7 with its 21-device sampler:

```
signoff sim signoff/crossings/trovco_crossings.toml levels --corner ss_cold_nom,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_rclow,ff_hot_rchigh,tt_rclow,tt_rchigh -j 2 --out build/d_crossings/levels
```

The command exits 1, because it judges `supply_current`, which is set at tt only, at these corners too, but it printed every run's figures, and each run's `post.log` holds them. The ten runs took 15.5 minutes of wall time and 30.8 CPU minutes in all, measured with `time` around the command on a machine running other simulations. Each transient took 2.4 to 3.6 CPU minutes.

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

The specification sets its 500 uA at tt and 1.8 V only, so none of these figures is judged. Five crossings draw more than that, the three at 125 C with typical or low passives, ff_hot_rchigh by 0.5 uA, and tt_rclow, where typical transistors at 1.8 V with low-resistance passives read 560.6 uA. The bias current follows its res_high_po resistor (`doc/headroom.md`), and tt_rchigh reads 409.9 uA, so the passives alone move the channel's current by 37% at tt. The logic's share is 32 to 47 uA. Every run converted its five levels with 0 errors, so `dc_levels` also holds at every crossing.

The logic's Liberty is the one nearest each crossing (`doc/failures/logic-liberty-mixed-process.md`). ss_cold_nom and ss_cold_rclow take ss_n40C_1v60, ff_hot_low and ff_hot_rchigh ff_100C_1v65, sf_cold, fs_cold and both tt crossings tt_025C_1v80, and sf_hot and fs_hot tt_100C_1v80. The levels bench could not finish at the four sf and fs crossings before that rule.

## Start-up of the second mode

The second mode, channel_ff, has the feed-forward cascode ring and its readout on both sides. Its start-up bench is `startup` in `signoff/trovco_ff.toml`: `benches/ffmode.tcl` runs the first mode's `benches/startup.sp` on channel_ff, with the deck's ring probes moved to the two sides of each ring's stage 0 (`scripts/ffdeck.tcl`), and judges it with the same post script, `benches/startup.tcl`. The crossings are the ten above, in `signoff/crossings/trovco_ff_crossings.toml`, which includes `signoff/trovco_ff.toml`, and `make crossings` runs this bench after the first mode's. The figures below come from one command on 2026-12-23, four runs at a time, on commit f49fba4, whose ring_ff is the kept drawing of `doc/failures/ring-ff-wiring.md` (extracted, capacitance only, couplings under 1 fF moved to VSS):

```
signoff sim signoff/crossings/trovco_ff_crossings.toml startup --corner ss_cold_nom,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_rclow,ff_hot_rchigh,tt_rclow,tt_rchigh -j 4 --out build/t3/crossings
```

An earlier run of the same bench on the first drawing of ring_ff (34.9 MHz at tt) took 36.2 CPU minutes for the ten crossings, 2.7 to 4.5 minutes each, and gave the same tail times.

| Crossing | Rings running (us) | Tails settled (us) | `t_start_us` | Last to settle |
|---|---|---|---|---|
| ss_cold_nom | 1.945 | 4.725 | 4.725 | tail_p |
| ff_hot_low | 1.809 | 5.738 | 5.738 | tail_p |
| sf_cold | 2.143 | 4.203 | 4.203 | tail_p |
| fs_cold | 1.813 | 3.132 | 3.132 | tail_p |
| sf_hot | 1.942 | 6.211 | 6.211 | tail_p |
| fs_hot | 2.092 | 6.104 | 6.104 | tail_p |
| ss_cold_rclow | 1.945 | 5.157 | 5.157 | tail_p |
| ff_hot_rchigh | 1.809 | 5.415 | 5.415 | tail_p |
| tt_rclow | 1.619 | 3.760 | 3.760 | tail_p |
| tt_rchigh | 1.619 | 3.918 | 3.918 | tail_p |

The mode's start-up row (at most 10 us) holds at every crossing, and the latest is sf_hot at 6.21 us. The bench has no mismatch, so both rings read alike and so do both tails, and the post names tail_p, the first of the tie. The tails set the time at every crossing, and they settle at the first mode's times to the three digits of its table, because bias and transconductor are the same circuits in both modes. The rings run differentially from 1.62 to 2.14 us after the ramp starts.

## Summary

No block stopped working at any crossing, and no row that applies there was missed. The supply current passes 500 uA at five crossings, where the specification does not set it. The one device that came within 50 mV of leaving saturation, the input device at fs_hot and ff_hot_low with the nfet_01v8_lvt mirror, was mended by moving the mirror to native NMOS. No crossing case needed a row of its own. The second mode starts within 6.21 us at every crossing.
