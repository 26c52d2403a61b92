# Channel logic

The logic turns the two rings' SAFF words and ring clocks into one signed count per sample clock. For each ring we keep a cycle count and read the phase state from the SAFF word, so the ring's total phase is known in fourteenths of a cycle at every CLKS rising edge. We difference that once per sample, y = 14 (c[n] - c[n-1] mod 256) + (p[n] - p[n-1]), and subtract the sides, OUT = yP - yN. The result is the first-order noise-shaped count of the channel. As an example, with ring P at 102 MHz and ring N at 98 MHz, yP is about 697, yN about 670 and OUT about 27.

A test mode forces the inputs to two fixed levels and counts each ring's free-running edges over 64 sample clocks, so that the rings can be checked on the tester without the phase readout.

The RTL is `rtl/trovco_logic.sv` (top), `rtl/trovco_ring_count.sv` (one instance a ring), `rtl/trovco_test.sv` (test mode and scan), `rtl/trovco_test_count.sv` (one test counter a ring) and `rtl/trovco_cosim.sv` (the wrapper for ngspice). `make rtl` compiles every `rtl/*.sv` except test benches into `build/rtl/trovco_cosim.vvp` for Icarus and, through ngspice's `vlnggen`, into `build/rtl/trovco_cosim.so` for Verilator.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| CLKS | in | 1 | sample clock, 2.048 MHz |
| RST_N | in | 1 | asynchronous reset, active low |
| DP, DN | in | 7 | SAFF words of rings P and N, valid a few ns after the CLKS rising edge and held until the next |
| CKP, CKN | in | 1 | level-shifted ring clocks, a continuous copy of D0 |
| TEST_EN | in | 1 | test mode request, asynchronous |
| TSEL_IN | in | 1 | which input gets VTH in test mode (high puts VTH on INP), asynchronous |
| SCLK | in | 1 | scan clock, asynchronous to CLKS and to the ring clocks |
| OUT | out | 12 | signed count, saturated to -2048..2047, changes on the CLKS rising edge |
| VALID | out | 1 | OUT holds a difference of two samples taken with both rings counting |
| TEST | out | 1 | drives the channel's TEST pin, TEST_EN after two CLKS flops |
| TSEL | out | 1 | drives the channel's TSEL pin, TSEL_IN after two CLKS flops |
| SO | out | 1 | scan output, changes on the SCLK rising edge |

## Phase code

In a 7-stage inverting ring node k is the inverse of node k-1 one stage delay (T/14) later, so its phase is -8 pi k / 7. The SAFF bit Dk is high when node k is above node k+1 (mod 7), which makes it a 50% square wave. The seven bits toggle one at a time in index order, with alternate directions: D0 rises, D1 falls, D2 rises and so on, and half a cycle later the same sequence runs with the directions swapped. Inverting the odd bits (D1, D3, D5) gives a 7-bit Johnson code in index order.

We define state 0 as the interval just after the rising edge of CKx (D0 rising), and the state increases with time. The decoder counts the ones of the Johnson word J. When J0 is 1 the state is ones - 1, otherwise it is 13 - ones. A single bubble near a boundary moves the decoded state by one at most.

| State | D6..D0 | J6..J0 | Entered when | Count used |
|---|---|---|---|---|
| 0 | 0101011 | 0000001 | D0 rises | falling |
| 1 | 0101001 | 0000011 | D1 falls | falling |
| 2 | 0101101 | 0000111 | D2 rises | falling |
| 3 | 0100101 | 0001111 | D3 falls | falling |
| 4 | 0110101 | 0011111 | D4 rises | rising |
| 5 | 0010101 | 0111111 | D5 falls | rising |
| 6 | 1010101 | 1111111 | D6 rises | rising |
| 7 | 1010100 | 1111110 | D0 falls | rising |
| 8 | 1010110 | 1111100 | D1 rises | rising |
| 9 | 1010010 | 1111000 | D2 falls | rising |
| 10 | 1011010 | 1110000 | D3 rises | rising |
| 11 | 1001010 | 1100000 | D4 falls | falling, less one |
| 12 | 1101010 | 1000000 | D5 rises | falling, less one |
| 13 | 0101010 | 0000000 | D6 falls | falling, less one |

Note that the rising edges alone come in the order D3, D5, D0, D2, D4, D6, D1, two states apart. That order is easy to mistake for the toggle order (see `doc/failures/phase-code-order.md`).

## Counters and alignment

