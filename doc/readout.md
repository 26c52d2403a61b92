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

`xschem/saff.sch` is a StrongARM latch with two input pairs and a buffered set-keeper output latch, 27 transistors in all. While CLK is low, four PMOS devices reset both sense nodes (XP, XN) and both drains of the NMOS pair (DP, DN) to VDD, so no earlier input is remembered. When CLK rises the tail turns on, the nfet_01v8_lvt input (1/0.15 um) with the higher gate discharges its drain first, and the cross-coupled pairs pull the sense node on that side to VSS.

The NMOS pair alone is nearly off where two phases cross near the bottom of the swing (about 0.6 V at ss_cold), and there it decided late (see `doc/failures/saff-bottom-crossing.md`). A pfet_01v8_lvt pair (1/0.35 um) works at that end. Its sources sit on CLK, so while CLK is low the pair has no source voltage and draws nothing, and when CLK rises it charges its own small node (AP for INP, AN for INN). That node turns on an nfet_01v8_lvt device on the opposite NMOS drain. For example, with INP above INN the INN device conducts more, AN rises first and DP is pulled down first, just as the NMOS pair would do, so XP falls and Q goes high. Near the top of the swing the PMOS pair is off and the NMOS pair decides alone, and in between both pairs push the same way. A long NMOS device (0.42/1 um) with its gate on VDD clears AP and AN to CLK while CLK is low. While CLK is high the same device pulls both nodes weakly towards VDD - Vt, equally on both sides, so it adds a common-mode pull on DP and DN and no difference.

Each sense node drives one minimum inverter, and the inverters' outputs SET and RST pull QB or Q low through one NMOS each against a pair of cross-coupled keeper inverters with long PMOS devices, which hold Q and QB through the reset phase. SET and RST both sit at VSS during reset, so XP and XN see the same load whatever the latch holds. With the sense nodes driving the latch's PMOS gates directly, a 1 mV input was read as the previous decision at all three corners, and so it was when DP and DN were reset only through the cross-coupled NMOS, because the input pair's leakage during reset left them 12 mV apart (see `doc/failures/saff-latch-memory.md`).

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | |
| CLK | in | rising edge samples |
| INP, INN | in | compared inputs |
| Q, QB | out | Q is 1 when INP was above INN at the CLK rising edge, held until the next decision |

The cell once had 33 transistors, with two switches, two clears, a clock inverter for the PMOS side and a NOR latch. The present cell does the same job with 27, which takes about a sixth off a channel deck's time point (`doc/failures/ci-cpu-time.md`, attempt 7).

## Level shifter

`xschem/lvlshift.sch` is a pfet_01v8_lvt pair (4/0.35 um) whose common source is fed by an always-on PMOS (0.42/0.5 um) that acts as a resistor. The INP device drives a 1:1 nfet_01v8_lvt mirror, and the mirror output and the INN device meet on COMP, so COMP switches where INP and INN cross. Two inverters follow. Without the source resistor the pair would carry the full current of whichever phase is low, which is most of the time, and that was three times the current budget (see `doc/failures/level-shifter-static-current.md`).

At the crossing near VDD both inputs are almost off, so COMP rises slowly, while at the crossing near the bottom of the swing both are on and COMP falls fast. The first inverter has equal 0.42 um devices, and its trip point below mid-rail catches the slow rise early. CK therefore runs a few percent under 50% duty, and its edges lag the PH0/PH1 crossings by the delays in the table below.

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | in | ring phases 0 and 1 |
| OUT | out | 1 when INP is above INN, 0 to VDD |

## Phase loads

