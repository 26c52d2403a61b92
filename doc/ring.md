# Ring

Each side has one current-starved ring of seven cascode stages, `spice/ring.spice`. The transconductor's drain current enters the diode of `ring_mirror`, and its 1:1 sink pulls the ring's bottom rail RL down from VDD, so the sink is the ring's starving device and the phases swing between RL and VDD. Both mirror devices are native thick-oxide NMOS (nfet_05v0_nvt, 672/25 um). Their threshold near zero holds the diode's VGS near 0.35 V, so the input devices stay saturated even at fs, 125 C and 1.62 V (there the diode reads 0.33 V at zero input and 0.36 V at +FS, and the input device keeps 0.13 V, from `signoff sim signoff/crossings/trovco_crossings.toml headroom --corner fs_hot` on the schematic, 2026-12-22), and their 16,800 um2 each keep down the flicker noise, the largest line of the input noise.

A stage (`xschem/ring_stage.sch`) is an inner inverter between an outer PMOS and an outer NMOS. The outer PMOS is gated from the previous stage's node between its NMOS devices, and the outer NMOS from the previous stage's node between its PMOS devices. Both outer devices are on except near a transition, so the inner inverter drives only the next stage's inner gates, about half the load of a plain inverter of the same area (Noise Optimization of VCO-ADCs Based on Ring Oscillators with Cascoded Inverter Delay Cells, Section 2.2.1). All four devices are low-threshold and 25/0.8 um, 80 um2 a stage. The first cut used 10/2 um and left the sink only 0.23 V (see `doc/failures/ring-stage-too-weak.md`).

The ring bench (`benches/ring.sp`, row `ring_rest_frequency`) runs the extracted ring (capacitance only) with each phase loaded by its readout (two sampler inputs, one level-shifter or dummy gate and 10 fF) and prints the rest frequency at 100 uA, the ring voltage VDD - RL, the sink current and the frequency at 200 uA. The datasheet gives its figures at every corner. With the 27-device samplers the rest frequency reads 43.36, 43.49 and 42.19 MHz at tt, ss_cold and ff_hot (`signoff sim signoff/trovco.toml ring --corner tt,ss_cold,ff_hot --out build/exp/r27/ring`, 2026-12-23), within 0.3% of what it read with the 33-device samplers, whose input gates the ring sees in the same sizes. The rest frequency barely moves over the corners because the ring voltage adjusts to carry the sink's current, and the phase load is set by the same gate oxide at every corner. The frequency grows less than the current, 1.6 times for twice the current at tt, because Vring rises with it. That curvature is one of the two sources of distortion that the model takes from these benches.

## Plain ring for comparison

The datasheet compares the cascode ring with a plain current-starved ring of equal gate area at equal current. The plain stage (`xschem/plain_stage.sch`) is one inverter of a 50/0.8 um pfet_01v8_lvt and a 50/0.8 um nfet_01v8_lvt, 40 um2 each and so 80 um2 a stage, at the L of the cascode stage. `spice/plain_ring.spice` chains seven of them between VDD and RL and starves them with the same `ring_mirror`, and every phase carries the channel's readout exactly as in the ring bench. The plain ring is never drawn, so it keeps estimated wire loads of 3 fF a phase and 5 fF on RL, the values the cascode stage carried before its layout.

A plain inverter drives the full 80 um2 of the next stage, while a cascode stage drives only its neighbour's inner pair of 40 um2, because the outer devices sit on the slow P and N nodes (Noise Optimization of VCO-ADCs Based on Ring Oscillators with Cascoded Inverter Delay Cells, Section 2.2.2). The reference finds the cascode ring 1.9 times faster (Section 3.2), but here the gain is smaller. The readout hangs the same fixed load on both rings, and the plain ring settles at a lower ring voltage (0.79 V against 1.0 V at tt), so its wider devices run with more overdrive. The comparison below gives the figures.

