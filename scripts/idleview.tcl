# Channel with its samplers held in reset, as the rings see them

namespace eval ::idleview {
    namespace export sampler readout channel ffdeck

    # Devices that an unclocked sampler shows its inputs: the tail, both input
    # pairs and the resets of the NMOS pair's drains
    variable kept {XMT XMIP XMIN XMRDP XMRDN XMPIP XMPIN CT CDP CDN}

    # With CLK low, AP and AN are cleared to CLK
    variable held {CLK VSS AP VSS AN VSS}

    # Channel and readout of each mode
    variable modes {first {channel readout} ff {channel_ff readout_ff}}

    variable here [file dirname [file normalize [info script]]]
}

proc ::idleview::lines {text} {
    # continuation lines joined to their device
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# The subcircuit NAME of a netlist as {ports body}
proc ::idleview::subckt {text name} {
    set inside 0
    set ports {}
    set body {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && $first eq ".ends"} {
            return [list $ports $body]
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    error "no subcircuit $name"
}

proc ::idleview::sampler {text} {
    variable kept
    variable held
    lassign [subckt $text saff] ports body
    if {$ports ne {VDD VSS CLK INP INN Q QB}} {
        error "saff has ports \"$ports\", not VDD VSS CLK INP INN Q QB"
    }
    set devices {}
    set found {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {$name eq "" || [string match {[*.]*} $name]} {
            continue
        }
        if {[lsearch -exact $kept $name] < 0} {
            continue
        }
        lappend found $name
        set count [expr {[string match {X*} $name] ? 4 : 2}]
        set nodes [lrange $words 1 $count]
        set mapped {}
        foreach node $nodes {
            lappend mapped [expr {[dict exists $held $node] ? [dict get $held $node] : $node}]
        }
        lappend devices [join [concat $name $mapped [lrange $words [expr {$count + 1}] end]]]
    }
    foreach name $kept {
        if {[lsearch -exact $found $name] < 0} {
            error "saff has no device $name"
        }
    }
    set out [list ".subckt saff_idle VDD VSS CLK INP INN Q QB"]
    lappend out {*}$devices
    lappend out "* outputs unused while the sampler is held" "rq Q VSS 1meg" "rqb QB VSS 1meg" ".ends saff_idle"
    return [join $out \n]
}

# A subcircuit copied under a new name, with some instances' subcircuits renamed
proc ::idleview::rename {text name new swaps} {
    lassign [subckt $text $name] ports body
    set out [list ".subckt $new [join $ports]"]
    set swapped 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            set model [lindex $words end]
            if {[dict exists $swaps $model]} {
                lset words end [dict get $swaps $model]
                set line [join $words]
                incr swapped
            }
        }
        lappend out $line
    }
    if {$swapped == 0} {
        error "no instance of [join [dict keys $swaps] {, }] in $name"
    }
    lappend out ".ends $new"
    return [join $out \n]
}

proc ::idleview::names {mode} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "no mode $mode, only [join [dict keys $modes] { and }]"
    }
    return [dict get $modes $mode]
}

proc ::idleview::readout {text {mode first}} {
    set name [lindex [names $mode] 1]
    return [rename $text $name ${name}_idle {saff saff_idle}]
}

proc ::idleview::channel {text {mode first}} {
    lassign [names $mode] name readout
    return [rename $text $name ${name}_idle [list $readout ${readout}_idle]]
}

# The supply deck of the first mode moved onto channel_ff_idle: its ring probes as
# ffdeck::convert moves them, and its start kick, at the deck's own level, across
# the two sides of each ring's stage 0. Fails on a deck that has no channel_idle,
# more than one, no kick, or a first-mode node that this does not move.
proc ::idleview::ffdeck {text} {
    variable here
    if {![namespace exists ::ffdeck]} {
        source [file join $here ffdeck.tcl]
    }

    set instances 0
    set kicks 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*xdut\s} $line]} {
            if {![regsub {\s+channel_idle\s*$} $line { channel_ff_idle} line]} {
                error "the instance xdut is not channel_idle: $line"
            }
            incr instances
        }
        if {[regexp {^\s*\.ic\s+v\(xdut\.xringp\.p0\)=(\S+)\s+v\(xdut\.xringn\.p0\)=(\S+)\s*$} $line -> high other]} {
            if {$high ne $other} {
                error "the kick differs between the rings: $line"
            }
            set line ".ic v(xdut.pp0)=$high v(xdut.pn0)=0 v(xdut.np0)=$high v(xdut.nn0)=0"
            incr kicks
        }
        set line [string map $::ffdeck::probes $line]
        if {[regexp -nocase {xdut\.(php[0-6]|phn[0-6]|xring[pn]\.)} $line node]} {
            error "no second-mode node for $node in: $line"
        }
        lappend out $line
    }
    if {$instances != 1} {
        error "the deck has $instances channel_idle instances, not one"
    }
    if {$kicks != 1} {
        error "the deck has $kicks ring kicks, not one"
    }
    return [join $out \n]
}