Each ring has two 8-bit counters, one on each edge of its clock. Both start on the same rising edge, two edges after RST_N is released, so from then on the falling count leads the rising count by one between a falling edge and the next rising edge. Both counts are captured at the CLKS rising edge without a synchroniser, and one of them may be caught mid-count. On the CLKS falling edge the SAFF word is decoded and the state picks the count whose edge lies farthest from the sampling instant. States 4 to 10 use the rising count. States 11 to 13 use the falling count less one, and states 0 to 3 the falling count as it is, so both give the same cycle count c.

Only the two low bits of each counter run on every edge of CKx. They step through the Johnson code 00, 01, 11, 10, so that one flop toggles per edge, and are converted to binary after the capture. The upper six bits run on a gated copy of CKx that passes only the edge on which the low bits wrap, so they are clocked at a quarter of the ring rate. Each gate takes its enable from the counter on the other edge, which holds still while the gate passes its edge, so neither gate needs a latch or can glitch. The rising gate is an AND of CKx with a falling low code of 00, because the falling count is one ahead of the rising count just before a rising edge. The falling gate passes a falling edge only while the rising low code is 10, because the two counts are equal just before a falling edge. The falling low code stays 00 until the counters start, so the start synchroniser runs on the rising gate and sees every rising edge until then. Afterwards it sees every fourth edge and holds. The start flag clears every counter asynchronously while it is low.

| Register | Bits | Clock | Holds |
|---|---|---|---|
| start_sync | 2 | CKx rising, gated | release of RST_N, counters run once both bits are set |
| rise_low | 2 | CKx rising | low bits of the rising count, Johnson code |
| rise_high | 6 | CKx rising, gated | upper bits of the rising count |
| fall_low | 2 | CKx falling | low bits of the falling count, Johnson code |
| fall_high | 6 | CKx falling, gated | upper bits of the falling count |
| rise_sample, fall_sample, counting_sample | 8, 8, 1 | CLKS rising | both counts and the start flag at the sampling instant |
| cycles, phase, running | 8, 4, 1 | CLKS falling | aligned count c, state p, and whether the counters ran |
| last_cycles_p/n, last_phase_p/n | 8, 4 | CLKS rising | the previous sample of each side |
| primed | 1 | CLKS rising | one sample has been taken with both rings counting |
| OUT, VALID | 12, 1 | CLKS rising | outputs |

With the full-rate counters, about 1.8 uW of each register's power at 43 MHz came from its clock pin alone, whether or not its bit moved. The gates bring the registers that run at the ring rate in normal mode from 18 to 4 a ring, and about halve the logic's current on the routed netlist (`doc/flow.md`). Every output word is the same as with the full-rate counters.

The alignment has a timing budget. The count that it uses may lag the ring phase seen by the SAFFs by up to 4/14 of a ring period, or lead it by up to 3/14, which is about a quarter period each way. At 250 MHz that is 1.14 ns late or 0.86 ns early, the figures that the logic benches check. The flow times the ring clocks at 80 MHz, above the fastest overload rate of the ring bench, where the budget is 3.57 ns late or 2.68 ns early (`doc/flow.md`). The level shifter delay, the counter's clock-to-output delay and the skew between the capture flops and the SAFF sampling instant must fit inside it. CKP, CKN and CLKS are asynchronous clock groups for the flow, because the capture is made safe by the alignment and not by timing.

## Output, VALID and reset

The sides register their samples on the CLKS falling edge, and the top forms y, subtracts the sides and registers OUT on the next rising edge. OUT therefore shows the difference between the samples taken one and two rising edges earlier, and it is stable for a whole CLKS period. Read it in the middle of the period, as `scripts/counts.tcl` does.

RST_N clears every register asynchronously, the ring counters through the start flag. VALID rises on the second CLKS rising edge after the first sample with both rings counting. When the rings make two cycles between the release of RST_N and the next CLKS rising edge, VALID rises on the third rising edge after the release. If a ring never starts, VALID stays low. OUT then follows the ring that runs and holds no conversion result, so the host ignores OUT while VALID is low. Even with both rings stopped, OUT can be nonzero for one sample after the release, because each side's first registered phase state is differenced against the cleared one. Note that a register that sees no falling edge of RST_N (a simulator that starts RST_N low without an event) clears on its first clock edge instead.

## Test mode and scan

When TEST_EN is asserted, two CLKS flops pass it on to TEST, and the transmission gates of the channel disconnect INP and INN and put VTH on one side of the transconductor and VTL on the other (VTH on INP while TSEL is high). TSEL follows TSEL_IN through its own two flops. The normal path keeps running, so OUT and VALID go on showing the forced input, and nothing else changes in normal mode.

A sequencer in the CLKS domain counts sample clocks from the edge that asserted TEST. It leaves four periods for the transconductor and the rings to settle, and then holds a window open for exactly 64 CLKS periods. Two periods after the window closes it marks the counts as ready. The window runs once for each assertion of TEST_EN, so TEST_EN must fall for at least one CLKS period before another measurement.