## Phase-noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so every phase-noise figure here is an estimate. It is built from the impulse sensitivity function (ISF) of each device's noise current, as Hajimiri and Lee define it, and from each device's own noise density, which .noise takes from the kit's models at the corner. `scripts/ringnoise.tcl` does it in four steps, and `scripts/isf.tcl` and `scripts/spectrum.tcl` hold the arithmetic.

1. A short transient of the ring with its readout gives the cycle of stage 0. The samplers are idle (CLKS low) in every run of the estimate, so that their kickback does not stand in for noise.
2. The ports of stage 0 are sampled at 96 points of that cycle. At each point a copy of the stage's leaf cell is held at those voltages by ideal sources, and .noise reads the current in each source from 10 Hz to 1 GHz. With every node held, a device's drain noise flows whole into the sources on its drain and source, so the VDD source gives the outer PMOS, the RL source the outer NMOS, and POUT and NOUT give the inner pair once the outer devices are taken off. The value at 1 GHz is the thermal noise, and the excess below it the flicker noise.
3. A 10 fC pulse 60 ps long is put across the device, from its source to its drain, at the points that matter: every 12th point, two either side of each PH0 edge, and three at either end of each stretch where the device is off (thermal noise under 1% and flicker under 1e-4 of its largest). One pulse lands every three cycles. Two long transients carry the same pulses with opposite signs, and the phase shift of a pulse is the change in the mean delay of all 14 crossings between the cycle before it and the cycle that starts two periods after it. The ISF h (rad/C) is half the difference of the two runs over the charge, interpolated over the 96 points, and zero where the device is off.
4. Thermal noise turns into phase noise through the mean square of the ISF and flicker noise through its mean over the cycle. With seven identical stages, the one-sided frequency noise is

   S_f(f) = 7 / (4 pi^2) * sum over the devices of [ <h^2 S_thermal> + <h sqrt(S_flicker(f))>^2 ],

   where < > is the mean over one cycle, and the phase noise is L(f) = 10 log10(S_f(f) / (2 f^2)) in dBc/Hz.

The flicker term treats each device's 1/f noise as a stationary source whose amplitude follows the device's bias around the cycle, which is the usual assumption and a second reason to call the figures estimates. The pulses and the noise come from stage 0 only, whose phase carries the level shifter where most others carry a dummy gate. The mirror is not pulsed, because its noise is a current into RL and is already counted in the transconductor's noise. On the schematic at tt, with the wire loads it then carried, a grid of 192 points with 154 pulses moved the 1 MHz frequency noise by 2% and the audio-band figure by 3% from the 96-point grid with 60 pulses, and a 96-point grid with 97 pulses by 8% and 5%, so the grid is good to about 0.4 dB (`doc/failures/ring-isf-simulator-floor.md` has the history). A pulse's phase shift still drifts by about 5% of its size during the third cycle, as RL recovers, so the shift read two cycles on may be a few percent short.

`benches/ringcmp.tcl` (bench `ringcmp`, print-only) runs both rings at 100 uA and prints each ring's rest frequency with clocked samplers (`*_f0_mhz`, as the ring bench measures it), its idle frequency, its ring voltage VDD - RL in the clocked run (`*_vring`), L at 1 MHz and 10 kHz, each device's share of S_f at 1 MHz and 1 kHz, and the rms frequency noise over 20 Hz to 20 kHz in Hz and in ppm of f0. Both rings carry the 27-device readout. The table comes from two runs on 2026-12-23: `signoff sim signoff/trovco.toml ringcmp --corner tt,ss_cold,ff_hot`, with the cascode ring extracted from its layout (capacitance only) and the plain ring as a schematic, and the same with `--schematic`, with both rings as schematics. All phase-noise figures are estimates.

The datasheet gives the table of both runs (rest frequencies, the leads, L at 1 MHz and 10 kHz and the audio-band frequency noise of the three rings).

