# Icarus benches of the channel logic, printed as the logic bench's figures

namespace eval logic_benches {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable benches {trovco_logic_tb trovco_reset_tb}
    variable build [file join $root build tests logic]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set build $::env(SIGNOFF_DIR)
    }
}

# Compiles and runs one bench. Returns its cases, each {name expect failures},
# and the number of output bits that it saw unknown after reset.
proc logic_benches::run {bench} {
    variable root
    variable build
    file mkdir $build
    set image [file join $build $bench.vvp]

    set sources [list [file join $root tests logic $bench.sv] [file join $root tests logic ring_model.sv]]
    foreach source [lsort [glob -nocomplain [file join $root rtl *.sv]]] {
        if {![string match *_tb.sv $source]} {
            lappend sources $source
        }
    }
    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$sources 2>@1} message]} {
        error "$bench does not compile: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "$bench stopped: $output"
    }

    set cases {}
    set unknown 0
    set finished 0
    foreach line [split $output \n] {
        if {[regexp {^case (\S+) expect (pass|fail) failures (\d+)$} $line -> name expect failures]} {
            lappend cases [list $name $expect $failures]
        } elseif {[regexp {^unknown outputs (\d+)$} $line -> count]} {
            incr unknown $count
        } elseif {[string match {*$finish called*} $line]} {
            set finished 1
        }
    }
    if {!$finished || [llength $cases] == 0} {
        error "$bench ended without its results:\n$output"
    }
    return [dict create cases $cases unknown $unknown]
}

# Copies a cosimulation deck and spice/logic.spice into the work folder with $ROOT
# replaced by the project root, runs it and returns the path of its data file
proc logic_benches::cosim_run {deck} {
    variable root
    variable build
    file mkdir $build

    if {[catch {exec make -C $root rtl 2>@1} message]} {
        error "make rtl failed: $message"
    }
    set channel [open [file join $root spice logic.spice] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $build logic.spice] w]
    puts -nonewline $channel [string map [list {$ROOT} $root] $text]
    close $channel

    set channel [open [file join $root tests logic $deck.sp] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $build $deck.sp] w]
    puts -nonewline $channel [string map {../../spice/logic.spice logic.spice} $text]
    close $channel

    file delete [file join $build $deck.data]
    set here [pwd]
    cd $build
    set code [catch {exec ngspice -b $deck.sp > $deck.log 2>@1} message]
    cd $here
    if {$code} {
        error "ngspice failed, see [file join $build $deck.log]: $message"
    }
    return [file join $build $deck.data]
}

# Normal mode in ngspice. Returns the counts that it read, each of which must be 58.
proc logic_benches::cosim_smoke {} {
    variable root
    uplevel #0 [list source [file join $root scripts counts.tcl]]
    return [counts::from_wrdata [cosim_run cosim_smoke] 1.8]
}

# Test mode in ngspice. Returns the analysis of scripts/testmode.tcl, whose scanned
# counts must equal the ring clocks' edges in the window.
proc logic_benches::cosim_test {} {
    variable root
    uplevel #0 [list source [file join $root scripts testmode.tcl]]
    return [testmode::analyse [wrdata::read [cosim_run cosim_test]] 1.8]
}

proc logic_benches::cosim_test_passed {result} {
    expr {[dict get $result count_error] == 0 && [dict get $result scanned_p] > 0 && [dict get $result scanned_n] > 0}
}

proc logic_benches::cosim_passed {counts} {
    expr {[llength $counts] == 9 && [lsort -unique $counts] eq {58}}
}

# A case that expects failures is a planted fault, and it passes when caught
proc logic_benches::passed {case} {
    lassign $case name expect failures
    expr {$expect eq "pass" ? $failures == 0 : $failures > 0}
}

# Command line
# failures counts failed checks and uncaught faults. The exit code is non-zero
# only when a bench cannot run, so that the figures carry the verdict.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set failures 0
    set unknown 0
    foreach bench $logic_benches::benches {
        if {[catch {logic_benches::run $bench} result]} {
            puts stderr "logic: $result"
            exit 1
        }
        foreach case [dict get $result cases] {
            lassign $case name expect count
            if {$expect eq "pass"} {
                incr failures $count
            } elseif {$count == 0} {
                incr failures
            }
            puts "$bench $name: [expr {[logic_benches::passed $case] ? "passed" : "FAILED"}] ($count failed checks, $expect expected)"
        }
        incr unknown [dict get $result unknown]
    }
    if {[catch {logic_benches::cosim_smoke} counts]} {
        puts stderr "logic: cosimulation: $counts"
        exit 1
    }
    if {[logic_benches::cosim_passed $counts]} {
        puts "cosim_smoke: passed (counts $counts)"
    } else {
        puts "cosim_smoke: FAILED (counts $counts, expected 58 nine times)"
        incr failures
    }
    if {[catch {logic_benches::cosim_test} result]} {
        puts stderr "logic: test-mode cosimulation: $result"
        exit 1
    }
    set scanned "scanned [dict get $result scanned_p] [dict get $result scanned_n],\
        ring clocks rose [dict get $result edges_p] [dict get $result edges_n]"
    if {[logic_benches::cosim_test_passed $result]} {
        puts "cosim_test: passed ($scanned)"
    } else {
        puts "cosim_test: FAILED ($scanned)"
        incr failures
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
    exit 0
}
