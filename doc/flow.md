# Logic flow and supply current

The channel logic goes through the stock OpenROAD flow scripts (ORFS) on sky130hd. `flow/run.tcl` runs ORFS from `$FLOW_HOME` with `flow/config.mk` and `flow/constraint.sdc` into a fresh work folder, and it reads every `rtl/*.sv` except the test benches and `trovco_cosim.sv` at run time, with `trovco_logic` as the top. The RTL is read with slang (`read_slang`), because Yosys' own reader keeps OUT signed in the netlist and OpenSTA then refuses it (STA-0171). The flow times and repairs two corners in one run, slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`), with 0.05 ns of setup and hold margin, and the SDC sets a 5% derate, early and late. CTS builds the trees of CLKS and SCLK from clkbuf_2 and clkbuf_4 in clusters of up to 40 sinks, without dummy loads. It builds no tree for the ring clocks. Instead `flow/post_cts.tcl` gives each ring clock one clkbuf_2 at its pin and each clock gate below it one at its output, and then repairs timing and legalises the placement again (see the supply current below).

| Command | What it does |
|---|---|
| `make flow` | runs the flow into `build/flow` and prints its figures |
| `tclsh flow/run.tcl FOLDER` | runs the flow into FOLDER |
| `tclsh scripts/flowreport.tcl LOGS` | prints the figures of a finished run from its metrics files (`LOGS` is `FOLDER/logs/sky130hd/trovco/base`) |
| `tclsh scripts/gatelevel.tcl RESULTS WORK` | simulates the routed netlist of a finished run with its SDF in WORK and prints the gate-level figures (`RESULTS` is `FOLDER/results/sky130hd/trovco/base`) |
| `make gatelevel-faults` | runs the gate-level bench with two planted timing faults on the routed logic in `build/flow` |
| `tclsh scripts/logicpower.tcl WORK PROCESS TEMP VDD RATE_P RATE_N ?NETLIST SPEF?` | prints the logic's supply current at two ring rates in Hz, with the Liberty nearest the corner |