At equal gate area and current the drawn cascode ring runs 9 to 13% faster than the plain ring, and the two schematics differ by 25 to 32%. The drawn ring's wiring adds 29 to 38 fF to every node, which takes away about half of the cascode cell's lead, and the plain ring, never drawn, carries only estimated wire loads. The reference finds the cascode ring 1.9 times faster (Section 3.2); here the readout hangs the same fixed load on both rings and the plain ring settles at a lower ring voltage (0.79 V against 1.0 V at tt), so its wider devices run with more overdrive.

The noise estimates no longer favour the cascode ring as they did with the 33-device readout. At tt and ff_hot the drawn cascode ring and the plain ring lie within 0.8 dB of each other at 1 MHz and 10 kHz, and against its own frequency the cascode ring's audio-band noise is 11% and 19% lower. At ss_cold it is 5% higher (3.02 against 2.86 ppm). The schematic of the cascode ring at ss_cold reads 10 dB worse than either, which we have not traced; the estimate's pulses sit near the simulator's floor on the lighter nodes of the undrawn ring (`doc/failures/ring-isf-simulator-floor.md`), so that one figure is held in doubt. The device shares that the bench prints move between corners, but the two inner devices always carry most of the thermal term, and the inner NMOS and the outer NMOS, whose source sits on RL, most of the flicker term. The runs took 532 and 493 CPU seconds for three corners each.

### Differential rings

The second mode's ring_ff and the plain feed-forward ring of the comparison below (`spice/plain_ff_ring.spice`) go through the same four steps with three changes.

- The phase is read from the differences PHP_k - PHN_k, which cross zero 14 times a period like the seven phases of a single-ended ring. Stage 0's cycle starts where PHP0 - PHN0 rises through zero.
- A stage holds 16 devices (8 in the plain version), and several of them share a port, so the currents of the held sources no longer separate them. The 96 held copies of the leaf cell sit in one .noise run whose output is the sum of the currents of the sources on VDD, RL, OUTP and OUTN of every copy (VDD and RL in the plain version). Every device touches exactly one of those ports, so its whole drain noise reaches the output, and ngspice's per-device output noise (the `onoise.m.x<k>.xm<n>...` vectors that a summary count of 1 makes it write) gives each device its own density. `ringnoise::check_summed` stops a run whose ring description breaks that rule.
- Only the p side of stage 0 is pulsed. Each n-side device takes the ISF of its p-side twin moved on by half a cycle, since the n side runs the same waveforms half a period later. Its noise is still read on its own.

At tt we ran the bench once with both sides pulsed (`signoff sim signoff/trovco_ff.toml ringcmp --corner tt --at twins=1`, 2026-12-23), on the first drawing of ring_ff, extracted, which ran at 35.0 MHz here (`doc/failures/ring-ff-wiring.md`). Over all n-side devices together the measured ISF lies 3.0% rms from the mirrored one in ring_ff and 6.2% in the plain ring, probably because the level shifter's trimmed gate on PHP0 loads the two sides of stage 0 unequally. Put in place of the measured one, the mirrored ISF moves L at 1 MHz and 10 kHz by 0.1 dB and the audio-band frequency noise by 0.6% in ring_ff and 1.4% in the plain ring. Pulsing both sides also moved the plain ring's own audio-band figure by 1.8% from the run that pulses one side, which is the pulse grid's own scatter.

## Four rings compared

The plain feed-forward ring is the second mode's counterpart of the plain ring. Its stage (`xschem/ff_plain_stage.sch`) has a main and an auxiliary plain inverter on each side, each device a 12.5/0.8 um lvt device of 10 um2, so 80 um2 a stage as in ff_stage, ring_stage and plain_stage. The auxiliary inverter of side P is driven from PHN of stage k-2, as in ring_ff. The ring is never drawn and carries 3 fF of estimated wire on every phase and 5 fF on RL. Both feed-forward rings carry `spice/readout_ff.spice`, whose sampler k compares PHP_k with PHN_k, so each phase sees one sampler input where a single-ended phase sees two.

