# Readout

Each ring has its own readout, `spice/readout.spice`. It holds seven samplers, one level shifter and the loads that make every phase look the same to the ring. Sampler k compares PHk with PH(k+1 mod 7) at the rising edge of CLKS, so Dk is high when node k is above node k+1 and no reference voltage is needed. The level shifter compares PH0 with PH1 continuously and gives the full-swing ring clock CK, which is a delayed copy of D0. The rings hang from VDD, so all of these inputs sit between VDD - Vring and VDD.

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLKS | in | sample clock, 2.048 MHz, full swing, rising edge samples |
| PH0..PH6 | in | ring phases |
| D0..D6 | out | sampler decisions, held from one CLKS rising edge to the next |
| CK | out | ring clock, high while PH0 is above PH1 |

## Sampler

`xschem/saff.sch` is a StrongARM latch with nfet_01v8_lvt inputs (1/0.15 um) and a NOR latch. While CLK is low, four PMOS devices reset both sense nodes (XP, XN) and both drains of the input pair (DP, DN) to VDD, so no earlier decision is remembered. When CLK rises the tail turns on, the input with the higher gate discharges its drain first, and the cross-coupled pairs pull the sense node on that side to VSS. The latch holds through the reset phase, when both of its inputs are low.

The sense nodes reach the latch through two minimum inverters. Driven directly, the latch gates loaded XP and XN by an amount that depended on the stored state, and a 1 mV input was read as the previous decision (see `doc/failures/saff-latch-memory.md`).

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | |
| CLK | in | rising edge samples |
| INP, INN | in | compared inputs |
| Q, QB | out | Q is 1 when INP was above INN at the CLK rising edge |

## Level shifter

`xschem/lvlshift.sch` is a pfet_01v8_lvt pair (4/0.35 um) whose common source is fed by an always-on PMOS (0.42/0.5 um) that acts as a resistor. The INP device drives a 1:1 nfet_01v8_lvt mirror, and the mirror output and the INN device meet on COMP, so COMP switches where INP and INN cross. Two inverters follow. Without the source resistor the pair would carry the full current of whichever phase is low, which is most of the time, and that was three times the current budget (see `doc/failures/level-shifter-static-current.md`).

At the crossing near VDD both inputs are almost off, so COMP rises slowly, while at the crossing near the bottom of the swing both are on and COMP falls fast. The first inverter has equal 0.42 um devices, and its trip point below mid-rail catches the slow rise early. CK therefore runs a few percent under 50% duty, and its edges lag the PH0/PH1 crossings by the delays in the table below.

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | in | ring phases 0 and 1 |
| OUT | out | 1 when INP is above INN, 0 to VDD |

## Phase loads

Every phase drives one sampler INP, one sampler INN, 10 fF of readout wiring and one 4/0.35 um lvt PMOS gate. On PH0 and PH1 that gate belongs to the level shifter. On PH2 to PH6 it is a dummy with source, drain and well on VDD. The mirror-side input on PH0 sits in saturation and draws about 3 fF less charge than the others, so PH0 carries a 1.9 um trim device of the same kind. The bench measures the load as the charge through the source resistor over a rising edge and the flat top after it, divided by the swing. At tt the seven phases lie within 0.1 fF of each other, and at the extreme corners within 1 to 2 fF, which is about 1% of the ring's own phase load or less.

## Unit bench

`benches/sampler.sp` drives the readout from seven trapezoids between VDD - Vring and VDD through 3 kOhm each. Phase k is phase k-1 inverted one stage delay (T/14) later, and the edges take two stage delays. The default ring rate is 48.125 cycles a sample (98.56 MHz), so the sampling instant moves 1.75 phase states a sample and eight samples see eight states at four positions within a state. CLKS has 100 ps edges through 50 Ohm. D0..D6 carry 3 fF and CK 5 fF for the logic inputs and their wires. The parameters `vring`, `cycles` and `edgestages` change the swing, the ring rate and the edge time.

| Figure | Meaning |
|---|---|
| `code_errors` | bits read 400 ns after a CLKS edge that disagree with the sign of the phase difference at the edge, counting only bits more than 10% of the swing from a crossing |
| `code_bits_checked` | how many bits were counted, of 56 |
| `t_decide_ns` | slowest sense-node decision after the CLKS edge among the counted bits |
| `t_resolve_ns` | slowest decision among all bits, those near a crossing included |
| `ck_duty_pct` | CK high time over 20 ring cycles |
| `ck_swing_pct` | CK peak to peak over VDD |
| `ck_edge_errors` | CK edges over those 20 cycles, less 40 |
| `ck_rise_delay_ns`, `ck_fall_delay_ns` | CK edge after the PH0/PH1 crossing |
| `idd_ua` | readout supply current over the seven sample periods |
| `idd_between_edges_ua` | the same between two CLKS edges, where only the level shifter switches |
| `idd_saff_ua` | the difference, the samplers' dynamic current |
| `c_phase_min_ff`, `c_phase_max_ff` | smallest and largest phase load with CLKS high |
| `c_phase_reset_min_ff`, `c_phase_reset_max_ff` | the same with CLKS low |
| `kick_mv` | largest step of a flat phase at a CLKS rising edge |