| CLKS rising edge (1 is the first to sample TEST_EN high) | Event |
|---|---|
| 2 | TEST asserted |
| 6 (the fourth after TEST) | window opens |
| 70 (64 after it opened) | window closes |
| 72 | counts ready |

Each ring has a 16-bit counter (`trovco_test_count`) on the rising edge of its own clock. It counts the CKx edges that fall inside the window. At 250 MHz a window holds 7812 or 7813 edges, so the counters never wrap. The counts stay in place after the window until TEST_EN is asserted again, and RST_N clears them. Outside test mode each test counter's clock is stopped by a latch and an AND gate that follow TEST, so the 19 registers of a side do not toggle at the ring rate in normal operation. That takes the test counters' share out of the logic's current in normal operation (`doc/flow.md`). TEST rises four CLKS periods before the window opens, so the gate is open long before the first counted edge, and the latch is transparent only while CKx is low, so the gated clock never glitches. Note that the counts hold while TEST is low, because their clock is stopped.

The scan register holds 33 bits: a start bit, count P and count N, both MSB first. SO is low until the counts are loaded. The third SCLK rising edge after the counts are ready loads the register, and SO goes high with the start bit. Each further rising edge shifts one bit out, so after the 4th edge SO shows P[15], after the 19th P[0], after the 20th N[15] and after the 35th N[0]. Zeros follow. The host reads SO before each rising edge, after at least 36 edges in all, and it can let SCLK run from the start because the start bit marks the first bit. As an example, a ring P at 47.4 MHz makes 1482 edges in the 31.25 us window, so the scan reads 1, then 0000010111001010, then count N. After TEST falls, the ready flag clears on the next CLKS edge and SO returns low two SCLK edges later.

### Clock-domain crossing

Three clock domains meet in the test mode, each asynchronous to the others.

| Signal | From | To | Crossing |
|---|---|---|---|
| TEST_EN, TSEL_IN | pins | CLKS | two flops each |
| window gate | CLKS (one flop) | CKP, CKN | two flops, then a third that marks the first edge inside the window |
| test counts, 2 x 16 bits | CKP, CKN | SCLK | none, loaded only when still |
| counts ready | CLKS (one flop) | SCLK | two flops |

The gate changes twice a measurement and comes straight from a flop, so the ring domain sees it two or three ring edges late at both ends. A counter therefore counts the edges between the CLKS edges that open and close the window, with one edge of uncertainty at each end when a synchroniser flop goes metastable. The specification's row allows one count. The counts are multi-bit and cross without a synchroniser, which is safe because the counters stopped at least two CLKS periods (11 edges of the slowest ring at 12 MHz) before the ready flag rose, and the flag takes two more SCLK edges to arrive. For STA the three domains are asynchronous clock groups, and the count buses into the scan register need only a maximum delay of about one CLKS period.

## Cosimulation in ngspice

`spice/logic.spice` holds `trovco_logic_a`, the logic as an XSPICE block for the channel decks. Its ports are `VDD VSS CLKS RST_N DP0..DP6 DN0..DN6 CKP CKN TEST_EN TSEL_IN SCLK OUT0..OUT11 VALID TEST TSEL SO`. Inputs go through `adc_bridge`s with the threshold at vdd/2 above VSS and 50 ps of delay each way. The logic is a `d_cosim` instance that runs the Verilator build `$ROOT/build/rtl/trovco_cosim.so` inside ngspice with 1 ns of output delay. Outputs are `dac_bridge`s from 0 to vdd with 100 ps edges. The deck must define the parameter `vdd`, and signoff does. Decks that do not use the test mode tie TEST_EN, TSEL_IN and SCLK low and leave TEST, TSEL and SO on 1 fF, with the channel's TEST and TSEL driven from their own sources.

`trovco_cosim` has one input vector and one output vector, because the first node of a `d_cosim` port list lands on the top bit. The input vector is {CLKS, RST_N, DP0..DP6, DN0..DN6, CKP, CKN, TEST_EN, TSEL_IN, SCLK} from bit 20 down, and the output vector is {OUT0..OUT11, VALID, TEST, TSEL, SO} from bit 15 down. The first order was checked with a three-bit probe before the wrapper was wired, and `cosim_test.sp` checks the test pins at the end of each vector.

## Verification