The bench `ringcmp` of `signoff/trovco_ff.toml` (`benches/ringcmp_ff.tcl`) prints for ring_ff (`ff_*`) and the plain feed-forward ring (`plain_ff_*`) the same figures as the first mode's `ringcmp`, with the device shares summed over both sides. The table gathers the four rings at 100 uA. Every phase-noise figure is an estimate, and the frequency noise over 20 Hz to 20 kHz is given in ppm of the ring's own rest frequency. The runs, all on 2026-12-23, are:

- A: `signoff sim signoff/trovco.toml ringcmp --corner tt,ss_cold,ff_hot`, the cascode ring extracted from its layout (capacitance only) and the plain ring as a schematic. Its figures match those of the datasheet to every printed digit.
- B: `signoff sim signoff/trovco_ff.toml ringcmp --corner tt,ss_cold,ff_hot --schematic`, both feed-forward rings as schematics.
- C: `signoff sim signoff/trovco_ff.toml ringcmp --corner tt,ss_cold,ff_hot`, ring_ff extracted (capacitance only) from the kept layout of `doc/failures/ring-ff-wiring.md` (1.0 um track pitch) with `make extract`, and the plain feed-forward ring as a schematic. Its plain-ring figures equal those of run B.

| Ring | Simulated as | Corner | f0 | Vring | L at 1 MHz | L at 10 kHz | FM, 20 Hz to 20 kHz | Run |
|---|---|---|---|---|---|---|---|---|
| Plain | schematic | tt | 39.64 MHz | 0.783 V | -127.1 dBc/Hz | -86.5 dBc/Hz | 2.84 ppm | A |
| | | ss_cold | 38.42 MHz | 0.879 V | -128.7 dBc/Hz | -87.0 dBc/Hz | 2.86 ppm | A |
| | | ff_hot | 38.18 MHz | 0.719 V | -126.0 dBc/Hz | -85.7 dBc/Hz | 3.23 ppm | A |
| Cascode | extracted | tt | 43.36 MHz | 1.003 V | -126.9 dBc/Hz | -86.4 dBc/Hz | 2.53 ppm | A |
| | | ss_cold | 43.49 MHz | 1.073 V | -128.2 dBc/Hz | -86.6 dBc/Hz | 3.02 ppm | A |
| | | ff_hot | 42.19 MHz | 0.961 V | -126.8 dBc/Hz | -86.5 dBc/Hz | 2.63 ppm | A |
| ring_ff | schematic | tt | 54.70 MHz | 0.933 V | -124.4 dBc/Hz | -83.8 dBc/Hz | 2.90 ppm | B |
| | | ss_cold | 55.39 MHz | 1.013 V | -124.6 dBc/Hz | -83.7 dBc/Hz | 3.02 ppm | B |
| | | ff_hot | 50.59 MHz | 0.876 V | -123.8 dBc/Hz | -83.0 dBc/Hz | 3.76 ppm | B |
| ring_ff | extracted | tt | 46.68 MHz | 0.930 V | -125.4 dBc/Hz | -85.0 dBc/Hz | 2.79 ppm | C |
| | | ss_cold | 46.33 MHz | 1.011 V | -127.8 dBc/Hz | -87.0 dBc/Hz | 2.29 ppm | C |
| | | ff_hot | 44.22 MHz | 0.872 V | -125.4 dBc/Hz | -84.9 dBc/Hz | 3.18 ppm | C |
| Plain feed-forward | schematic | tt | 44.89 MHz | 0.750 V | -124.8 dBc/Hz | -84.4 dBc/Hz | 3.13 ppm | B |
| | | ss_cold | 42.97 MHz | 0.846 V | -127.7 dBc/Hz | -87.0 dBc/Hz | 2.48 ppm | B |
| | | ff_hot | 41.54 MHz | 0.682 V | -124.1 dBc/Hz | -83.9 dBc/Hz | 3.39 ppm | B |

