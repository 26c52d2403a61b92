# Feed-forward cascode ring

`ring_ff` is the ring of the channel's second mode. It has seven differential stages under the same `ring_mirror` as the single-ended ring, so the transconductor's drain current still sets the ring current, and every stage hangs between VDD and the mirror's rail RL.

| Port | Description |
|---|---|
| VDD, VSS | supply |
| IIN | mirror diode input, from the transconductor's drain |
| PHP0..PHP6, PHN0..PHN6 | the two sides of each stage's output |

## Stage

A stage (`xschem/ff_stage.sch`) holds four cascode inverters, each the four-device cell of `ring_stage`: an inner inverter between an outer PMOS and an outer NMOS. The main inverter of side P takes PHP of stage k-1 and drives PHP_k, and the main inverter of side N does the same on the N side. The auxiliary inverter of side P takes PHN of stage k-2, the opposite side of stage k-1's input, and drives PHP_k too, and the auxiliary inverter of side N takes PHP of stage k-2. Both inverters on an output have the same size, as the reference sizes them (Noise Optimization of VCO-ADCs Based on Ring Oscillators with Cascoded Inverter Delay Cells, Section 2.1).

The outer devices of an inverter are gated from the internal nodes of the inverter that drives its input: the outer PMOS from the node between that inverter's NMOS devices and the outer NMOS from the node between its PMOS devices. A main inverter takes them from the main inverter of stage k-1 on its own side, and an auxiliary inverter from the auxiliary inverter of stage k-2 on the opposite side. Every internal node so drives exactly one pair of outer gates, and the P and N sides load their internal nodes alike.

All 16 devices are low-threshold, 6.25/0.8 um, 5 um2 each and 80 um2 a stage, the gate area of `ring_stage`. Each side carries half the ring's current through two inverters, so a side's inverters together have the W/L of one `ring_stage` inverter for half its current, and the ring settles near 0.93 V at 100 uA instead of 1.0 V.

### How the ring runs

With seven stages each inverting, each stage's output lags its input by 180 + 180/7 degrees in the intended mode, PHN_k stays the inverse of PHP_k, and the auxiliary input PHN of stage k-2 reaches the output's own phase 180/7 degrees early. The auxiliary inverter therefore starts each transition before the main one sees its input, which is what makes the ring fast. A common mode, with both sides in phase, would put the auxiliary input against the main one, so it grows more slowly, but a symmetric supply ramp seeds the differential mode only through the asymmetry of the two sides. That is why start-up is a row at every corner.

Sampler k of the mode's readout compares PHP_k with PHN_k, so its bit toggles at each zero crossing of stage k's differential output. The crossings come in stage order with alternating direction, as the single-ended readout's do, and the logic reads the same 14-state code. Against the single-ended ring the code sits 1/28 of a period earlier (bit 0 rises at 10.5/14 of a period instead of 11/14), which the logic does not see. `tests/logic/ring_model.sv` has both encodings, and the logic bench runs the fast, slow and negative-output cases and the sweep of the sampling instant over every state with differential rings as well (`make test`).

## Readout of the mode

`spice/readout_ff.spice` holds the seven samplers of the first mode's readout (`xschem/saff.sch`), each on the two sides of one stage, and the level shifter on PHP0 and PHN0, whose output is high while PHP0 is above PHN0. Every output node so carries one sampler input. Every node other than the level shifter's two carries a 4/0.35 lvt PMOS gate with source, drain and well on VDD, the size of the level shifter's input, and PHP0, which drives the level shifter's mirror side, carries the 1.9 um trim of the first mode's readout. Each node has 10 fF of wiring.

## Ring bench

`benches/ring_ff.sp` (bench `ring_ff` of `signoff/trovco_ff.toml`, no row) runs ring_ff with the mode's readout clocked at 2.048 MHz and prints the rest frequency at 100 uA from ten periods of PHP0 - PHN0, the ring voltage VDD - RL, the sink current and the frequency at 200 uA. It also prints the swing of PHP0 - PHN0 and half the swing of PHP0 + PHN0, which show that the ring runs in its differential mode. The figures below come from `signoff sim signoff/trovco_ff.toml ring_ff --corner tt,ss_cold,ff_hot` on 2026-12-23 at commit f49fba4 with ring_ff extracted (capacitance only, the couplings under 1 fF moved to VSS, see below), and from the same with `--schematic` at tt.

