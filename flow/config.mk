# ORFS configuration of the channel logic on sky130hd

ifeq ($(TROVCO_ROOT),)
$(error TROVCO_ROOT must name the project folder; run the flow through flow/run.tcl)
endif

export DESIGN_NAME     = trovco_logic
export DESIGN_NICKNAME = trovco
export PLATFORM        = sky130hd

# RTL as it stands at run time, without test benches and the ngspice wrapper
export VERILOG_FILES = $(sort $(filter-out %_tb.sv %/trovco_cosim.sv,$(wildcard $(TROVCO_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(TROVCO_ROOT)/flow/constraint.sdc

# Yosys' own reader keeps OUT signed in the netlist, which OpenSTA rejects (STA-0171),
# so the RTL is read with slang.
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The flow repairs only the corners that it reads, so it gets the slow and fast
# Liberty that bracket the channel's supply and temperature range.
SKY130HD_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# Clock tree
# The ring clocks toggle at up to 72 MHz all the time, and with the default clkbuf_16
# their trees drew about as much as every register together. Small buffers and large
# clusters keep the trees short.
export CTS_BUF_LIST     = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 40


# The test counters' gated clock is a subtree of each ring clock, and CTS balances the
# two with delay buffers at the root. They add 0.5 ns to the path from a ring edge to its
# captured count and break the alignment budget, while the test counters need no balance
# with the rest, so they are taken out again after CTS.
export POST_CTS_TCL = $(TROVCO_ROOT)/flow/post_cts.tcl
