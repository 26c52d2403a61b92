# ngspice decks of a run folder, run side by side and judged by one rule

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval ::decks {
    namespace export run
}

# Runs FOLDER/NAME.sp for every name at once, one ngspice each, from inside the
# folder, each writing FOLDER/NAME.log. Fails with every run that exited badly or
# whose log holds a voiding line (figures::voiding_line), and returns the logs.
proc ::decks::run {folder names} {
    if {[llength $names] == 0} {
        error "no decks to run"
    }
    foreach name $names {
        if {![file exists [file join $folder $name.sp]]} {
            error "no deck [file join $folder $name.sp]"
        }
    }
    set running {}
    foreach name $names {
        set log [file join $folder $name.log]
        lappend running $name [open |[list sh -c "cd \"\$1\" && exec ngspice -b \"\$2.sp\"" sh $folder $name >& $log] w]
    }
    set failed {}
    foreach {name channel} $running {
        set log [file join $folder $name.log]
        if {[catch {close $channel} message]} {
            lappend failed "ngspice $name.sp failed, see $log: [lindex [split $message \n] end]"
            continue
        }
        set line [figures::void_line $log]
        if {$line ne ""} {
            lappend failed "ngspice $name.sp: $line (see $log)"
        }
    }
    if {[llength $failed] > 0} {
        error [join $failed "; "]
    }
    return [lmap name $names {file join $folder $name.log}]
}
