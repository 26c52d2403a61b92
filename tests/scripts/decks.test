# Tests of scripts/decks.tcl, on small decks of resistors

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts decks.tcl]

set folder [support::path decks]
file delete -force $folder
file mkdir $folder

proc deck {name body} {
    set channel [open [file join $::folder $name.sp] w]
    puts $channel "* $name\n$body\n.end"
    close $channel
}

deck divider "v1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc"
deck halves "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc"
deck unknown "v1 a 0 1\nx1 a 0 no_such_subckt\n.control\nop\n.endc"

proc printed {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    regexp -line {^vb = (\S+)} $text -> value
    return [format %.3f $value]
}

test decks-side-by-side {two decks, each its own log, in the order asked} -body {
    lmap log [decks::run $folder {halves divider}] {list [file tail $log] [printed $log]}
} -result {{halves.log 0.500} {divider.log 1.500}}

test decks-error-line {a deck whose log holds an error line fails, and so does the run} -body {
    decks::run $folder {divider unknown}
} -returnCodes error -match glob -result {ngspice unknown.sp*}

test decks-one-of-two {the good deck's log is still written when the other fails} -body {
    file delete -force [file join $folder divider.log]
    catch {decks::run $folder {unknown divider}}
    printed [file join $folder divider.log]
} -result 1.500

test decks-missing {a missing deck fails before anything runs} -body {
    decks::run $folder {divider no_such_deck}
} -returnCodes error -match glob -result {no deck *no_such_deck.sp}

test decks-none {an empty list fails} -body {
    decks::run $folder {}
} -returnCodes error -result {no decks to run}