Every phase drives one sampler INP, one sampler INN, 10 fF of readout wiring and one 4/0.35 um lvt PMOS gate. On PH0 and PH1 that gate belongs to the level shifter. On PH2 to PH6 it is a dummy with source, drain and well on VDD. The mirror-side input on PH0 sits in saturation and draws about 3 fF less charge than the others, so PH0 carries a 1.9 um trim device of the same kind. The bench measures the load as the charge through the source resistor over a rising edge and the flat top after it, divided by the swing, less the 140 fF that stand for the ring's own node. With 0.8 V phases at tt the seven loads lay within 0.15 fF of each other (earlier 3 kOhm source). With 1 V phases they spread by 0.8 fF at tt, 0.5 fF at ss_cold and 2.3 fF at ff_hot, because the level shifter and its dummies load their phases differently over a wider swing. That is under 2% of the ring's own node capacitance as the bench models it.

## Unit bench

`benches/sampler.sp` drives the readout from seven trapezoids between VDD - Vring and VDD. Each reaches its phase through 2.5 kOhm onto 140 fF (`rring`, `cring`), which stand for the drive and the own node capacitance of a drawn ring phase, so that a sample edge kicks a phase about as far and for as long as it kicks the ring (see below). Phase k is phase k-1 inverted one stage delay (T/14) later, and the edges take two stage delays at the source, to which the 350 ps time constant of `rring` and `cring` adds. The default ring rate is 48.125 cycles a sample (98.56 MHz), so the sampling instant moves 1.75 phase states a sample and eight samples see eight states at four positions within a state. CLKS has 100 ps edges through 50 Ohm. D0..D6 carry 3 fF and CK 5 fF for the logic inputs and their wires. The parameters `vring`, `cycles` and `edgestages` change the swing, the ring rate and the edge time. The time step is bounded at 200 ps (`tmax`). At ss_cold with 1 V phases at 49 MHz, a 50 ps bound gave the same code figures and moved the CK and load figures by under 1.5%, at 2.3 times the CPU time.

The deck writes its phases, outputs and sense nodes to `codes.txt` in its run folder, and `benches/sampler.tcl` reads them with `scripts/codes.tcl` (tests in `tests/scripts/codes.test`). It finds every CLKS rising edge at VDD/2 that has 400 ns of data after it and lists each wrong bit in `post.log`.

| Figure | Meaning |
|---|---|
| `code_errors` | bits read 400 ns after a CLKS edge that disagree with the sign of the phase difference at the edge, or whose sense nodes never fell, counting only bits more than 10% of the swing from a crossing |
| `code_bits_checked` | how many bits were counted |
| `code_bits` | all bits, 56 |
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
| `kick_mv` | largest step of a phase at a CLKS rising edge, among phases whose source has been flat for 4 ns (not printed when there is none) |

## Rates of the drawn ring

The readout only ever sees the rates that its ring can run at. Its rate in use lies between about 0.6 f0, at the largest steering of the transconductor, and f_over, the rate at 200 uA of overload. The ring bench gives these with the extracted ring and its readout (`signoff sim signoff/trovco.toml ring --corner tt,ss_cold,ff_hot --out build/exp/r27/ring`, 2026-12-23, 27-device samplers).

| Corner | f0_mhz at 100 uA | 0.6 f0 | f_over_mhz at 200 uA | vring |
|---|---|---|---|---|
| tt | 43.36 | 26.0 | 68.46 | 1.003 V |
| ss_cold | 43.49 | 26.1 | 70.43 | 1.073 V |
| ff_hot | 42.19 | 25.3 | 64.11 | 0.961 V |

So the sampler bench is swept from 12.125 cycles a sample (24.8 MHz) to 35.125 cycles (71.9 MHz) at tt and ss_cold and to 32.125 cycles (65.8 MHz) at ff_hot. The 250 MHz that the bench once ran at (122.125 cycles) is 3.5 times the highest overload rate of any corner.

## Source impedance

The bench first drove each phase through 3 kOhm alone. A sample edge then kicked a flat phase by 90 mV at tt, 73 mV at ss_cold and 106 mV at ff_hot, because the phase held only the readout's 21 to 27 fF. A phase of the drawn ring also carries the ring's own node. We measured its kick with a scratch deck under build/ that holds `spice/ring.spice` at 100 uA with `spice/readout.spice` on its phases, as `benches/ring.sp` does, clocks the readout every 75.7 ns, and compares each phase with itself one ring period earlier over 1.5 ns after each of ten sample edges. The edge pulls every phase down, and the step decays to half in about 300 ps.