The Icarus benches are in `tests/logic/`. `trovco_logic_tb` drives the logic from two behavioural rings (`ring_model.sv`) whose node voltages are cosines at real-valued times. SAFF words and ring clocks come from those voltages, and every ring clock edge is checked against the cosine word. Every valid y and OUT is checked exactly against the rings' phases at the sampling instants, and within 14 f/fs plus or minus 2. The fast and slow cases run 200 samples each and must visit all 14 states. The state sweeps advance ring P by one state a sample and ring N back by one, with the sampling instant 0.05, 0.5 and 0.95 of a state past a boundary. The test-mode cases assert TEST_EN and TSEL_IN between sample clocks, find the window from TEST and the CLKS edges, and compare both scanned counts exactly with the rising edges of the model rings' clocks inside it. They also check that TSEL follows TSEL_IN, that SO stays low before the start bit and after the scan, and that TEST falls after TEST_EN. Cases whose names start with `caught_` plant a fault and pass only if the checks fail. `trovco_reset_tb` watches all 16 output bits (OUT, VALID, TEST, TSEL and SO) from 1 ns, just after RST_N is first asserted, through power-up with unknown inputs (the test inputs included), a release, an assertion in mid-period, a release with stopped rings, a restart, and assertions in the middle of a scan and of a test window. `cosim_smoke.sp` runs `trovco_logic_a` in ngspice with square-wave ring clocks and PWL SAFF codes, and every valid count must be 58. `cosim_test.sp` runs it in test mode with square-wave ring clocks at 97.3 and 41.9 MHz, and `scripts/testmode.tcl` must find the scanned counts equal to the clock edges in the window.

`tclsh tests/logic/run.tcl` runs all four and prints `failures` (failed checks plus uncaught faults) and `unknown_outputs`. `tclsh tests/run.tcl` runs the Icarus benches and `cosim_smoke` together with the tests of the measurement scripts and ends with `N passed, N failed`.

| Case | Rings | Counts late | Result |
|---|---|---|---|
| fast_250mhz | 250 and 200 MHz, 200 samples | 0.3 ns | 0 failures |
| slow_30mhz | 30 and 27.5 MHz, 200 samples | 0.3 ns | 0 failures |
| negative_output | 200 and 250 MHz, 200 samples | 0.3 ns | 0 failures |
| states_counts_late_1p1ns | 249.99 and 249.71 MHz, 3 x 28 samples | 1.1 ns | 0 failures |
| states_counts_early_0p85ns | as above | -0.85 ns | 0 failures |
| states_saff_aperture_0p85ns | as above, SAFFs sample 0.85 ns late | 0 | 0 failures |
| caught_counts_late_1p2ns | as above | 1.2 ns | caught, 64 failed checks |
| caught_counts_early_0p9ns | as above | -0.9 ns | caught, 24 failed checks |
| caught_counts_one_edge_late | as above | 2.0 ns (half a period) | caught, 156 failed checks |
| test_fast_250mhz | 250 and 200 MHz, SCLK at 41.7 MHz from the start | 0.3 ns | scanned 7812 and 6250, equal to the edges |
| test_slow_restart | 30 and 27.5 MHz, TEST_EN dropped in the window, SCLK at 13 MHz after it | 0.3 ns | scanned 937 and 859, equal to the edges |
| test_sclk_200mhz | 249.3 and 12.1 MHz, SCLK at 200 MHz | 1.1 ns | scanned 7791 and 379, equal to the edges |
| caught_sides_swapped | P and N exchanged | 0.3 ns | caught, 1000 failed checks |
| caught_test_sides_swapped | P and N exchanged, test mode | 0.3 ns | caught, 1 failed check |
| reset | 250 and 200 MHz | 0.3 ns | 0 failures, 0 unknown outputs |
| cosim_smoke | 51.35 and 42.86 MHz in ngspice | 0 | nine counts of 58 |
| cosim_test | 97.3 and 41.9 MHz in ngspice | 0 | scanned 3041 and 1310, equal to the edges |

These results come from `tclsh tests/logic/run.tcl` with Icarus Verilog 13.0, Verilator 5.046 and ngspice 45 on 2026-12-22, and the run with the gated counters on the same day gave the same results in every row.

### Test mode on the transistor channel

`benches/testmode.sp` runs the whole channel with the logic's TEST and TSEL driving the channel's pins, TSEL_IN high, 64 sample clocks and a 100 MHz scan-out. `benches/testmode.tcl` finds the window from TEST and the CLKS edges, decodes SO and counts the rising edges of CKP and CKN in the window, and `count_error` is the larger difference between a scanned count and its clock's edges. Each count depends on its own ring's edges only, so this deck runs on gear at reltol=5e-3 with 1 ns steps and not on the fine steps that the small-input decks need. The row `test_mode_count` and the scanned counts at every corner are in `doc/datasheet.md`, and the deck's CPU time in `doc/runtime.md`.