The bench `flow` (`benches/flow.tcl`) runs the flow inside its own run folder and prints `route_violations` (the detailed router's DRC errors plus antenna-violating nets), `setup_slack_ns` and `hold_slack_ns` (worst over both corners, after RC extraction), and also `drv_violations`, `cell_count`, `cell_area_um2` and `core_area_um2`. It then simulates the routed netlist with its delays and prints `gate_errors` (see the gate-level simulation below).

## Clocks

| Clock | Period | Why |
|---|---|---|
| CLKS | 488.28 ns | the 2.048 MHz sample clock |
| CKP, CKN | 12.5 ns | 80 MHz is above the highest overload rate that the ring bench finds at any corner or crossing (72.48 MHz extracted at fs_cold, 77.14 MHz for the schematic ring at tt) |
| SCLK | 10 ns | the testmode bench shifts the scan register out at 100 MHz |

All four clocks are asynchronous groups. Between the rings and CLKS the group is declared with `-allow_paths`, so the count captures stay timed against the alignment budget below, and the only paths from CLKS into a ring domain (the test window through its two-flop synchroniser) are false paths. RST_N, TEST_EN and TSEL_IN are false paths because every domain takes them through its own synchroniser. The SAFF words are constrained against CLKS (at most 5 ns after the rising edge), OUT, VALID, TEST and TSEL against CLKS, and SO against SCLK.

We tried 250 MHz for the ring clocks first, the rate that the logic's own benches use. At the slow corner the half-cycle path from `start_sync` to the falling-edge counter then missed by 0.13 ns, which is not a real limit at the rates the rings reach. 100 MHz passed with 0.305 ns until the test counters' clock was gated (below). With the gate, CTS balanced the gated subtree against the other registers with two delay buffers at the root of each ring clock, which put 0.53 ns on every count capture, and the late budget at 100 MHz missed by 0.45 ns. `flow/post_cts.tcl` took those delay buffers out again after CTS, since the test counters need no balance with the rest, and the miss fell to 25 ps. A setup margin of 0.3 ns in repair (-0.026 ns) and clkbuf_8 in the tree (-0.041 ns) did not close it, because the path is a bare register-to-register capture, and `-delay_buffer_derate 0` did not stop the balancing. The ring clocks are now timed at 80 MHz, the fastest overload rate rounded up. Since the counters' upper bits run on gated clocks as well, CTS builds no tree for the ring clocks at all, so there is no latency balance to undo.

## Alignment budget

The count that the alignment picks may lag the ring phase that the SAFFs see by 4/14 of a ring period, or lead it by 3/14 (`doc/logic.md`). At 80 MHz that is 3.57 ns late or 2.68 ns early. The SDC judges it by slack. The ring clocks carry the level shifter's delay as source latency (CK rising 0.76 to 1.73 ns and falling 0.33 to 0.89 ns after the PH0/PH1 crossing, from ff_hot to ss_cold in the sampler bench). A `set_max_delay` of 3.57 ns and a `set_min_delay` of -2.68 ns then run from CKP and CKN to CLKS with clock latency counted at both ends.

For example, the worst late path runs from `rise_high[4]` of side N (bit 6 of the rising count) to `rise_sample[6]` at the slow corner. It arrives 1.73 ns (level shifter) + 0.35 ns (port and pin buffer) + 0.78 ns (rising gate and its buffer) + 0.86 ns (clock to Q) = 3.73 ns after the ring edge. The required time is the late budget plus the CLKS port and tree (0.87 ns) less the setup time (0.27 ns), 4.17 ns, which leaves 0.44 ns. The upper bits see the longest clock path, because their gate and its buffer lie between the pin buffer and their clock pins. The SAFFs' aperture delay (about 65 ps at ss_cold) is not in the SDC. It is a seventh of the 0.44 ns of setup slack.

OpenSTA also checks each clock gate of the counters. The enable of a gate must settle before the edge that the gate passes and must not change until the opposite edge has reached the gate. The worst of these checks holds by 4.36 ns for setup at the slow corner. The counters are cleared through the start flag, so their clear pins get recovery and removal checks, and the removal check from `start_sync[1]` to `rise_high[5]` of side N is the worst hold check of the design (0.16 ns).

The budget therefore stands on two runs of the routed logic. STA times every capture with setup and hold at both corners and the derate, and the gate-level simulation below runs the same netlist with its SDF at the fastest ring rate and checks every word against the rings' phase counts. What neither run has is the transistor rings and SAFFs themselves, which the channel decks bring with the RTL.

## Results

The rows' figures of the sign-off run are in `doc/datasheet.md`. The table here compares two versions of the logic. The first column comes from `signoff sim signoff/trovco.toml flow --corner tt` on 2026-12-22, with the RTL that holds the test mode and its clock gate and full-rate ring counters. The second comes from `tclsh flow/run.tcl build/flow` and `tclsh scripts/flowreport.tcl build/flow/logs/sky130hd/trovco/base` on 2026-12-22, with the gated counters and the ring clocks left out of CTS.

| Figure | Full-rate counters | Gated counters |
|---|---|---|
| Routing violations (`route_violations`) | 0 | 0 |
| Worst setup slack (`setup_slack_ns`), over slow and fast | 0.691 ns | 0.441 ns |
| Worst hold slack (`hold_slack_ns`), over slow and fast | 0.215 ns | 0.160 ns |
| Slew, capacitance and fanout violations | 0 | 0 |
| Cells, without taps and fill | 1062 | 1043 |
| Cell area, without taps and fill | 12177 um2 | 11813 um2 |
| Core area | 32454 um2 | 31637 um2 |

One run takes about 3 minutes of wall time and 4 to 5 CPU minutes.

## Gate-level simulation

After the flow, the bench simulates the routed netlist `6_final.v` in Icarus with the kit's sky130_fd_sc_hd Verilog models and one SDF for each timing corner. OpenROAD writes the SDF from `6_final.odb`, the flow's own extraction `6_final.spef` and `6_final.sdc`, with the slow and the fast Liberty that `flow/config.mk` names. Every loaded net must carry extracted parasitics, or the bench fails. `scripts/gatelevel.tcl` does all of this.

The bench `tests/gatelevel/trovco_gate_tb.sv` drives the logic as the channel does, from two behavioural rings (`tests/logic/ring_model.sv`). CLKS runs at 2.048 MHz. The ring clocks run at the SDC's ring period (80 MHz) and reach CKP and CKN with the level shifter's delay that the SDC gives as source latency, the late figures (1.73 ns rising, 0.89 ns falling) with the slow SDF and the early ones (0.76 ns and 0.33 ns) with the fast SDF. DP and DN follow each ring's phase state at the CLKS rising edge, as the SAFFs do. Ring P runs at 80.02 MHz and moves one state forward each sample, and ring N runs at 79.73 MHz and moves one back, so every state of both rings is sampled. This sweep is repeated with the sampling instant at seven points within a state, from 0.05 to 0.95, for 32 words each. Every word from the first sample after the release of RST_N is compared with the exact count of the rings' phases at the sampling instants, as in the logic bench. VALID must be low for two samples and high from the third, and OUT must equal the difference of the phase counts. The same bench runs once on the RTL with the late latencies. TEST_EN, TSEL_IN and SCLK stay low, so the test mode and the scan are not simulated at gate level.

| Figure | Meaning |
|---|---|
| `gate_errors` | words of the routed netlist that differ, both corners together |
| `gate_words` | words compared, both corners together |
| `rtl_errors` | words of the RTL that differ |
| `out_delay_slow_ns`, `out_delay_fast_ns` | latest change of OUT or VALID after a CLKS rising edge |
| `gatelevel_wall_s` | wall time of the SDF and the three simulations |

The bench fails without figures when OpenROAD, Icarus or the simulation fails, when Icarus prints any message about the SDF, when a run compares no word or misses a phase state, or when OUT follows CLKS by less than 0.2 ns at a corner, which means that no delay was annotated. Icarus cannot take the SDF as OpenROAD writes it, so the script changes three things (`doc/failures/gatelevel-sdf-in-icarus.md`). Escaped names in the netlist and the SDF become plain ones, the antenna diodes' wire entries are left out because `6_final.v` has no diodes, and the timing checks are left out because Icarus does not run them.

That last point matters for reading the figures. A capture flop takes its D input exactly at its clock edge, with no setup time and no metastability, and the SDF carries no derate. The simulation therefore leaves the logic more room than STA does. As a check of the annotation, OUT's latest change agreed with OpenROAD's own path through `OUT[10]` without derate (2.2658 ns at slow, 0.7948 ns at fast) on the routed netlist before the counter gates, and that comparison was not repeated on the present one.

The figures below come from `signoff sim signoff/trovco.toml flow --corner tt` on 2026-12-23, with the counter gates of `doc/logic.md`. `gate_errors`, the figure of the row `flow_gate_level`, is in `doc/datasheet.md`.

| Figure | Value |
|---|---|
| `gate_words` | 448 |
| `rtl_errors` | 0 |
| `out_delay_slow_ns` | 2.161 |
| `out_delay_fast_ns` | 0.773 |
| `gatelevel_wall_s` | 5.3 s, about 0.1 CPU minutes |

The whole bench took 3.7 minutes of wall time (the flow 222 s), and an earlier run of it 5.1 CPU minutes.

### Margins and planted faults

`tclsh tests/gatelevel/margins.tcl RESULTS WORK` adds delay to one stimulus until a word differs, by bisection to 10 ps. On the routed logic of the run above (2026-12-23, 65 CPU seconds) the rising counts can take 1.09 ns more level shifter delay at the slow corner, against the 0.44 ns of setup slack that STA finds with setup time and derate. The falling counts can take 1.50 ns. CLKS can reach the logic 3.00 ns after the SAFFs sample at the fast corner before the counts lead by too much. Before the counter gates the same margins were 1.15, 1.98 and 3.20 ns.

`make gatelevel-faults` runs two planted faults on the routed logic in `build/flow`, and fails unless both are caught. On 2026-12-23 `tests/gatelevel/faults.tcl` on the routed logic of the run above printed:

| Fault | Corner | Result |
|---|---|---|
| `ring_clocks_late`, level shifter 1.5 ns slower on its rising edge | slow | caught, 10 of 224 words differ |
| `clks_late`, CLKS at the logic 4 ns after the SAFFs sample | fast | caught, 37 of 224 words differ |

Every differing word is off by 14, one ring cycle. They come in pairs of opposite sign, because one wrong sample enters two differences.

## Logic supply current

The row `supply_current` holds the whole channel. The levels deck measures the analog current of the transistor run, and the post script (`benches/levels.tcl`) adds the logic's. It counts the rising edges of CKP and CKN over the window of the deck's current measure, which gives each ring's mean rate. `scripts/logicpower.tcl` then synthesises the RTL onto sky130hd with the Liberty nearest the corner (tt_025C_1v80 at tt, and the tt files at an fs or sf corner, `doc/failures/logic-liberty-mixed-process.md`), simulates the netlist in Icarus with the kit's cell models in normal mode (ring clocks at the measured rates, CLKS at 2.048 MHz, SAFF words that follow each ring's phase state, eight sample periods after four of settling), and reads the switching from the VCD into OpenSTA's `report_power`. The current is the total power over the Liberty's supply. The post prints `ring_p_mhz`, `ring_n_mhz`, `idd_analog_ua`, `idd_logic_ua` and `idd_ua`, their sum.

The synthesised netlist has no clock tree and no wires, so it gives a lower bound. The same script reads the flow's routed netlist and SPEF instead (last two arguments), which adds the clock trees and the wire loads.

### Before the counter gates

| Figure | Value | Run |
|---|---|---|
| Ring rates over the window | 43.34 and 42.43 MHz | levels, tt |
| Analog current | 430.9 uA | levels, tt |
| Logic current, synthesised netlist | 100.8 uA | levels, tt |
| `idd_ua`, analog and logic | 531.7 uA, over the 500 uA of the specification | levels, tt |
| Logic current, routed with clkbuf_16 trees | 180.8 uA (clock trees 77 uA of it) | logicpower on the routed netlist, tt Liberty, rates of levels tt |
| Logic current, routed with clkbuf_2 and clkbuf_4 trees | 144.5 uA (clock trees 41 uA) | the same, flow settings of that time |
| Logic current without the test mode, synthesised | 62.2 uA | logicpower on the RTL before the test mode, rates of levels tt |

The rows above were made before the test counters' clock was gated, by `signoff sim` of the levels bench at tt on 2026-12-22 and by the command lines above. `rtl/trovco_test_count.sv` then stopped the test counters' clock outside test mode with a latch and an AND gate, and the same levels run read 64.7 uA of logic current and an `idd_ua` of 495.6 uA at tt (348.9 uA at ss_cold, 755.7 uA at ff_hot, where the row does not apply). On the routed netlist with SPEF the logic still drew 95.66 uA, 172.2 uW of which 94 uW were registers, 54 uW the clock network and 25 uW combinational cells (`tclsh flow/run.tcl build/flow_base`, then `tclsh scripts/logicpower.tcl build/exp/lp_routed_base tt 27 43.34e6 42.43e6 $R/6_final.v $R/6_final.spef` with `R=build/flow_base/results/sky130hd/trovco/base`, 2026-12-22). The same command without the last two arguments read 64.69 uA. Almost all of it was the ring clock domain. Each ring had 18 registers on its clock, each drawing about 1.8 uW from its clock pin alone at 43 MHz, and each ring clock had a CTS tree of about seven buffers and dummy loads (25 uW a ring).

### With the counter gates

Each counter now keeps only its two low bits on the ring clock and runs its upper six bits and the start synchroniser on gated copies of it (`doc/logic.md`). CTS builds no tree for the ring clocks, and `flow/post_cts.tcl` puts one clkbuf_2 at each ring clock pin and one at the output of each clock gate. The smallest tree that CTS would build for the few sinks left (a root, two leaves and a dummy load, once for the registers and once for the gates) drew 31 uW a ring, more than the registers, and the routed logic read 84.6 uA with it. With no buffer after the gates, their registers saw a 1.35 ns slew and the late budget missed by 0.28 ns (`doc/failures/flow-ring-clock-buffers.md`). These were intermediate runs of `tclsh flow/run.tcl build/flow` on 2026-12-22.

| Figure | Before | After | Run |
|---|---|---|---|
| Logic current, synthesised netlist | 64.69 uA | 40.46 uA | `tclsh scripts/logicpower.tcl build/exp/lp_synth tt 27 43.34e6 42.43e6` |
| Logic current, routed netlist and SPEF | 95.66 uA | 50.41 uA | the same with `$R/6_final.v $R/6_final.spef` after `tclsh flow/run.tcl build/flow` |
| Logic power, routed | 172.2 uW | 90.7 uW | as above |
| `idd_ua` of the levels bench, synthesised logic | 495.6 uA | 471.4 uA (430.9 analog, 40.45 logic, 0 level errors) | `signoff sim signoff/trovco.toml levels --corner tt` |

All figures in the After column are from 2026-12-22, at the ring rates of the levels bench at tt (43.34 and 42.43 MHz) with the typical Liberty. With the routed logic the channel drew 430.9 + 50.4 = 481.3 uA at tt in those runs, with the earlier 33-device sampler, 18.7 uA under the specification's 500 uA. The row's present figure is in `doc/datasheet.md`. Of the routed 90.7 uW, the eight low-bit registers take 20.3 uW, the 28 gated registers (upper bits and start synchronisers) 15.5 uW, the two pin buffers 10.2 uW and the four gate buffers 4.2 uW. The CLKS domain takes about 12 uW in registers and 3.5 uW in its tree, and most of the 18.9 uW of combinational cells is its arithmetic. The four low-bit registers of a ring and the test counter's gate are the floor of this counter, because some register must see every ring edge.
