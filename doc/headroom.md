# Transconductor headroom

The transconductor lives in a narrow window at 1.62 V. At the top, each pfet_01v8 tail must stay saturated while its lvt input device, with the n-well on VDD, carries the smaller share of the current at +FS with its gate at 0.4 V. At the bottom, each input device must stay saturated while its drain sits on the VGS of a ring mirror diode. The input devices are 1600/2 um, long enough to lift |Vt| at ff and 125 C. The tails are 200/10 um at about 0.35 V overdrive, which keeps their noise low and still leaves 0.2 V at ss and -40 C. The mirror devices are native thick-oxide NMOS (nfet_05v0_nvt, 672/25 um), whose diode sits near 0.3 V, so the input devices keep at least 0.13 V at every corner and crossing. An nfet_01v8_lvt diode sat at 0.54 V and put the input device into triode at fs and 125 C (`doc/failures/gm-bottom-margin-fs-hot.md`).

## Bench

`benches/headroom.sp` holds bias, the four shunt and two series switches, gm and both ring mirrors, with the mirror sinks held at VDD - 1.1 V, the lowest bottom rail that the rings run (Vring is 1.07 V at ss_cold). A DC sweep of the differential input visits -FS, -6 dBFS, zero, +6 dBFS and +FS (-200, -100, 0, 100 and 200 mV) at 0.3 V common mode. For each point it prints, in volts:

| Figure | Meaning |
|---|---|
| `tailp_margin`, `tailn_margin` | VSD - VDSsat of MTP and MTN |
| `inp_margin`, `inn_margin` | VSD - VDSsat of MIP and MIN |
| `diodep_margin`, `dioden_margin` | drain voltage that the feeding input device allows (VS - VDSsat) less the diode's VGS |
| `diodep_vgs`, `dioden_vgs` | VGS of the diode of ring P (on DRN) and ring N (on DRP) |

Each name ends in `_mfs`, `_m6db`, `_zero`, `_p6db` or `_pfs`. For the sink of ring P at +FS the bench also sweeps the rail and prints `sinkp_knee_pfs`, the rail voltage at which the sink's current falls 1% under the straight line through its current at the running rail and 0.1 V above, and `sinkp_margin_pfs`, the rail less that knee. The model's vdsat is no guide for the native sink, because it reads about half a volt where the current bends near 0.2 V. The diode sets the drain of its input device, so a diode's margin is the same number as that device's margin. The bench also prints the tail current and the bias current (core and start-up leg) at zero input, and the change of the INN drain current at +FS as a percentage of its zero-input value. The VDSsat values come from `@m.xgm.xmtp.msky130_fd_pr__pfet_01v8[vdsat]` style probes, which work on the schematic netlists.

## Row

The bench folds every margin above into one figure, `min_margin_mv`: the smallest of the tail, input and diode margins over the five sweep points and of `sinkp_margin_pfs`, in mV. It also prints the line `smallest margin: NAME`, which names the margin that set it (for example `tailn` or `sinkp_pfs`). The project row `headroom_margin` in `signoff/trovco.toml` holds it to at least 50 mV at every corner, so a change that pushes any of these devices toward triode fails CI instead of waiting for the next look at this page.

## Results

Ring mirror native, ring drawn, run with `signoff sim signoff/trovco.toml headroom --corner tt,ss_cold,ff_hot` on 2026-12-22 (schematic netlists, since the bench holds no ring). The crossings are in `doc/crossings.md`.

| Figure | tt, 1.8 V | ss_cold, 1.62 V | ff_hot, 1.98 V |
|---|---|---|---|
| tail_ua_zero (uA) | 99.2 | 70.7 | 147 |
| bias_ua_zero (uA) | 13.0 | 9.16 | 19.9 |
| steer_pct_pfs (%) | 28.1 | 35.2 | 21.4 |
| tailp_margin_pfs | 0.430 | 0.203 | 0.642 |
| tailn_margin_pfs | 0.569 | 0.339 | 0.784 |
| inp_margin_pfs | 0.686 | 0.811 | 0.500 |
| inn_margin_pfs (= diodep_margin_pfs) | 0.470 | 0.609 | 0.269 |
| diodep_vgs_pfs | 0.342 | 0.362 | 0.341 |
| sinkp_knee_pfs | 0.305 | 0.237 | 0.419 |
| sinkp_margin_pfs | 0.395 | 0.283 | 0.461 |
| tailp_margin_zero | 0.497 | 0.268 | 0.712 |
| inp_margin_zero | 0.578 | 0.710 | 0.384 |
| diodep_vgs_zero | 0.313 | 0.337 | 0.307 |
| smallest margin | sinkp_pfs | tailn | inn |

The last line comes from `signoff sim signoff/trovco.toml headroom --corner tt,ss_cold,ff_hot -j 2` on 2026-12-23, whose other figures matched the table to the digits shown. The row's figure `min_margin_mv` at each corner is in `doc/datasheet.md`. At ss_cold the smallest margin is a tail at full scale, and at ff_hot an input device at full scale. MTP at +FS and MTN at -FS read the same to six digits, as do MIN at +FS and MIP at -FS, so the name printed is whichever of the pair the simulator put a hair lower. The circuit is symmetric, so -FS gives the same numbers with P and N swapped, and the -6 dBFS peaks lie between zero and full scale. Every margin is positive at every point. The tightest over the corners and crossings are the input device at fs_hot and +FS (0.135 V), the sink at ff and 125 C with low passives (0.121 V) and the tail at sf_cold and +FS (0.143 V).

## Notes

A 0.35 um input device, with its lower |Vt|, allowed only about 0.36 V on the drain at ff_hot, 1.62 V and +FS in a first run, so the input devices are 2 um long. The lvt mirror that came first sat at 0.51 V at ff_hot and +FS and 0.54 V at fs and 125 C, which the 2 um device could not hold at the crossings.

The bias current follows the res_high_po sheet and temperature from 0.71x at ss_cold to 1.48x at ff_hot, wider than the 0.8x to 1.35x first estimated. At ff_hot a drain carries about 178 uA at +FS. At tt the tail current moves from 97.0 uA at 1.62 V to 100.7 uA at 1.98 V.