## Results

Schematic netlists, run with:

```
make netlists
signoff sim signoff/trovco.toml sampler --corner tt,ss_cold --at vring=0.8,0.5 -j 2 --out build/signoff/sampler_main
signoff sim signoff/trovco.toml sampler --corner ff_hot -j 1 --out build/signoff/sampler_ff
signoff sim signoff/trovco.toml sampler --corner ff_hot --at vring=1.0 --at cycles=122.125 -j 1 --out build/signoff/sampler_ff250
```

| Figure | tt, 0.8 V | tt, 0.5 V | ss_cold, 0.8 V | ss_cold, 0.5 V | ff_hot, 0.8 V | ff_hot, 1.0 V, 250 MHz |
|---|---|---|---|---|---|---|
| code_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| code_bits_checked | 54 | 54 | 54 | 54 | 54 | 54 |
| t_decide_ns | 0.13 | 0.13 | 0.18 | 0.13 | 0.10 | 0.13 |
| t_resolve_ns | 0.18 | 0.18 | 0.23 | 0.18 | 0.13 | 0.13 |
| ck_duty_pct | 45.6 | 44.8 | 46.1 | 45.6 | 47.1 | 46.7 |
| ck_swing_pct | 101.6 | 101.5 | 103.1 | 101.4 | 102.0 | 103.4 |
| ck_edge_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| ck_rise_delay_ns | 1.02 | 1.59 | 1.73 | 4.60 | 0.63 | 0.41 |
| ck_fall_delay_ns | 0.56 | 1.05 | 1.32 | 4.15 | 0.36 | 0.26 |
| idd_ua | 8.90 | 5.87 | 5.12 | 2.86 | 19.4 | 27.9 |
| idd_between_edges_ua | 8.34 | 5.35 | 4.68 | 2.40 | 17.8 | 26.4 |
| idd_saff_ua | 0.56 | 0.52 | 0.44 | 0.47 | 1.61 | 1.56 |
| c_phase_min_ff | 19.06 | 17.14 | 16.88 | 15.99 | 20.12 | 21.01 |
| c_phase_max_ff | 19.15 | 18.26 | 17.89 | 17.50 | 21.92 | 22.35 |
| c_phase_reset_min_ff | 17.60 | 15.70 | 15.50 | 14.59 | 18.59 | 19.55 |
| c_phase_reset_max_ff | 17.71 | 16.82 | 16.52 | 16.10 | 20.44 | 20.90 |
| kick_mv | 104 | 98 | 81 | 78 | 113 | 111 |

The decision times are read on the simulator's time points and are good to about 50 ps. At tt the readout of one ring takes 8.9 uA, against 12 uA for the level shifter and a share of 5 uA for the samplers in the current budget. The 250 MHz case uses 122.125 cycles a sample.

With the transistor ring, `benches/ring.sp` includes this readout and gives a rest frequency of 50.1 MHz at tt, 50.4 MHz at ss_cold and 46.5 MHz at ff_hot, with Vring from 0.96 to 1.07 V (`signoff sim signoff/trovco.toml ring --corner tt`, and likewise at ss_cold and ff_hot).

## Limits

The kickback figure is taken with 3 kOhm and the readout load alone. On a ring node, which carries roughly ten times that capacitance, the step is about ten times smaller.

With a 0.5 V swing at ss_cold the level shifter still gives a clean CK near 45% duty, but its edges come more than 4 ns after the crossings at 98.56 MHz. That is beyond the lag of 4/14 of a ring period that the count alignment in `doc/logic.md` accepts. The transistor ring runs with about 1.07 V of swing at ss_cold, where the delays are under 2 ns.

The transistor ring has sharp edges, so adjacent phases cross near the top and the bottom of the swing rather than in the middle. At ss_cold a bottom crossing sits near 0.55 V, where the sampler inputs are nearly off and a bit can be decided late. The run below shows it, and `doc/failures/saff-bottom-crossing.md` describes it. It is not fixed.

```
signoff sim signoff/trovco.toml sampler --corner ss_cold --at vring=1.0 --at cycles=24.125 --at edgestages=1.4,1.1 -j 2 --out build/signoff/sampler_sharp
```

| Edge time (stage delays) | code_errors | code_bits_checked | t_decide_ns | ck_duty_pct |
|---|---|---|---|---|
| 1.4 | 0 | 54 | 0.51 | 45.3 |
| 1.1 | 1 | 56 | 0.69 | 45.8 |

Not run yet: mismatch samples of the sampler offset and of the level shifter duty cycle, the sf and fs processes, and ff_hot at 1.62 V.
