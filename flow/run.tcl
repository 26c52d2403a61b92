# Stock ORFS run of the channel logic on sky130hd into one work folder
# Usage: tclsh flow/run.tcl WORK_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        puts stderr "flow: \$$name does not name a folder"
        exit 1
    }
}
set work [file normalize [lindex $argv 0]]

# A fresh run every time, so that no stage is taken from an older RTL or SDC
foreach part {logs objects reports results} {
    file delete -force [file join $work $part]
}
file mkdir $work
set log [file join $work flow.log]

# Two cores at most, for OpenROAD and ABC alike
set cores 2
if {[info exists env(FLOW_CORES)]} {
    set cores $env(FLOW_CORES)
}

set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work TROVCO_ROOT=$root NUM_CORES=$cores finish]

set start [clock milliseconds]
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr "flow: make failed, last lines of $log:"
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
    exit 1
}
puts [format "flow_wall_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
