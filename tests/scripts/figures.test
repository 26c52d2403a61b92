# Tests of scripts/figures.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts figures.tcl]
source [file join $support::root scripts ringnoise.tcl]

# A whole-channel log of the slow-clock deck at tt, cut short, with nothing that voids it
set clean [figures::text [support::case figures_clean.log]]

# Each line that must void a run, in the forms that ngspice and d_cosim print
set voiding {
    {Error: no such vector tp_neg}
    {  ERROR: unknown subckt: xgm}
    {Fatal: could not load the code model}
    {meas tran tp_neg trig dp val=0 td=0.3u rise=1 targ dp val=0 td=0.3u rise=17 failed!}
    {period               =  failed}
    {doAnalyses: TRAN:  Timestep too small; time = 1.2307691e-05, timestep = 1.25e-20}
    {Message: mismatched XSPICE/co-simulator ports}
    {Instance: a.xlogic.acore   Message: d_cosim failed to load simulation binary /b/rtl/trovco_cosim.so.}
    {Cannot open shared library /b/rtl/trovco_cosim.so: cannot open shared object file: No such file or directory}
    {time reversal (1.2307691e-05->1.230765714e-05) in Icarus Shim VPI!}
    {Instance: a.xlogic.acore   Message: XSPICE time is behind vtime:}
}

# The clean log with one line put in after its transient solution
proc spoiled {clean line} {
    set lines [split $clean \n]
    return [join [linsert $lines 30 $line] \n]
}

test figures-read {printed figures by name, in either order} -body {
    set path [support::write figures_ok.log "tp_low              =  3.60e-07 targ=  4.0e-07 trig=  4.0e-08\nshift_pct = 3.600000e-02\n fdiff_low_mhz = -5.414e-02\n"]
    list [figures::read $path {shift_pct fdiff_low_mhz}] [figures::read $path {fdiff_low_mhz shift_pct}]
} -result {{shift_pct 3.600000e-02 fdiff_low_mhz -5.414e-02} {fdiff_low_mhz -5.414e-02 shift_pct 3.600000e-02}}

test figures-missing {a figure not printed} -body {
    figures::read [support::write figures_missing.log "shift_pct = 0.036\n"] {shift_pct deviation_mhz}
} -returnCodes error -match glob -result {*expected one line of deviation_mhz, found 0}

test figures-twice {a figure printed twice is ambiguous} -body {
    figures::read [support::write figures_twice.log "shift_pct = 0.036\nshift_pct = 0.5\n"] {shift_pct}
} -returnCodes error -match glob -result {*expected one line of shift_pct, found 2}

test figures-garbled {a figure that is not a number} -body {
    figures::read [support::write figures_garbled.log "shift_pct = nan0x\n"] {shift_pct}
} -returnCodes error -match glob -result {*shift_pct "nan0x" is not a number}

test figures-no-file {a missing log} -body {
    figures::read [support::path figures_none.log] {shift_pct}
} -returnCodes error -match glob -result {*no such file}

test figures-clean {a clean whole-channel log voids nothing, and its figures read} -body {
    set path [support::write figures_clean.log "$clean\nidd_ua = 4.309e+02\n"]
    figures::check $path
    ringnoise::check_log $clean
    list [figures::void_line $path] [figures::read $path {idd_ua}]
} -result {{} {idd_ua 4.309e+02}}

test figures-void-each {every voiding line voids the log, trimmed} -body {
    set found {}
    set k 0
    foreach line $voiding {
        lappend found [figures::void_line [support::write void_$k.log [spoiled $clean $line]]]
        incr k
    }
    expr {$found eq [lmap line $voiding {string trim $line}]}
} -result 1

test figures-void-read {a voided log gives no figures, whatever the line} -body {
    set k 0
    set refused 0
    foreach line $voiding {
        set path [support::write void_read_$k.log "[spoiled $clean $line]\nidd_ua = 4.309e+02\n"]
        if {[catch {figures::read $path {idd_ua}} message] && [string match "$path: *" $message]} {
            incr refused
        }
        incr k
    }
    list $refused [llength $voiding]
} -result {11 11}

test figures-void-ringnoise {the ring-noise decks' reader follows the same rule} -body {
    set refused 0
    foreach line $voiding {
        if {[catch {ringnoise::check_log [spoiled $clean $line]} message] && $message eq [string trim $line]} {
            incr refused
        }
    }
    list $refused [llength $voiding]
} -result {11 11}

test figures-void-near {lines that only look alike void nothing} -body {
    figures::voiding_line [join {
        {Note: Dynamic gmin stepping completed}
        {Reducing trtol to 1 for xspice 'A' devices}
        {Warning: no error found in the netlist}
        {tp_low              =  3.60e-07 targ=  4.0e-07 trig=  4.0e-08}
        {failed_samples = 0}
        {XSPICE 5.890682263530965e-07}
    } \n]
} -result {}

test figures-void-first {the first voiding line is given, in either order} -body {
    set reversal {time reversal (1.2307691e-05->1.230765714e-05) in Icarus Shim VPI!}
    set failed {tp_neg               =  failed}
    list [figures::voiding_line "$reversal\n$failed\n"] [figures::voiding_line "$failed\n$reversal\n"]
} -result {{time reversal (1.2307691e-05->1.230765714e-05) in Icarus Shim VPI!} {tp_neg               =  failed}}

test figures-void-missing {a missing log} -body {
    figures::void_line [support::path void_none.log]
} -returnCodes error -match glob -result {*no such file}

test figures-check-missing {a missing log fails the check} -body {
    figures::check [support::path void_none.log]
} -returnCodes error -match glob -result {*no such file}
