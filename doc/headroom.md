# Transconductor headroom

The transconductor lives in a narrow window at 1.62 V. At the top, each pfet_01v8 tail must stay saturated while its lvt input device, with the n-well on VDD, carries the smaller share of the current at +FS with its gate at 0.4 V. At the bottom, each input device must stay saturated while its drain sits on the VGS of an nfet_01v8_lvt mirror diode. The input devices are 1600/2 um, long enough to lift |Vt| for the bottom limit at ff and 125 C. The tails are 200/10 um at about 0.35 V overdrive, which keeps their noise low and still leaves 0.2 V at ss and -40 C. The mirror devices are 960/16 um, so W/L = 60 holds the diode VGS near 0.51 V at ff_hot and +FS.

## Bench

`benches/headroom.sp` holds bias, the four shunt and two series switches, gm and both ring mirrors, with the mirror sinks held at VDD - 0.8 V where the rings run their bottom rails. A DC sweep of the differential input visits -FS, -6 dBFS, zero, +6 dBFS and +FS (-200, -100, 0, 100 and 200 mV) at 0.3 V common mode. For each point it prints, in volts:

| Figure | Meaning |
|---|---|
| `tailp_margin`, `tailn_margin` | VSD - VDSsat of MTP and MTN |
| `inp_margin`, `inn_margin` | VSD - VDSsat of MIP and MIN |
| `diodep_margin`, `dioden_margin` | drain voltage that the feeding input device allows (VS - VDSsat) less the diode's VGS |
| `diodep_vgs`, `dioden_vgs` | VGS of the diode of ring P (on DRN) and ring N (on DRP) |
| `sinkp_margin`, `sinkn_margin` | VDS - VDSsat of the sinks at the rail voltage |

Each name ends in `_mfs`, `_m6db`, `_zero`, `_p6db` or `_pfs`. The diode sets the drain of its input device, so a diode's margin is the same number as that device's margin. The bench also prints the tail current and the bias current (core and start-up leg) at zero input, and the change of the INN drain current at +FS as a percentage of its zero-input value. The VDSsat values come from `@m.xgm.xmtp.msky130_fd_pr__pfet_01v8[vdsat]` style probes, which work on the schematic netlists.

## Results

These are the schematic netlists, run with:

```
make netlists
signoff sim signoff/trovco.toml headroom --corner tt
signoff sim signoff/trovco.toml headroom --corner ss_cold
signoff sim signoff/trovco.toml headroom --corner ff_hot
signoff sim signoff/trovco.toml headroom --corner ff_hot --at vdd=1.62
```

| Figure | tt, 1.8 V | ss_cold, 1.62 V | ff_hot, 1.98 V | ff_hot at 1.62 V |
|---|---|---|---|---|
| tail_ua_zero (uA) | 99.2 | 70.7 | 146.6 | 141.3 |
| bias_ua_zero (uA) | 13.0 | 9.2 | 19.9 | 18.5 |
| steer_pct_pfs (%) | 28.2 | 35.2 | 21.2 | 21.4 |
| tailp_margin_pfs | 0.428 | 0.201 | 0.640 | 0.346 |
| tailn_margin_pfs | 0.568 | 0.338 | 0.782 | 0.484 |
| inp_margin_pfs | 0.466 | 0.585 | 0.299 | 0.244 |
| inn_margin_pfs (= diodep_margin_pfs) | 0.272 | 0.397 | 0.099 | 0.047 |
| diodep_vgs_pfs | 0.541 | 0.574 | 0.512 | 0.508 |
| sinkp_margin_pfs | 0.879 | 0.734 | 1.003 | 0.645 |
| tailp_margin_zero | 0.496 | 0.267 | 0.710 | 0.414 |
| inp_margin_zero | 0.369 | 0.491 | 0.198 | 0.145 |
| diodep_vgs_zero | 0.523 | 0.558 | 0.493 | 0.490 |

The circuit is symmetric, so -FS gives the same numbers with P and N swapped, and the -6 dBFS peaks lie between zero and full scale. Every margin is positive at every point. The tightest are the top at ss_cold and +FS (MTP, 0.20 V) and the bottom at ff_hot, 1.62 V and +FS (MIN, 47 mV).

## Notes

The diode VGS at ff_hot and +FS is about 0.51 V, not the 0.42 V first estimated for the mirror. A 0.35 um input device, with its lower |Vt|, allowed only about 0.36 V on the drain at ff_hot, 1.62 V and +FS in a first run. With the 2 um input device the drain may go to about 0.56 V there, so the wider margin is spent on a mirror of lower W/L, whose thermal noise is the largest line of the noise figure.

The bias current follows the res_high_po sheet and temperature from 0.71x at ss_cold to 1.48x at ff_hot, wider than the 0.8x to 1.35x first estimated. At ff_hot a drain carries about 178 uA at +FS. At tt the tail current moves from 97.0 uA at 1.62 V to 100.7 uA at 1.98 V.
