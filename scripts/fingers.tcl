# Extracted netlist with the fingers of each device joined into one instance, and its
# small coupling capacitors moved to ground

source [file join [file dirname [file normalize [info script]]] idleview.tcl]

namespace eval ::fingers {
    namespace export number merge lump
}

# A SPICE number with its scale suffix
proc ::fingers::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "\"$text\" is not a number"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set suffix [string tolower $suffix]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale $suffix]}]
    }
    return [expr {double($value)}]
}

# One MOSFET line as a dict, or "" for any other line
proc ::fingers::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || ![string match -nocase {*fet*} [lindex $words 5]]} {
        return ""
    }
    if {[llength $words] < 6} {
        error "device line too short: $line"
    }
    set result [dict create name [lindex $words 0] nodes [lrange $words 1 4] model [lindex $words 5]]
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter \"$word\" in: $line"
        }
        dict set parameters [string tolower $key] [number $value]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "device without $key: $line"
        }
    }
    if {![dict exists $parameters nf]} {
        dict set parameters nf 1.0
    }
    foreach key {ad as pd ps} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key 0.0
        }
    }
    dict set result parameters $parameters
    return $result
}

# The netlist text with parallel fingers joined: devices of one model, gate, bulk and
# length whose drain and source are the same two nets (in either order) and whose
# fingers are equally wide become one instance with nf fingers, its width and its
# diffusion summed. A device whose four terminals sit on one net carries no current
# and touches no other node, so it is left out, as LVS leaves such dummies out.
proc ::fingers::merge {text} {
    set lines [idleview::lines $text]
    set out {}
    set groups {}
    set inside 0
    foreach line $lines {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            incr inside
        } elseif {$first eq ".ends"} {
            incr inside -1
        }
        set device [device $line]
        if {$device eq ""} {
            lappend out [list line $line]
            continue
        }
        lassign [dict get $device nodes] drain gate source bulk
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }
        set parameters [dict get $device parameters]
        set finger [expr {[dict get $parameters w] / [dict get $parameters nf]}]
        set key [list [dict get $device model] [lsort [list $drain $source]] $gate $bulk \
            [format %.6g [dict get $parameters l]] [format %.6g $finger] $inside]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [dict get $device name] drain $drain source $source \
                gate $gate bulk $bulk model [dict get $device model] parameters $parameters count 1]
            lappend out [list device $key]
            continue
        }
        set group [dict get $groups $key]
        set sum [dict get $group parameters]
        foreach name {w nf ad as pd ps} {
            set own $name
            # a finger drawn the other way round brings its drain side to the source
            if {$drain ne [dict get $group drain]} {
                set own [string map {ad as as ad pd ps ps pd} $name]
            }
            dict set sum $name [expr {[dict get $sum $name] + [dict get $parameters $own]}]
        }
        dict set group parameters $sum
        dict incr group count
        dict set groups $key $group
    }
    if {$inside != 0} {
        error "unbalanced .subckt and .ends"
    }

    set result {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        set group [dict get $groups $value]
        set parameters [dict get $group parameters]
        set words [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group bulk] [dict get $group model]]
        foreach name {ad pd as ps w l} {
            lappend words $name=[format %.6g [dict get $parameters $name]]
        }
        lappend words nf=[format %.6g [dict get $parameters nf]]
        lappend result [join $words]
    }
    return [join $result \n]
}

# The netlist text with every capacitor under LIMIT (farads) between two nets other
# than GROUND replaced by the same capacitance from each of those nets to GROUND, one
# capacitor a net at the end of its subcircuit. Each net keeps its total capacitance.
# Returns the text and the number of capacitors moved.
proc ::fingers::lump {text limit ground} {
    if {![string is double -strict $limit] || $limit <= 0} {
        error "lump limit \"$limit\" is not a positive number"
    }
    set result {}
    set moved 0
    set found 0
    set grounded {}
    foreach line [idleview::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".ends"} {
            foreach net [dict keys $grounded] {
                lappend result [format "Clump_%s %s %s %.6g" $net $net $ground [dict get $grounded $net]]
            }
            set grounded {}
        }
        if {[string match c* $first] && [llength $words] >= 4} {
            lassign $words name a b value
            if {$a eq $ground || $b eq $ground} {
                incr found
            }
            set farads [number $value]
            if {$a ne $ground && $b ne $ground && $a ne $b && $farads < $limit} {
                dict set grounded $a [expr {[expr {[dict exists $grounded $a] ? [dict get $grounded $a] : 0.0}] + $farads}]
                dict set grounded $b [expr {[expr {[dict exists $grounded $b] ? [dict get $grounded $b] : 0.0}] + $farads}]
                incr moved
                continue
            }
        }
        lappend result $line
    }
    if {[dict size $grounded] > 0} {
        error "capacitors outside a subcircuit"
    }
    if {$found == 0} {
        error "no capacitor touches $ground"
    }
    return [list [join $result \n] $moved]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set limit ""
    if {[lindex $argv 0] eq "-lump"} {
        set argv [lassign $argv - limit]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/fingers.tcl ?-lump FARADS? EXTRACTED.spice MERGED.spice"
        exit 1
    }
    lassign $argv source target
    if {[catch {
        set channel [open $source r]
        set text [read $channel]
        close $channel
        set merged [fingers::merge $text]
        set note "parallel fingers joined"
        if {$limit ne ""} {
            lassign [fingers::lump $merged [fingers::number $limit] VSS] merged moved
            append note ", $moved coupling capacitors under $limit moved to VSS"
        }
        set channel [open $target.tmp w]
        puts $channel "* written by scripts/fingers.tcl from [file tail $source]: $note"
        puts -nonewline $channel $merged
        close $channel
        file rename -force $target.tmp $target
    } message]} {
        file delete -force $target.tmp
        puts stderr "fingers: $message"
        exit 1
    }
}
