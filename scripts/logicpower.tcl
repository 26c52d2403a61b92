# Supply current of the channel logic from the kit's Liberty power data

namespace eval ::logicpower {
    namespace export sources liberty read_report current
    variable sample_rate 2.048e6
    variable settle_periods 4
    variable window_periods 8
}

proc ::logicpower::sources {root} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]] {
        set name [file tail $path]
        if {[string match *_tb.sv $name] || $name eq "trovco_cosim.sv"} {
            continue
        }
        lappend files $path
    }
    if {[llength $files] == 0} {
        error "no RTL in [file join $root rtl]"
    }
    return $files
}

# Liberty of the sky130hd corner nearest to a process, temperature and supply, and
# its supply. The kit has no Liberty for a mixed process, so fs and sf take tt. Among
# the process's files the nearest temperature wins, then the nearest supply.
proc ::logicpower::liberty {process temp vdd} {
    global env
    foreach {name value} [list temperature $temp supply $vdd] {
        if {![string is double -strict $value]} {
            error "$name \"$value\" is not a number"
        }
    }
    switch -- $process {
        tt - ss - ff {set library $process}
        fs - sf {set library tt}
        default {error "no sky130hd Liberty for process \"$process\""}
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set candidates {}
    foreach path [glob -nocomplain -directory $folder sky130_fd_sc_hd__${library}_*.lib] {
        if {[regexp {__[a-z]+_(n?)(\d+)C_(\d)v(\d+)\.lib$} [file tail $path] -> minus degrees volts hundredths]} {
            set corner_temp [expr {($minus eq "n" ? -1 : 1) * [scan $degrees %d]}]
            set corner_vdd $volts.$hundredths
            lappend candidates [list $path $corner_vdd [expr {abs($corner_temp - $temp)}] \
                [expr {abs($corner_vdd - $vdd)}]]
        }
    }
    if {[llength $candidates] == 0} {
        error "no sky130hd Liberty of process $library in $folder"
    }
    set best [lindex [lsort -real -index 2 [lsort -real -index 3 [lsort -index 0 $candidates]]] 0]
    return [lrange $best 0 1]
}

proc ::logicpower::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log"
    }
}

proc ::logicpower::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::logicpower::synthesize {root work liberty} {
    set netlist [file join $work netlist.v]
    write_file [file join $work synth.ys] [join [list \
        "read_slang --top trovco_logic [join [sources $root]]" \
        "synth -top trovco_logic -flatten" \
        "dfflibmap -liberty $liberty -dont_use *lpflow*" \
        "abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*" \
        "opt_clean -purge" \
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
        "opt_clean -purge" \
        "write_verilog -noattr -noexpr -nohex -nodec $netlist"] \n]\n
    run [file join $work synth.log] yosys -q -s [file join $work synth.ys]
    return $netlist
}

