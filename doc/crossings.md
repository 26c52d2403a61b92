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

Every figure below comes from `make crossings JOBS=4` on 2026-12-22, with the native ring mirror and the drawn ring (extracted, capacitance only) in every bench that holds the ring. The bench logs are in `build/crossings/`.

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
