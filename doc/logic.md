# Channel logic

The logic turns the two rings' SAFF words and ring clocks into one signed count per sample clock. For each ring we keep a cycle count and read the phase state from the SAFF word, so the ring's total phase is known in fourteenths of a cycle at every CLKS rising edge. We difference that once per sample, y = 14 (c[n] - c[n-1] mod 256) + (p[n] - p[n-1]), and subtract the sides, OUT = yP - yN. The result is the first-order noise-shaped count of the channel. As an example, with ring P at 102 MHz and ring N at 98 MHz, yP is about 697, yN about 670 and OUT about 27.

The RTL is `rtl/trovco_logic.sv` (top), `rtl/trovco_ring_count.sv` (one instance a ring) and `rtl/trovco_cosim.sv` (the wrapper for ngspice). `make rtl` compiles every `rtl/*.sv` except test benches into `build/rtl/trovco_cosim.vvp`.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| CLKS | in | 1 | sample clock, 2.048 MHz |
| RST_N | in | 1 | asynchronous reset, active low |
| DP, DN | in | 7 | SAFF words of rings P and N, valid a few ns after the CLKS rising edge and held until the next |
| CKP, CKN | in | 1 | level-shifted ring clocks, a continuous copy of D0 |
| TEST_EN, TSEL_IN, SCLK | in | 1 | test mode controls, unused for now |
| OUT | out | 12 | signed count, saturated to -2048..2047, changes on the CLKS rising edge |
| VALID | out | 1 | OUT holds a difference of two samples taken with both rings counting |
| TEST, TSEL | out | 1 | transmission gate controls, held low (normal mode) |
| SO | out | 1 | scan output, held low |

Test mode is not built yet, so TEST, TSEL and SO are tied low and the three test inputs are ignored.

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

| Register | Bits | Clock | Holds |
|---|---|---|---|
| start_sync | 2 | CKx rising | release of RST_N, counters run once both bits are set |
| rise_count | 8 | CKx rising | rising edges since the start |
| fall_count | 8 | CKx falling | falling edges since the start |
| rise_sample, fall_sample, counting_sample | 8, 8, 1 | CLKS rising | both counts and the start flag at the sampling instant |
| cycles, phase, running | 8, 4, 1 | CLKS falling | aligned count c, state p, and whether the counters ran |
| last_cycles_p/n, last_phase_p/n | 8, 4 | CLKS rising | the previous sample of each side |
| primed | 1 | CLKS rising | one sample has been taken with both rings counting |
| OUT, VALID | 12, 1 | CLKS rising | outputs |

The alignment has a timing budget. The count that it uses may lag the ring phase seen by the SAFFs by up to 4/14 of a ring period, or lead it by up to 3/14, which is about a quarter period each way. With the fastest ring in the flow (250 MHz) that is 1.14 ns late or 0.86 ns early. The level shifter delay, the counter's clock-to-output delay and the skew between the capture flops and the SAFF sampling instant must fit inside it. CKP, CKN and CLKS are asynchronous clock groups for the flow, because the capture is made safe by the alignment and not by timing.

## Output, VALID and reset

The sides register their samples on the CLKS falling edge, and the top forms y, subtracts the sides and registers OUT on the next rising edge. OUT therefore shows the difference between the samples taken one and two rising edges earlier, and it is stable for a whole CLKS period. Read it in the middle of the period, as `scripts/counts.tcl` does.

RST_N clears every register asynchronously. VALID rises on the second CLKS rising edge after the first sample with both rings counting. When the rings make two cycles between the release of RST_N and the next CLKS rising edge, VALID rises on the third rising edge after the release. If a ring never starts, VALID stays low and OUT stays 0. Note that a register that sees no falling edge of RST_N (a simulator that starts RST_N low without an event) clears on its first clock edge instead.

## Cosimulation in ngspice

`spice/logic.spice` holds `trovco_logic_a`, the logic as an XSPICE block for the channel decks. Its ports are `VDD VSS CLKS RST_N DP0..DP6 DN0..DN6 CKP CKN OUT0..OUT11 VALID`. Inputs go through `adc_bridge`s with the threshold at vdd/2 above VSS and 50 ps of delay each way. The logic is a `d_cosim` instance that runs `$ROOT/build/rtl/trovco_cosim.vvp` in Icarus (`simulation="ivlng"`) with 100 ps of output delay. Outputs are `dac_bridge`s from 0 to vdd with 100 ps edges. The deck must define the parameter `vdd`, and signoff does.

`trovco_cosim` has one input vector and one output vector, because the first node of a `d_cosim` port list lands on the top bit. The input vector is {CLKS, RST_N, DP0..DP6, DN0..DN6, CKP, CKN} from bit 17 down, and the output vector is {OUT0..OUT11, VALID} from bit 12 down. We checked this order with a three-bit probe before wiring the wrapper.

## Verification

The Icarus benches are in `tests/logic/`. `trovco_logic_tb` drives the logic from two behavioural rings (`ring_model.sv`) whose node voltages are cosines at real-valued times. SAFF words and ring clocks come from those voltages, and every ring clock edge is checked against the cosine word. Every valid y and OUT is checked exactly against the rings' phases at the sampling instants, and within 14 f/fs plus or minus 2. The fast and slow cases run 200 samples each and must visit all 14 states. The state sweeps advance ring P by one state a sample and ring N back by one, with the sampling instant 0.05, 0.5 and 0.95 of a state past a boundary. Cases whose names start with `caught_` plant a fault and pass only if the checks fail. `trovco_reset_tb` watches all 16 output bits from 1 ns, just after RST_N is first asserted, through power-up with unknown inputs, a release, an assertion in mid-period, a release with stopped rings and a restart. `cosim_smoke.sp` runs `trovco_logic_a` in ngspice with square-wave ring clocks and PWL SAFF codes, and every valid count must be 58.

`tclsh tests/logic/run.tcl` runs all three and prints `failures` (failed checks plus uncaught faults) and `unknown_outputs`. `tclsh tests/run.tcl` runs them together with the tests of the measurement scripts and ends with `N passed, N failed`.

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
| caught_sides_swapped | P and N exchanged | 0.3 ns | caught, 1000 failed checks |
| reset | 250 and 200 MHz | 0.3 ns | 0 failures, 0 unknown outputs |
| cosim_smoke | 51.35 and 42.86 MHz in ngspice | 0 | nine counts of 58 |

These results come from `tclsh tests/logic/run.tcl` with Icarus Verilog 13.0 and ngspice 45, and `tclsh tests/run.tcl` gave 76 passed, 0 failed in the same tree. The logic has not yet run with the transistor rings, nor through the OpenROAD flow.
