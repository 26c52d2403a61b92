# First-mode channel decks turned into decks of the second mode (channel_ff)

namespace eval ::ffdeck {
    namespace export convert

    # Ring probes of the first mode and the same places in channel_ff. A ring's
    # PH0 - PH1 becomes the difference of the two sides of its stage 0.
    variable probes {
        v(xdut.php0) v(xdut.pp0)
        v(xdut.php1) v(xdut.pn0)
        v(xdut.phn0) v(xdut.np0)
        v(xdut.phn1) v(xdut.nn0)
    }
    variable first_ic {.ic v(xdut.xringp.p0)={vdd} v(xdut.xringn.p0)={vdd}}
    variable ff_ic {.ic v(xdut.pp0)={vdd} v(xdut.pn0)=0 v(xdut.np0)={vdd} v(xdut.nn0)=0}
}

# Returns TEXT, a deck of the first mode, with INCLUDES (a list of files) in place
# of its own includes, its channel instance on channel_ff, its start kick across the
# two sides of each ring and its ring probes moved. Fails on a deck that has no
# channel instance, more than one, or a first-mode node that this does not move.
proc ::ffdeck::convert {text includes} {
    variable probes
    variable first_ic
    variable ff_ic

    set lines [split $text \n]
    if {[llength $lines] < 2} {
        error "deck is empty"
    }
    set out [list [lindex $lines 0]]
    foreach path $includes {
        lappend out ".include $path"
    }

    set instances 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*xdut\s} $line]} {
            if {![regsub {\s+channel\s*$} $line { channel_ff} line]} {
                error "the instance xdut is not a channel: $line"
            }
            incr instances
        }
        if {[string trim $line] eq $first_ic} {
            set line $ff_ic
        }
        set line [string map $probes $line]
        if {[regexp -nocase {xdut\.(php[0-6]|phn[0-6]|xring[pn]\.)} $line node]} {
            error "no second-mode node for $node in: $line"
        }
        lappend out $line
    }
    if {$instances != 1} {
        error "the deck has $instances channel instances, not one"
    }
    return [join $out \n]
}
