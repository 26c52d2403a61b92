# Tests of scripts/flowreport.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts flowreport.tcl]

# A log folder holding the named route and final metrics cases
proc run_folder {name route final} {
    set folder [support::path $name]
    file delete -force $folder
    file mkdir $folder
    if {$route ne ""} {
        file copy [support::case $route] [file join $folder 5_2_route.json]
    }
    if {$final ne ""} {
        file copy [support::case $final] [file join $folder 6_report.json]
    }
    return $folder
}

test flowreport-known {clean route, slack and size of a known run} -body {
    set result [flowreport::figures [run_folder flow_ok flow_route_clean.json flow_final_ok.json]]
    list [dict get $result route_violations] [dict get $result setup_slack_ns] \
        [dict get $result hold_slack_ns] [dict get $result drv_violations] \
        [dict get $result cell_count] [format %.3f [dict get $result cell_area_um2]]
} -result {0 0.412 0.193266 3 1097 12963.728}

test flowreport-violations {DRC errors and antenna nets add up, pins are not counted} -body {
    dict get [flowreport::figures [run_folder flow_dirty flow_route_dirty.json flow_final_ok.json]] route_violations
} -result 5

test flowreport-negative {a negative setup slack keeps its sign and stays apart from hold} -body {
    set result [flowreport::figures [run_folder flow_negative flow_route_clean.json flow_final_negative.json]]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns]
} -result {-0.133514 0.193266}

test flowreport-unconstrained {a slack that means no timed path fails} -body {
    flowreport::figures [run_folder flow_unconstrained flow_route_clean.json flow_final_unconstrained.json]
} -returnCodes error -match glob -result {*no path was timed}

test flowreport-no-hold {a report without hold slack fails} -body {
    flowreport::figures [run_folder flow_no_hold flow_route_clean.json flow_final_no_hold.json]
} -returnCodes error -match glob -result {*no finish__timing__hold__ws}

test flowreport-hold-text {a slack that is not a number fails} -body {
    flowreport::figures [run_folder flow_hold_text flow_route_clean.json flow_final_hold_text.json]
} -returnCodes error -match glob -result {*"N/A" is not a number}

test flowreport-garbled {a cut-off metrics file fails} -body {
    flowreport::figures [run_folder flow_garbled flow_route_clean.json flow_final_garbled.json]
} -returnCodes error -match glob -result {*not JSON*}

test flowreport-missing {a run that never reached routing fails} -body {
    flowreport::figures [run_folder flow_unrouted "" flow_final_ok.json]
} -returnCodes error -match glob -result {*5_2_route.json: no such file}

test flowreport-command {the command line prints name = value and fails on a missing folder} -body {
    lassign [support::run flowreport.tcl [run_folder flow_command flow_route_clean.json flow_final_ok.json]] status output
    lassign [support::run flowreport.tcl [support::path no_such_folder]] bad_status bad_output
    list $status [lindex [split $output \n] 0] $bad_status [string match {*no such file*} $bad_output]
} -result {0 {route_violations = 0} 1 1}
