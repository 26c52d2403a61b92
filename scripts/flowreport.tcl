# Violations, slack and size of a finished ORFS run, from its metrics files

package require json

namespace eval ::flowreport {
    namespace export metrics figures
}

# Metrics of one stage as a dict, from the JSON file that ORFS writes beside its log
proc ::flowreport::metrics {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }
    if {[catch {json::json2dict $text} data]} {
        error "$path: not JSON ($data)"
    }
    if {[string index [string trim $text] 0] ne "\{" || [catch {dict size $data}]} {
        error "$path: not a JSON object"
    }
    return $data
}

proc ::flowreport::number {metrics path key {kind double}} {
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {$kind eq "count"} {
        if {![string is entier -strict $value] || $value < 0} {
            error "$path: $key \"$value\" is not a count"
        }
    } elseif {![string is double -strict $value]} {
        error "$path: $key \"$value\" is not a number"
    }
    return $value
}

# Figures of a run from its log folder (logs/PLATFORM/DESIGN/VARIANT). Routing
# violations are the detailed router's DRC errors and its antenna-violating nets.
# Slack is the worst over every corner that the flow read. A slack beyond 1e6 ns
# means that no path was constrained, which is an error here.
proc ::flowreport::figures {logs} {
    set route_path [file join $logs 5_2_route.json]
    set final_path [file join $logs 6_report.json]
    set route [metrics $route_path]
    set final [metrics $final_path]

    set drc [number $route $route_path detailedroute__route__drc_errors count]
    set antenna [number $route $route_path detailedroute__antenna__violating__nets count]

    set result [dict create route_violations [expr {$drc + $antenna}]]
    foreach {name key} {setup_slack_ns finish__timing__setup__ws hold_slack_ns finish__timing__hold__ws} {
        set slack [number $final $final_path $key]
        if {abs($slack) > 1e6} {
            error "$final_path: $key is $slack, so no path was timed"
        }
        dict set result $name $slack
    }

    set drv 0
    foreach key {finish__timing__drv__max_slew finish__timing__drv__max_cap finish__timing__drv__max_fanout} {
        incr drv [number $final $final_path $key count]
    }
    dict set result drv_violations $drv

    # Cells without taps and fill
    set cells [number $final $final_path finish__design__instance__count__stdcell count]
    set area [number $final $final_path finish__design__instance__area__stdcell]
    set taps [number $final $final_path finish__design__instance__count__class:tap_cell count]
    set tap_area [number $final $final_path finish__design__instance__area__class:tap_cell]
    dict set result cell_count [expr {$cells - $taps}]
    dict set result cell_area_um2 [expr {$area - $tap_area}]
    dict set result core_area_um2 [number $final $final_path finish__design__core__area]
    return $result
}

# Command line: flowreport.tcl LOG_FOLDER
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh flowreport.tcl LOG_FOLDER"
        exit 2
    }
    if {[catch {flowreport::figures [lindex $::argv 0]} result]} {
        puts stderr "flowreport: $result"
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