| Figure | tt | ss_cold | ff_hot | tt, schematic |
|---|---|---|---|---|
| Rest frequency at 100 uA, `f0_mhz` | 46.68 MHz | 46.33 MHz | 44.22 MHz | 54.70 MHz |
| Ring voltage, `vring` | 0.930 V | 1.011 V | 0.872 V | 0.933 V |
| Sink current, `isink_ua` | 100.8 uA | 100.3 uA | 107.0 uA | 100.8 uA |
| Frequency at 200 uA, `f_over_mhz` | 73.98 MHz | 75.96 MHz | 68.24 MHz | 85.34 MHz |
| Differential swing of stage 0, `diff_swing` | 1.96 V | 2.09 V | 1.85 V | 1.99 V |
| Common-mode swing, `cm_swing` | 0.098 V | 0.218 V | 0.103 V | 0.097 V |

The common mode of stage 0 moves by a tenth of the differential swing or less at tt and ff_hot and by about a fifth at ss_cold, where the ring voltage is highest. `doc/ring.md` compares ring_ff with the plain ring, the cascode ring and the plain feed-forward ring at equal gate area and current.

## Layout

`layout/ring_ff.tcl` draws the ring in Magic in the manner of `layout/ring.tcl`: the mirror is the same drawing, and seven stage columns stand right of it. Each column has a PMOS row above and an NMOS row below, with side P's eight devices in the left half and side N's the same drawing mirrored about the column's centre line. The stages stand in the folded order 0 6 1 5 2 4 3, so that no net spans more than five columns, and the 70 nets run in one m3 channel centred on the rows at a 1.0 um pitch, each track only from its first tap to its last. Side P's tracks lie in the lower half of the channel and side N's in the upper half, in mirror order about one VSS shield, and the shorter track of a P and N pair is drawn as long as the other. The ports are labelled on metal in the top cell, and RL and the internal nodes are labelled too, so the benches probe the same names on the extracted ring as on the schematic.

`signoff/ring_ff.toml` judges the drawing alone: zero DRC errors in KLayout and in Magic's full rules, an LVS match, and the extracted rest frequency at 100 uA (`ring_ff_f0`, at least 12 MHz at every corner) on `benches/ring_ff_drawn.sp`, which puts the readout's gate loads on every node in place of the undrawn readout. Its planted fault (`tests/faults/ring_ff_mirror_feedforward_input.patch`) gives side N of every stage side P's auxiliary input, as if the mirrored half had kept the other half's nets, and LVS must fail. The cell is 484.3 x 129.7 um. The first floorplan ran full-width shielded tracks and carried 77 fF on every phase, and the ring ran at 34.9 MHz. `doc/failures/ring-ff-wiring.md` has it and the nine attempts that brought the wiring of a phase net to 22.8 fF. The two sides of a stage now differ by up to 7.3% on one net and 2.7% on a stage's five nets, since a pair's tracks end at different columns' taps.

![ring_ff layout](ring_ff_layout.png)

### Couplings moved to ground

Magic's extraction of ring_ff holds about 2,600 capacitors, nearly all of them couplings between two signal nets and 1,360 of them under 1 fF. Every whole-channel deck of the mode evaluates them at each point. `make extract` therefore runs `scripts/fingers.tcl -lump 1f`, which joins the mirror's fingers as for the single-ended ring and replaces each coupling under 1 fF by the same capacitance from each of its two nets to VSS, so every net keeps its total. On the first floorplan, where 2,331 couplings were under 1 fF, the ring bench at tt read 35.16 MHz with them moved and 35.02 MHz with Magic's netlist, and took 43.6 against 63.4 CPU seconds (`signoff sim` of `ring_ff` at tt, 2026-12-23). The single-ended ring keeps every coupling.
