# Tests of the measurement scripts and the Icarus benches of the logic

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

# Script tests, one interpreter a file
set files [lsort [glob -nocomplain -directory [file join $root tests scripts] *.test]]
if {[llength $files] == 0} {
    puts stderr "no script tests found"
    exit 1
}
foreach file $files {
    set child [interp create]
    $child eval [list set argv0 $file]
    if {[catch {
        $child eval {
            package require tcltest
            tcltest::configure -verbose {}
        }
        $child eval [list source $file]
        incr passed [$child eval {set ::tcltest::numTests(Passed)}]
        incr failed [$child eval {set ::tcltest::numTests(Failed)}]
    } message]} {
        puts "[file tail $file]: FAILED to run: $message"
        incr failed
    }
    interp delete $child
}

# Logic benches, one test a case
source [file join $root tests logic run.tcl]
foreach bench $logic_benches::benches {
    if {[catch {logic_benches::run $bench} result]} {
        puts "$bench: FAILED to run: $result"
        incr failed
        continue
    }
    foreach case [dict get $result cases] {
        lassign $case name expect count
        if {[logic_benches::passed $case]} {
            incr passed
        } else {
            puts "$bench $name: FAILED ($count failed checks, $expect expected)"
            incr failed
        }
    }
    if {$bench eq "trovco_reset_tb"} {
        if {[dict get $result unknown] == 0} {
            incr passed
        } else {
            puts "$bench: FAILED ([dict get $result unknown] output bits unknown after reset)"
            incr failed
        }
    }
}

if {[catch {logic_benches::cosim_smoke} counts]} {
    puts "cosim_smoke: FAILED to run: $counts"
    incr failed
} elseif {[logic_benches::cosim_passed $counts]} {
    incr passed
} else {
    puts "cosim_smoke: FAILED (counts $counts, expected 58 nine times)"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
