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
} -returnCodes error -result {unknown ring "folded", expected one of cascode, plain, ff, plain_ff}

# Element noise of copy 3 of a two-device stage, as amplitudes in A/sqrt(Hz) on a 1 Ohm sum
set wanted {p xm1.msky130_fd_pr__pfet_01v8_lvt n xm2.msky130_fd_pr__nfet_01v8_lvt}

proc powers {result} {
    lassign $result frequencies powers
    list $frequencies [dict map {device values} $powers {lmap v $values {format %.3g $v}}]
}

test ringnoise-element-powers {amplitudes squared, each under its own device} -body {
    powers [ringnoise::element_powers [support::case element_noise_ok.txt] 3 $wanted]
} -result {{1.0000000000e+01 1.0000000000e+09} {p {9e-22 1e-24} n {4e-24 1.6e-23}}}

test ringnoise-element-powers-order {columns in another order than the devices} -body {
    ringnoise::element_powers [support::case element_noise_swapped.txt] 3 $wanted
} -returnCodes error -match glob -result {*column "onoise.m.x3.xm2.msky130_fd_pr__nfet_01v8_lvt" where onoise.m.x3.xm1.msky130_fd_pr__pfet_01v8_lvt was written}

test ringnoise-element-powers-copy {the table of another copy} -body {
    ringnoise::element_powers [support::case element_noise_ok.txt] 4 $wanted
} -returnCodes error -match glob -result {*where onoise.m.x4.xm1.msky130_fd_pr__pfet_01v8_lvt was written}

test ringnoise-element-powers-count {a device more than the table holds} -body {
    ringnoise::element_powers [support::case element_noise_ok.txt] 3 [dict merge $wanted {x xm3.m}]
} -returnCodes error -match glob -result {*2 noise columns for 3 devices}

test ringnoise-element-powers-garbled {a value that is not a number} -body {
    ringnoise::element_powers [support::case element_noise_garbled.txt] 3 $wanted
} -returnCodes error -match glob -result {*line 2: "nan" is not a noise amplitude}

test ringnoise-element-powers-missing {no table} -body {
    ringnoise::element_powers [support::path no_such_element_noise.txt] 3 $wanted
} -returnCodes error -match glob -result {*no such file}

test ringnoise-summed {every device of both differential rings touches one summed port} -body {
    foreach name {ff plain_ff} {
        ringnoise::check_summed $name [ringnoise::ring $name]
    }
} -result {}

test ringnoise-summed-twice {a device between two summed ports cancels in the sum} -body {
    ringnoise::check_summed test {summed {vdd out} devices {p {source vdd drain out}}}
} -returnCodes error -result {test stage: p touches 2 of the summed ports, expected one}

test ringnoise-summed-none {a device on no summed port is left out of the sum} -body {
    ringnoise::check_summed test {summed {vdd} devices {p {source vdd drain pout} n {source nout drain out}}}
} -returnCodes error -result {test stage: n touches 0 of the summed ports, expected one}

test ringnoise-kinds {both sides of a kind together, single-ended names kept} -body {
    list [ringnoise::kinds {p_main_p p_aux_n n_main_p n_aux_n}] [ringnoise::kinds {outer_p p n}]
} -result {{main_p {p_main_p n_main_p} aux_n {p_aux_n n_aux_n}} {outer_p outer_p p p n n}}

test ringnoise-twins {every n-side device of the differential rings has a p-side twin of the same kind} -body {
    set wrong {}
    foreach name {ff plain_ff} {
        dict for {device spec} [dict get [ringnoise::ring $name] devices] {
            set twin [expr {[dict exists $spec twin] ? [dict get $spec twin] : ""}]
            if {[string match n_* $device] != ($twin eq "p_[string range $device 2 end]")} {
                lappend wrong $name $device
            }
        }
    }
    set wrong
} -result {}