Noise Optimization of VCO-ADCs Based on Ring Oscillators with Cascoded Inverter Delay Cells expects the cascode cell in a feed-forward ring to run faster still than in the single-ended ring (Section 4). That holds here at every corner, but by little. Drawn, ring_ff runs 7.7%, 6.5% and 4.8% faster than the cascode ring at tt, ss_cold and ff_hot, and as schematics 9.8%, 9.5% and 6.4% (against the cascode schematic's 49.82, 50.59 and 47.56 MHz of the datasheet). At tt its wiring costs ring_ff 15% of its schematic frequency and the cascode ring 13%. Against the plain feed-forward ring of equal gate area, the cascode cell gains 22 to 29% as schematics, close to its 25 to 32% gain in the single-ended ring, but only 4 to 8% once ring_ff is drawn and the plain ring is not. The feed-forward path alone makes the plain ring 13% faster at tt (44.89 against 39.64 MHz).

Section 3 of the same paper (Table 1, Figure 6) finds the differential feed-forward ring of plain inverters the lowest of its rings in input-referred noise at equal current, area and ring voltage. Our estimates do not show that. Taking the audio-band frequency noise in ppm of f0 as the measure, which is input-referred noise only if the rings have the same normalised gain (the paper's kd, about 2 for all of them, not measured here), the plain feed-forward ring is the highest of the four (the drawn rings extracted) at tt (3.13 ppm) and ff_hot (3.39 ppm), and only at ss_cold is it below the single-ended rings (2.48 ppm), though still above drawn ring_ff (2.29 ppm). The comparison is at equal current and gate area but not at equal ring voltage. Both plain rings settle 0.17 to 0.24 V below the cascode rings of their mode, and the feed-forward rings carry a different readout (one sampler input a phase instead of two). At tt drawn ring_ff reads 1.5 dB more than the drawn cascode ring at 1 MHz, 1.4 dB more at 10 kHz and 10% more in ppm, and at ss_cold it reads the least of the four. Note also that both cascode rings read more noise as schematics than drawn (ring_ff by 4 to 32% in ppm), which repeats what the first mode saw and is not explained. So the undrawn plain rings' figures may be pessimistic by a similar amount.

Run A took 12.9 CPU minutes (its three corners ran side by side), B 15.7 and C 16.4, and the tt run with both sides pulsed 19.2.

## Ring share of the input noise

The noise bench (`benches/noise.tcl`) first runs the transconductor's .noise deck, `benches/noise.sp`, whose `irn_uvrms` keeps its meaning (bias, switches, transconductor and both ring mirrors). The same deck prints the rest current of each mirror diode and, from a 1 kHz AC run, the differential gain of the two diode currents, d(I_DRN - I_DRP)/dVin. The bench then runs the cascode ring at the mean rest current, 5% below and above it for the slope df/dI, and takes the phase-noise estimate there with a coarser pulse grid (every 16th point, one either side of each PH0 edge and two at either end of each stretch where a device is off) to keep the bench short. The frequency gain is K = df/dI times the diode gain, the two rings are uncorrelated and alike, so the input-referred density is 2 S_f(f) / K^2, and the root of its integral from 20 Hz to 20 kHz is `ring_uvrms`. `irn_total_uvrms` is the root of the sum of the squares of `irn_uvrms` and `ring_uvrms`, and it stands in the stretch row `input_noise_with_ring`.

The datasheet gives `irn_uvrms`, `ring_uvrms` and `irn_total_uvrms` at every corner from the sign-off run, and the bench also prints the rest current, df/dI, the frequency gain and the ring voltage it used. The ring's share is largest at ff_hot, where the tails carry 147 uA, because the ring at 125 C and 147 uA makes more frequency noise while df/dI and the gain fall (the ring's frequency grows less than its current). Its flicker part dominates, so the coarser pulse grid of this bench matters less here than it would for the 1 MHz figure, which this bench does not print. The sinks' drains sit at VDD minus the ring voltage that the bench's own ring runs read, not at a fixed VDD - 0.8 V.

## Layout

The ring is drawn by one Magic script, `layout/ring.tcl`, which places every transistor with the kit's device generator and draws taps, rails and wires with plain paint. `make layout` writes `build/layout/ring.mag` and a GDS beside it in a few seconds, and `make layout-png` draws the picture below with KLayout (`layout/ring_png.py`). The `ring` cell in `signoff/trovco.toml` points at the layout, so every bench that instantiates `ring` simulates the extracted ring (capacitance only). `signoff/ring.toml` judges the drawn ring on its own: zero DRC errors in KLayout and in Magic's full rules, an LVS match, and the rest frequency of the extracted ring at tt, ss_cold and ff_hot.

![ring layout](ring_layout.png)

### Floorplan

The mirror takes the left of the cell. It has 4 rows, and each row is one 14-finger nfet_05v0_nvt of 28/25 um a finger, from the kit's generator, which also draws the thick-oxide and native implant layers. The two end fingers are dummies with gate, source and drain on VSS. The twelve inner fingers share their drains in pairs, and the pairs go to MD (drain on IIN) or MS (drain on RL) in the order A B B A A B, while the next row uses B A A B B A. Both devices so have 24 fingers, the same centroid over every two rows and the same number of neighbours of either kind. Each row has its own m2 lines for VSS, IIN and RL, and these reach two m3 buses on the right of the array, IIN and RL. A p-tap guard ring on VSS surrounds the array, and an li tap runs between neighbouring rows. Every tap of the mirror is thick-oxide p-tap (mvpsd), so the thick-oxide area that Magic draws around the devices covers the whole mirror in one piece and none of its edges crosses a device. The stages' own p-tap is thin-oxide and starts 2 um right of the guard ring, joined to it in li.

The fingers are as wide as latch-up allows. Every point of the diffusion must lie within 15 um of a tap contact (LU.2 in Magic's full rules), and the taps sit 0.85 um above each row (beyond its gate contacts) and 0.7 um below it, so a finger may be at most about 28.4 um wide. A first cut with 30 um fingers (720 um a device) gave 52 LU.2 errors, one in the middle of every inner source and drain strip, so the devices became 672/25 um. Each finger is a device that every channel simulation evaluates, and the extracted ring now holds 84 of them (56 mirror fingers with the dummies, and 28 stage devices), against 140 for the earlier mirror of 8 rows of 20/16 um nfet_01v8_lvt fingers.

The seven stages stand right of the buses in 7 um columns. The upper (P) row of each column holds M1 and M2, the lower (N) row M4 and M3, all single 25/0.8 um fingers. The P row sits in one n-well with the VDD rail and its n-tap on top, and the N row stands on the RL rail (m1), which in turn sits on that p-tap. Each column has an n-tap in the P row and a p-tap in the N row on its left, and the last one has both on its right too.

### Stage wiring

The stage-to-stage wires run in a channel between the P and N rows. It holds one m3 track for each of the 21 ring nets (N0..N6, PH0..PH6, P0..P6 from the bottom), every track as long as the whole row of stages, and a VSS shield track on either side of each. A stage drops its outputs onto its own tracks and picks its inputs off the previous stage's tracks through short m2 stubs, so the feedback from stage 6 to stage 0 is just another track. In the extracted netlist every phase carries 37.5 fF of wiring (37.45 to 37.73 fF) and every P and N node 28.4 to 29.3 fF. Neighbouring phases swing in opposite directions, so the shields keep the long tracks apart, and the only coupling left between phases is 3.7 fF where a stage's input column passes its output column, the same for every pair.

The script takes the inputs of each stage (IN, PIN, NIN) from a table written like the instance lines of `spice/ring.spice`, so the two can be read side by side. The ports (VDD, VSS, IIN, PH0..PH6) and the internal nets RL, P0..P6 and N0..N6 are labelled on metal in the top cell. The benches therefore probe `v(xdut.p0)`, `v(xdut.rl)` and `v(xdut.xringp.p0)` on the extracted ring under the same names as on the schematic.

The cell is 416.1 x 119.0 um, 49,609 um2 (`ring.area_um2` from `signoff run signoff/ring.toml`, 2026-12-22). The mirror with its guard ring takes 357.5 x 118.7 um of that for 33,600 um2 of active gate, and the buses and stages the remaining 58.5 um of width. After a change to the script or to a leaf schematic, `make netlists` and `make -B layout` rebuild the views, `signoff run signoff/ring.toml` checks them, and `signoff extract signoff/trovco.toml ring` writes the extracted netlist that the channel benches use (`build/extracted/ring.spice`).

### Schematic against extracted

The table compares the ring bench (`benches/ring.sp`, with the channel's readout on every phase) on the schematic and on the extracted ring. Each figure comes from `signoff sim signoff/trovco.toml ring --corner CORNER`, run on 2026-12-22, with `--schematic` for the schematic column. The schematic now carries no estimated wire load, so its figures differ from those in the first table of this note.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Rest frequency at 100 uA, `f0_mhz` | tt | 49.63 MHz | 43.24 MHz |
| | ss_cold | 50.47 MHz | 43.39 MHz |
| | ff_hot | 47.37 MHz | 42.05 MHz |
| Ring voltage VDD - RL, `vring` | tt | 1.006 V | 1.004 V |
| | ss_cold | 1.075 V | 1.073 V |
| | ff_hot | 0.965 V | 0.961 V |
| Sink current, `isink_ua` | tt | 100.74 uA | 100.74 uA |
| | ss_cold | 100.21 uA | 100.21 uA |
| | ff_hot | 106.96 uA | 106.98 uA |
| Frequency at 200 uA, `f_over_mhz` | tt | 77.14 MHz | 68.20 MHz |
| | ss_cold | 80.23 MHz | 70.13 MHz |
| | ff_hot | 71.09 MHz | 63.78 MHz |

The supply shift (`supply_sensitivity`, zero-input differential rest frequency from 1.62 to 1.98 V in % of the full-scale deviation) read 0.046%, 0.074% and 0.026% at tt, ss_cold and ff_hot, worst of 8 mismatch samples, on the first schematic with its lvt mirror and estimated wire loads (`signoff run` of the first landing, 2026-12-21). On the extracted ring with the native mirror it reads 0.037% and 0.021% in the first two mismatch samples at tt (`signoff sim signoff/trovco.toml supply --corner tt --samples 2`, 2026-12-22); the eight samples at every corner are left to CI's `signoff run`.

The table was made with the 33-device samplers; with the 27-device readout the schematic reads 49.82, 50.59 and 47.56 MHz and the extracted ring 43.36, 43.49 and 42.19 MHz (the ringcmp runs above). The drawn ring runs 11 to 14% slower than the schematic because of the wiring on its phases and internal nodes. The ring voltage hardly moves, since the sink still sets the current and the stages need the same overdrive to carry it. At ff_hot the sink carries 7% more than the diode, because the native device's drain current still rises with drain voltage at L = 25 um, and the sink sits at about 1.0 V while the diode sits at its VGS. At tt one run of the ring bench takes 52 s of CPU on the schematic and 63 s on the extracted ring.

`signoff/ring.toml` cannot use the channel's readout, which is not drawn, so its bench `benches/ring_drawn.sp` hangs on each phase the readout's input gates (the NMOS and PMOS inputs of two samplers and one level-shifter or dummy gate) and 10 fF. On the extracted ring it reads 43.16 MHz at tt, 43.32 MHz at ss_cold and 41.95 MHz at ff_hot (`signoff run signoff/ring.toml`, 2026-12-22), against the specification's 12 MHz. One run takes 17 s of CPU at tt.

Two planted faults are judged in `signoff/ring.toml`. `tests/faults/ring_feedback_wrong_phase.patch` lands the feedback of stage 0 on the tracks of stage 5 in the layout only, and LVS fails. `tests/faults/ring_stage_outer_gates_swapped.patch` swaps the outer gates of stage 3 (P2 and N2) in the netlist and the layout alike. LVS still matches, but the ring stalls (the sink carries 1.0 nA at tt), and `ring_f0` has no value at any corner.