| Kick at a sample edge | tt, top (1.8 V) | tt, bottom | ss_cold, top (1.62 V) | ss_cold, bottom |
|---|---|---|---|---|
| drawn ring, 100 uA | 11 to 14 mV | 8 to 9 mV | 8.2 to 9.7 mV | 4.6 to 5.7 mV |
| bench, 3 kOhm alone | 90 mV | | 73 mV | |
| bench, 2.5 kOhm onto 140 fF | 16.2 mV | 8.2 mV | 12.3 mV | 4.6 mV |

Phases in mid-transition on the ring moved by up to 16 mV at tt and 10 mV at ss_cold. The new source kicks at least as hard as the ring at the top of the swing and about as hard at the bottom, with the same decay. The ring's kick was taken at tt and ss_cold (4.4 and 4.9 CPU minutes) but not at ff_hot, where the bench kicks by 21 mV at the top and 14.5 mV at the bottom.

## Results

Every figure below is from the schematic netlists of saff and lvlshift (27-device sampler), simulated by `signoff sim` on 2026-12-23 with ngspice 45 and the kit's combined models, with the source of 2.5 kOhm onto 140 fF.

The row `sampler_code` in `signoff/trovco.toml` holds `code_errors` at 0 at every corner, with 1 V phases at 49 MHz (24.125 cycles a sample) and edges of 1.1 stage delays. That is the case where the NMOS-only sampler read one bit late at ss_cold, and it lies inside the rates of the drawn ring at every corner.

```
signoff sim signoff/trovco.toml sampler --corner tt,ss_cold,ff_hot --at vring=1.0 --at cycles=24.125 --at edgestages=1.1 -j 2 --out build/exp/r27/row
```

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code_errors | 0 | 0 | 0 |
| code_bits_checked | 56 | 56 | 56 |
| t_decide_ns | 0.136 | 0.270 | 0.099 |
| ck_duty_pct | 46.9 | 45.7 | 48.0 |
| ck_swing_pct | 104.9 | 103.6 | 112.9 |
| ck_rise_delay_ns | 1.17 | 1.73 | 0.76 |
| ck_fall_delay_ns | 0.52 | 0.89 | 0.33 |
| idd_ua | 9.45 | 5.34 | 18.90 |
| idd_saff_ua | 0.55 | 0.44 | 0.70 |
| c_phase_min_ff | 22.91 | 20.59 | 24.85 |
| c_phase_max_ff | 23.74 | 21.05 | 27.15 |
| c_phase_reset_min_ff | 18.97 | 17.90 | 19.60 |
| c_phase_reset_max_ff | 19.83 | 18.36 | 21.96 |
| kick_mv | 15.8 | 12.1 | 19.5 |

CK runs 4 to 13% beyond the rails, which is the overshoot of its last inverter into 5 fF. With CLK high each phase carries the same load as with the 33-device sampler, but in reset it carries about 3 fF less, because the PMOS pair then has no source voltage and no channel. That load steps once a sample on every phase of both rings alike.

The sweep over the rates of the drawn ring, swings of 0.5 and 1.1 V and edges of 1.1 and 2 stage delays reads 0 errors in every one of its 24 runs, with 54 bits checked in each:

```
signoff sim signoff/trovco.toml sampler --corner tt,ss_cold --at vring=0.5,1.1 --at cycles=12.125,35.125 --at edgestages=1.1,2 -j 2 --out build/exp/r27/sweep_ttss
signoff sim signoff/trovco.toml sampler --corner ff_hot --at vring=0.5,1.1 --at cycles=12.125,32.125 --at edgestages=1.1,2 -j 2 --out build/exp/r27/sweep_ff
```

