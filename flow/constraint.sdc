# Timing constraints of trovco_logic

# Clocks
# The ring clocks are timed at 80 MHz, above the highest overload rate that the ring
# bench finds at any corner or crossing (72.48 MHz extracted at fs_cold, 77.14 MHz for the
# schematic ring at tt). SCLK is timed at 100 MHz because the testmode bench shifts the
# scan register out at that rate.
set sample_period 488.28125
set ring_period   12.5
set scan_period   10.0

create_clock -name CLKS -period $sample_period [get_ports CLKS]
create_clock -name CKP  -period $ring_period   [get_ports CKP]
create_clock -name CKN  -period $ring_period   [get_ports CKN]
create_clock -name SCLK -period $scan_period   [get_ports SCLK]

# Each ring clock reaches the logic through the level shifter, whose CK edges lag the
# PH0/PH1 crossing by 0.76 to 1.73 ns rising and 0.33 to 0.89 ns falling between ff_hot
# and ss_cold (sampler bench). That is the source latency of CKP and CKN.
foreach ring_clock {CKP CKN} {
    set_clock_latency -source -rise -late  1.73 [get_clocks $ring_clock]
    set_clock_latency -source -rise -early 0.76 [get_clocks $ring_clock]
    set_clock_latency -source -fall -late  0.89 [get_clocks $ring_clock]
    set_clock_latency -source -fall -early 0.33 [get_clocks $ring_clock]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Clock groups
set_clock_groups -name ring_sides -asynchronous -group {CKP} -group {CKN}
set_clock_groups -name scan -asynchronous -group {SCLK} -group {CLKS CKP CKN}

# The rings and CLKS are asynchronous, but -allow_paths keeps the count captures timed
# so that the alignment budget below binds them. The only paths from CLKS into a ring
# domain carry the test window through its two-flop synchroniser, so they are false.
set_clock_groups -name count_capture -asynchronous -allow_paths -group {CKP CKN} -group {CLKS}
set_false_path -from [get_clocks CLKS] -to [get_clocks {CKP CKN}]

# Alignment budget
# The count that the alignment picks may lag the ring phase seen by the SAFFs by 4/14 of
# a ring period and lead it by 3/14 (3.57 ns and 2.68 ns at 80 MHz). Both delays below
# count clock latency at each end. A capture path's setup slack is thus what is left of
# the late budget after the level shifter, ring clock insertion, clock-to-output and wire,
# less the CLKS insertion at the capture flop, and its hold slack is what is left of the
# early budget. At 80 MHz the level shifter leaves the logic 1.84 ns of the late budget.
# At 100 MHz, 1.13 ns, the path missed by 25 ps once the test counters' clock was gated
# (doc/flow.md).
set late_budget  [expr {4.0 / 14.0 * $ring_period}]
set early_budget [expr {3.0 / 14.0 * $ring_period}]
set_max_delay $late_budget               -from [get_clocks {CKP CKN}] -to [get_clocks CLKS]
set_min_delay [expr {-$early_budget}]    -from [get_clocks {CKP CKN}] -to [get_clocks CLKS]

# Inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# SAFF words settle a few ns after the CLKS rising edge and hold until the next one
set_input_delay -clock CLKS -max 5.0 [get_ports {DP[*] DN[*]}]
set_input_delay -clock CLKS -min 0.0 [get_ports {DP[*] DN[*]}]

# RST_N, TEST_EN and TSEL_IN change with no clock. Each ring domain and the scan register
# take the release of RST_N through their own synchronisers, and the requests pass two
# CLKS flops, so these inputs are false paths.
set_false_path -from [get_ports {RST_N TEST_EN TSEL_IN}]

# Outputs
# OUT is read in the middle of the CLKS period, and SO on the next rising SCLK edge.
set_load 0.01 [all_outputs]
set_output_delay -clock CLKS -max 100.0 [get_ports {OUT[*] VALID TEST TSEL}]
set_output_delay -clock CLKS -min 0.0   [get_ports {OUT[*] VALID TEST TSEL}]
set_output_delay -clock SCLK -max 4.0   [get_ports SO]
set_output_delay -clock SCLK -min 0.0   [get_ports SO]
