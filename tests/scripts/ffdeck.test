# Tests of scripts/ffdeck.tcl, on short decks written here

package require tcltest
namespace import ::tcltest::test
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root scripts ffdeck.tcl]

set deck [join {
    {* levels: a first-mode deck}
    {.include ../spice/channel.spice}
    {.include ../spice/logic.spice}
    {vdd vdd 0 {vdd}}
    {xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel}
    {.ic v(xdut.xringp.p0)={vdd} v(xdut.xringn.p0)={vdd}}
    {let ringp = v(xdut.php0) - v(xdut.php1)}
    {let ringn = v(xdut.phn0) - v(xdut.phn1)}
    {.end}
} \n]

test ffdeck-includes {the deck's own includes give way to those asked, after the title} -body {
    lrange [split [ffdeck::convert $deck {/k/header.spice /k/cells.spice}] \n] 0 3
} -result {{* levels: a first-mode deck} {.include /k/header.spice} {.include /k/cells.spice} {vdd vdd 0 {vdd}}}

test ffdeck-instance {the channel instance moves to channel_ff and keeps its ports} -body {
    lsearch -inline [split [ffdeck::convert $deck {}] \n] xdut*
} -result {xdut vdd 0 inp inn clks test tsel dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 ckp ckn channel_ff}

test ffdeck-kick {the start kick pulls the two sides of each ring's stage 0 apart} -body {
    lsearch -inline [split [ffdeck::convert $deck {}] \n] .ic*
} -result {.ic v(xdut.pp0)={vdd} v(xdut.pn0)=0 v(xdut.np0)={vdd} v(xdut.nn0)=0}

test ffdeck-probes {ring P's PH0 - PH1 becomes PP0 - PN0, and ring N's NP0 - NN0, not swapped} -body {
    lsearch -all -inline [split [ffdeck::convert $deck {}] \n] let*
} -result {{let ringp = v(xdut.pp0) - v(xdut.pn0)} {let ringn = v(xdut.np0) - v(xdut.nn0)}}

test ffdeck-unmoved-node {a first-mode node with no place in channel_ff fails} -body {
    ffdeck::convert "$deck\n.save v(xdut.php3)" {}
} -returnCodes error -match glob -result {no second-mode node for xdut.php3*}

test ffdeck-unmoved-internal {a first-mode ring's internal node fails} -body {
    ffdeck::convert "$deck\n.save v(xdut.xringp.rl)" {}
} -returnCodes error -match glob -result {no second-mode node*}

test ffdeck-no-instance {a deck without the channel fails} -body {
    ffdeck::convert "* empty\nvdd vdd 0 1\n.end" {}
} -returnCodes error -result {the deck has 0 channel instances, not one}

test ffdeck-two-instances {a deck with the channel twice fails} -body {
    ffdeck::convert "$deck\nxdut vdd 0 a b channel" {}
} -returnCodes error -result {the deck has 2 channel instances, not one}

test ffdeck-other-subckt {an xdut that is not the channel fails} -body {
    ffdeck::convert "* ring\nxdut vdd 0 iin ph0 ring\n.end" {}
} -returnCodes error -match glob -result {the instance xdut is not a channel*}

test ffdeck-empty {an empty deck fails} -body {
    ffdeck::convert "" {}
} -returnCodes error -result {deck is empty}

tcltest::cleanupTests