| Swing | Edges (stages) | Ring rate | code_errors | t_decide_ns | t_resolve_ns |
|---|---|---|---|---|---|
| 0.5 V | 1.1 | 24.8 MHz | 0, 0, 0 | 0.099, 0.128, 0.084 | 0.138, 0.183, 0.115 |
| 0.5 V | 2 | 24.8 MHz | 0, 0, 0 | 0.102, 0.128, 0.087 | 0.120, 0.151, 0.100 |
| 1.1 V | 1.1 | 24.8 MHz | 0, 0, 0 | 0.120, 0.197, 0.088 | 0.165, 0.248, 0.116 |
| 1.1 V | 2 | 24.8 MHz | 0, 0, 0 | 0.119, 0.227, 0.088 | 0.133, 0.272, 0.101 |
| 0.5 V | 1.1 | 71.9 MHz (65.8 at ff_hot) | 0, 0, 0 | 0.103, 0.127, 0.088 | 0.125, 0.192, 0.106 |
| 0.5 V | 2 | 71.9 MHz (65.8 at ff_hot) | 0, 0, 0 | 0.099, 0.125, 0.088 | 0.145, 0.180, 0.098 |
| 1.1 V | 1.1 | 71.9 MHz (65.8 at ff_hot) | 0, 0, 0 | 0.121, 0.216, 0.089 | 0.154, 0.283, 0.107 |
| 1.1 V | 2 | 71.9 MHz (65.8 at ff_hot) | 0, 0, 0 | 0.117, 0.233, 0.090 | 0.149, 0.261, 0.097 |

Each cell gives tt, ss_cold and ff_hot in that order. The slowest counted decision is 0.23 ns, at ss_cold with 1.1 V phases and 2-stage edges, against 0.29 ns for the 33-device sampler, so no decision comes late at any rate the drawn ring reaches. The row keeps its one case.

The 33-device sampler read one bit wrong at 250 MHz (122.125 cycles a sample) at ss_cold, 251 mV or 65 ps from its crossing: it decided on the phases as they stood about 65 ps after the CLKS midpoint. That aperture delay is 0.23 of a state at 250 MHz but only 0.06 of a state at the ring's highest rate. The 27-device sampler was not run at 250 MHz.

## Limits

With a 0.5 V swing at ss_cold the level shifter still gives a clean CK near 45% duty, but its edges come more than 4 ns after the crossings at 98.56 MHz. That is beyond the lag of 4/14 of a ring period that the count alignment in `doc/logic.md` accepts. The drawn ring runs with about 1.07 V of swing at ss_cold, where the delays are under 2 ns.

The drawn ring has sharp edges, so adjacent phases cross near the top and the bottom of the swing rather than in the middle. The NMOS-only sampler decided late at a bottom crossing at ss_cold, and the PMOS pair now decides those bits (`doc/failures/saff-bottom-crossing.md`). A band of 44 mV near a bottom crossing at ss_cold, in which decisions seemed to go back and forth, came from the offset bench's 200 ps time step and not from the cell (see Offsets and `doc/failures/saff-bottom-band.md`). The whole-channel decks bound their steps at 0.2 or 0.4 ns, so a sampler there may read a bit wrongly within a few tens of millivolts of a crossing. That moves one sample's state by one at most, and the next difference takes it back.

## Offsets

