# Tests of the log readers in scripts/ringnoise.tcl

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts ringnoise.tcl]

set log "Circuit: * cascode ring\nNo. of Data Rows : 7111\nperiod_s = 2.23613E-07\nirn_uvrms = 7.70327\n"

test ringnoise-figure {a figure in ngspice's exponent style} -body {
    ringnoise::figure $log period_s
} -result {2.23613E-07}

test ringnoise-figure-other {the name is matched whole} -body {
    ringnoise::figure "irn_total_uvrms = 9\nirn_uvrms = 7.7\n" irn_uvrms
} -result {7.7}

test ringnoise-figure-missing {a figure never printed} -body {
    ringnoise::figure $log diode_p_ua
} -returnCodes error -result {0 lines of diode_p_ua, expected one}

test ringnoise-figure-twice {a figure printed twice} -body {
    ringnoise::figure "$log\nperiod_s = 2.2E-07\n" period_s
} -returnCodes error -result {2 lines of period_s, expected one}

test ringnoise-figure-garbled {an unexpanded variable in place of the number} -body {
    ringnoise::figure "period_s = \$&period\n" period_s
} -returnCodes error -result {period_s "$&period" is not a number}

test ringnoise-log-clean {a log without errors} -body {
    ringnoise::check_log $log
} -result {}

test ringnoise-log-error {an error line voids the run} -body {
    ringnoise::check_log "$log\nError: no such vector onoise_spectrum\n"
} -returnCodes error -result {Error: no such vector onoise_spectrum}

test ringnoise-log-failed-measure {a failed measure voids the run} -body {
    ringnoise::check_log "$log\nperiod               =  failed\n"
} -returnCodes error -result {period               =  failed}

test ringnoise-ring {an unknown ring} -body {
    ringnoise::ring folded
} -returnCodes error -result {unknown ring "folded", expected cascode or plain}