# Gate-level testbench in normal mode. Each ring clock runs from its own start
# and the SAFF words follow its phase state at every CLKS rising edge.
proc ::logicpower::testbench {work rate_p rate_n} {
    variable sample_rate
    variable settle_periods
    variable window_periods
    set half_p [expr {0.5e9 / $rate_p}]
    set half_n [expr {0.5e9 / $rate_n}]
    set half_s [expr {0.5e9 / $sample_rate}]
    set start [expr {$settle_periods * 2.0 * $half_s}]
    set window [expr {$window_periods * 2.0 * $half_s}]
    write_file [file join $work power_tb.v] [string map [list \
        @HALF_P@ $half_p @HALF_N@ $half_n @HALF_S@ $half_s @START@ $start @WINDOW@ $window] {`timescale 1ns / 1ps
module power_tb;
    reg CLKS = 1'b0, RST_N = 1'b0, CKP = 1'b0, CKN = 1'b0;
    reg [6:0] DP = 7'd0, DN = 7'd0;
    wire [11:0] OUT;
    wire VALID, TEST, TSEL, SO;
    reg [6:0] words [0:13];
    integer valid_count = 0;

    trovco_logic dut (
        .CLKS(CLKS), .RST_N(RST_N), .DP(DP), .DN(DN), .CKP(CKP), .CKN(CKN),
        .TEST_EN(1'b0), .TSEL_IN(1'b0), .SCLK(1'b0),
        .OUT(OUT), .VALID(VALID), .TEST(TEST), .TSEL(TSEL), .SO(SO)
    );

    initial begin
        words[0]  = 7'b0101011; words[1]  = 7'b0101001; words[2]  = 7'b0101101;
        words[3]  = 7'b0100101; words[4]  = 7'b0110101; words[5]  = 7'b0010101;
        words[6]  = 7'b1010101; words[7]  = 7'b1010100; words[8]  = 7'b1010110;
        words[9]  = 7'b1010010; words[10] = 7'b1011010; words[11] = 7'b1001010;
        words[12] = 7'b1101010; words[13] = 7'b0101010;
    end

    always #(@HALF_P@) CKP = !CKP;
    always #(@HALF_N@) CKN = !CKN;
    always #(@HALF_S@) CLKS = !CLKS;

    function integer state(input real t, input real half);
        real cycles;
        begin
            cycles = (t - half) / (2.0 * half) + 1.0;
            state = $rtoi((cycles - $floor(cycles)) * 14.0) % 14;
        end
    endfunction

    always @(posedge CLKS) begin
        DP <= #2 words[state($realtime, @HALF_P@)];
        DN <= #2 words[state($realtime, @HALF_N@)];
    end

    always @(negedge CLKS) if (VALID) valid_count = valid_count + 1;

    initial begin
        #150 RST_N = 1'b1;
        #(@START@ - 150) $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        #(@WINDOW@) $dumpoff;
        $display("valid_samples = %0d", valid_count);
        $finish;
    end
endmodule
}]
}

proc ::logicpower::simulate {work netlist rate_p rate_n} {
    global env
    testbench $work $rate_p $rate_n
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    run [file join $work iverilog.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 \
        -o [file join $work power_tb.vvp] [file join $work power_tb.v] $netlist \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]
    set here [pwd]
    cd $work
    set code [catch {exec vvp -n power_tb.vvp >& vvp.log} message]
    cd $here
    set log [file join $work vvp.log]
    if {$code} {
        error "vvp failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    # The window must hold counting samples, or the netlist did not run
    if {![regexp -line {^valid_samples = (\d+)$} $text -> valid]} {
        error "$log: no valid_samples line"
    }
    if {$valid == 0} {
        error "the logic gave no valid sample in the simulated window"
    }
    return [file join $work activity.vcd]
}

# Total, internal, switching and leakage power in watts, from report_power
proc ::logicpower::read_report {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set totals [regexp -all -line -inline {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$} $text]
    if {[llength $totals] != 5} {
        error "$path: expected one Total line of report_power, found [expr {[llength $totals] / 5}]"
    }
    lassign $totals - internal switching leakage total
    foreach name {internal switching leakage total} {
        set value [set $name]
        if {![string is double -strict $value] || $value < 0} {
            error "$path: $name power \"$value\" is not a number of watts"
        }
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-3 * $total + 1e-12} {
        error "$path: internal, switching and leakage do not add up to the total $total"
    }
    return [dict create internal $internal switching $switching leakage $leakage total $total]
}

proc ::logicpower::report {work netlist liberty vcd rate_p rate_n spef} {
    variable sample_rate
    set result [file join $work power.rpt]
    file delete $result
    set parasitics [expr {$spef eq "" ? "" : "read_spef $spef"}]
    write_file [file join $work power.tcl] [join [list \
        "read_liberty $liberty" \
        "read_verilog $netlist" \
        "link_design trovco_logic" \
        $parasitics \
        "create_clock -name CLKS -period [expr {1e9 / $sample_rate}] \[get_ports CLKS\]" \
        "create_clock -name CKP -period [expr {1e9 / $rate_p}] \[get_ports CKP\]" \
        "create_clock -name CKN -period [expr {1e9 / $rate_n}] \[get_ports CKN\]" \
        "read_vcd -scope power_tb/dut $vcd" \
        "report_activity_annotation" \
        "report_power -digits 6 > $result"] \n]\n
    run [file join $work sta.log] sta -no_init -exit [file join $work power.tcl]
    return $result
}

# Logic current in uA at the given ring rates in Hz, with its working files in work.
# The gate-level run's switching goes into report_power through a VCD. A fresh
# synthesis has no clock tree and no wires, so its figure is a lower bound; the flow's
# routed netlist and SPEF can be given instead.
proc ::logicpower::current {root work process temp vdd rate_p rate_n {netlist ""} {spef ""}} {
    foreach rate [list $rate_p $rate_n] {
        if {![string is double -strict $rate] || $rate <= 0} {
            error "ring rate \"$rate\" is not a positive number"
        }
    }
    file mkdir $work
    lassign [liberty $process $temp $vdd] library volts
    if {$netlist eq ""} {
        set netlist [synthesize $root $work $library]
    }
    foreach path [list $netlist $spef] {
        if {$path ne "" && ![file exists $path]} {
            error "$path: no such file"
        }
    }
    set vcd [simulate $work $netlist $rate_p $rate_n]
    set power [read_report [report $work $netlist $library $vcd $rate_p $rate_n $spef]]
    return [dict create idd_logic_ua [expr {[dict get $power total] / $volts * 1e6}] \
        power_uw [expr {[dict get $power total] * 1e6}] liberty_vdd $volts liberty $library]
}

# Command line: logicpower.tcl WORK PROCESS TEMP VDD RATE_P_HZ RATE_N_HZ ?NETLIST SPEF?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 6 && [llength $::argv] != 8} {
        puts stderr "usage: tclsh logicpower.tcl WORK PROCESS TEMP VDD RATE_P_HZ RATE_N_HZ ?NETLIST SPEF?"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {logicpower::current $root {*}$::argv} result]} {
        puts stderr "logicpower: $result"
        exit 1
    }
    puts "liberty: [file tail [dict get $result liberty]]"
    foreach name {idd_logic_ua power_uw liberty_vdd} {
        puts [format "%s = %.4g" $name [dict get $result $name]]
    }
}