`benches/sampler_offset.sp` holds the seven phases of a readout at one level, `depth` below VDD, behind the same 2.5 kOhm and 140 fF as the unit bench, and ramps PH0, PH2, PH4 up and PH6 down by 150 mV against PH1, PH3, PH5 over 96 edges of a 25 MHz clock (3.1 mV an edge). Every sampler then sees its own slow ramp, and `benches/sampler.tcl offsets` finds its threshold. Where a sampler's decisions go back and forth before they settle, the threshold is the middle of that band, and the band's width is printed as `decision_band_mv_K`. The shift of a state boundary is the offset over the phase-difference change in one state, 2 Vring over the edge time in stages (1 V a state for a 1 V ring with 2-stage edges, the slowest in the bench's range). The bench prints `offset_mv_K`, `boundary_shift_states_K`, `decision_band_mv_K`, `boundary_shift_max_states` and `decision_band_max_mv`. It has no row, so a scratch configuration that includes `signoff/trovco.toml` and adds a print row on `sampler_offset.boundary_shift_max_states` with `samples = 4` runs it. The bottom crossing sits at depth 0.95 V and the top one at 0.15 V, the highest level at which a 150 mV ramp stays below VDD.

```
signoff sim build/exp/offset.toml sampler_offset --corner tt,ss_cold,ff_hot --samples 4 --at depth=0.95,0.15 -j 2 --out build/exp/r27/offsets
```

Here `build/exp/offset.toml` is such a scratch configuration, with the print row marked `stretch = true`. The bench bounds its time step at 50 ps. At 200 ps one step could cover a whole regeneration, and near the bottom crossing at ss_cold the samplers then read a band of 44 mV without mismatch and 75 to 134 mV with it, which 50 ps and 20 ps steps do not show (`doc/failures/saff-bottom-band.md`).

The runs of 2026-12-23 with the 27-device sampler read:

| Largest boundary shift (states) | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|
| tt, bottom | 0.037 | 0.037 | 0.025 | 0.047 |
| tt, top | 0.087 | 0.093 | 0.059 | 0.115 (sampler 3) |
| ss_cold, bottom | 0.044 | 0.044 | 0.034 | 0.041 |
| ss_cold, top | 0.078 | 0.081 | 0.053 | 0.109 (sampler 3) |
| ff_hot, bottom | 0.046 | 0.047 | 0.028 | 0.053 |
| ff_hot, top | 0.116 (sampler 4) | 0.143 (sampler 6) | 0.090 | none: sampler 3 does not flip within 150 mV |

No sampler in any of the 24 runs read a band, so every threshold is a single edge of the ramp. At the bottom crossing the worst boundary shift is 0.047, 0.044 and 0.053 of a state at tt, ss_cold and ff_hot, against 0.037, 0.100 and 0.041 with the 33-device sampler. At the top crossing it is 0.06 to 0.14 of a state, and in sample 4 at ff_hot one sampler does not flip within 150 mV, as one did with the 33-device sampler. A mismatch sample draws other values than before, because the cell holds other devices, so single samples do not compare. With the 1.1-stage edges of the drawn ring a state is 1.8 V of phase difference, so the same offsets shift a boundary by about half as much.

The top crossing carries offsets several times those at the bottom, up to 143 mV in these samples. In this bench all seven samplers sit at their thresholds at once and kick each other's inputs, which never happens on the ring, whose adjacent phases differ by the full swing except at one crossing at a time. The large offsets at the top are not traced yet.

Sampler 3 has no systematic offset. Without mismatch it reads 0.0 mV at both crossings at tt, and only samplers 0 and 1, whose phases also feed the level shifter and the trim device, read -3.5 and +3.1 mV at the bottom, about one step of the ramp. With the sources cut to 1 Ohm, the first four mismatch samples still put sampler 3 at 10.9 to 20.3 mV, so the bench's sources do not cause it either. Samples 5 to 8 put it at -24.0, -21.9 and +1.7 mV (the eighth stopped on sampler 4), so the 11 to 22 mV of the first four seeds was their draw. In `spice/readout.spice` samplers 2 to 5 see exactly the same loads, one sampler INP, one INN, 10 fF and a 4 um dummy gate on each input. These three runs used the 33-device sampler and the bench as it was before the source change, with 3 kOhm alone and a 50 mV ramp over 64 edges (the first one with a 150 mV ramp, 4.7 mV an edge):

```
signoff sim signoff/trovco.toml sampler_offset --corner tt --at depth=0.95,0.05 --at rmax=150m -j 1 --out build/sampler2/off_nom
signoff sim build/sampler2/offset.toml sampler_offset --corner tt --samples 4 --at depth=0.95 --at rring=1 -j 1 --out build/sampler2/off_r1
signoff sim build/sampler2/offset.toml sampler_offset --corner tt --samples 8 --at depth=0.95 -j 1 --out build/sampler2/off_s8
```

## Samplers held in reset in the supply bench

The supply bench (row `supply_sensitivity`) holds every sampler in reset and keeps only the devices that a sampler in reset shows its inputs: the tail, both input pairs and the resets of DP and DN (`scripts/idleview.tcl`). A clocked sampler kicks its phases once a sample by an amount that scales with VDD, so the row's figure was compared once with clocked samplers: the real `channel` with CLKS running at 2.048 MHz, its amplitude following the supply of each transient. The samplers come last in the channel's instance order, so both decks draw the same mismatch values for the transconductor and the rings. Both ran at tt with two mismatch samples on 2026-12-23 (`signoff sim signoff/trovco.toml supply --corner tt --samples 2` and the same bench on a scratch deck with clocked samplers, `build/exp/supplyclk`).

| Figure | Sample 1, reset | Sample 1, clocked | Sample 2, reset | Sample 2, clocked |
|---|---|---|---|---|
| zero-input difference at 1.62 V (kHz) | 50.85 | 53.71 | -19.03 | -10.88 |
| zero-input difference at 1.98 V (kHz) | 50.25 | 54.51 | -22.28 | -12.98 |
| full-scale deviation (MHz) | 16.245 | 15.976 | 16.134 | 15.847 |
| `shift_pct` | 0.0037% | 0.0050% | 0.0202% | 0.0133% |

The clocked decks also read the difference over 24 periods from 0.2 us, more than two sample periods, which gives a shift of 0.0079% and 0.0236%. The two views differ by at most 0.01% of the full-scale deviation, a hundredth of the row's margin, so the row stays with the samplers held in reset. The clocked samplers slow both rings alike and take 1.7% off the full-scale deviation.

## Crossings

The crossings of the specification's ranges are in `signoff/crossings/trovco_crossings.toml`, which adds ten corners to `signoff/trovco.toml`. The sampler bench ran once at the row's case at each of them (2026-12-23, 27-device sampler):

```
signoff sim signoff/crossings/trovco_crossings.toml sampler --corner ss_cold_nom,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_rclow,ff_hot_rchigh,tt_rclow,tt_rchigh --at vring=1.0 --at cycles=24.125 --at edgestages=1.1 -j 2 --out build/exp/r27/crossings
```

| Crossing | Process, supply, temperature, passives | code_errors | t_decide_ns |
|---|---|---|---|
| ss_cold_nom | ss, 1.62 V, -40 C, typical | 0 | 0.270 |
| ff_hot_low | ff, 1.62 V, 125 C, low | 0 | 0.144 |
| sf_cold | sf, 1.62 V, -40 C, typical | 0 | 0.175 |
| fs_cold | fs, 1.62 V, -40 C, typical | 0 | 0.187 |
| sf_hot | sf, 1.62 V, 125 C, typical | 0 | 0.170 |
| fs_hot | fs, 1.62 V, 125 C, typical | 0 | 0.205 |
| ss_cold_rclow | ss, 1.62 V, -40 C, low | 0 | 0.270 |
| ff_hot_rchigh | ff, 1.62 V, 125 C, high | 0 | 0.144 |
| tt_rclow | tt, 1.8 V, 27 C, low | 0 | 0.136 |
| tt_rchigh | tt, 1.8 V, 27 C, high | 0 | 0.136 |

Every crossing reads 0 errors in 56 bits. The readout and its bench hold no kit resistor or capacitor, so each passive crossing reads exactly as its transistor corner does. The slowest decision, 0.27 ns at ss and -40 C, is the one of ss_cold.
