package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches seeds.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] seeds-test-[pid]]
file mkdir $scratch

# A wrnodev file of COUNT stack nodes at 1 mV steps, the driven nodes, and
# EXTRA lines.
proc seed_file {name count {extra {}}} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "* Intermediate Transient Solution"
    puts $handle ".ic v(vdd) = 0.8"
    puts $handle ".ic v(iout) = 0.3"
    for {set index 1} {$index <= $count} {incr index} {
        puts $handle ".ic v(xdut.xbias.t3_$index) = [expr {$index * 1e-3}]"
    }
    foreach line $extra {
        puts $handle $line
    }
    close $handle
    return $path
}

# A deck body with a control section.
proc seed_deck {name} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "* title"
    puts $handle {.include $ROOT/circuit/muldiv.spice}
    puts $handle "vdd vdd 0 {vdd}"
    puts $handle ".control"
    puts $handle "tran 1u 1m"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return $path
}

# READING

test seeds-1 {node voltages come back, driven nodes left out} -body {
    set voltages [seeds::read [seed_file one.ic 120 {{.ic v(xdut.vcm) = 0.296}}]]
    list [dict size $voltages] [dict get $voltages xdut.xbias.t3_40] [dict get $voltages xdut.vcm] [dict exists $voltages vdd]
} -result {121 0.04 0.296 0}

test seeds-2 {a nan voltage fails} -body {
    seeds::read [seed_file two.ic 120 {{.ic v(iin1) = -nan}}]
} -returnCodes error -match glob -result {*iin1*-nan*}

test seeds-3 {a missing file fails} -body {
    seeds::read [file join $scratch none.ic]
} -returnCodes error -match glob -result {*no seed file*}

test seeds-4 {a file of a few nodes fails} -body {
    seeds::read [seed_file four.ic 20]
} -returnCodes error -match glob -result {*holds 20 node voltages*}

test seeds-5 {a garbled voltage fails} -body {
    seeds::read [seed_file five.ic 120 {{.ic v(x) = 0.2.1}}]
} -returnCodes error -match glob -result {*node x*}

# NODESET LINES

test seeds-6 {one range gives plain guesses, prefix taken off the front only} -body {
    seeds::nodesets [dict create 0 [dict create xdut.x 0.297 xdut.xota1.n1 0.216 iin1 0.06]] xdut.
} -result {{.nodeset v(x)=0.297} {.nodeset v(xota1.n1)=0.216} {.nodeset v(iin1)=0.06}}

test seeds-7 {both ranges follow the range parameter, low value first} -body {
    seeds::nodesets [dict create 1 [dict create xdut.vcm 0.349] 0 [dict create xdut.vcm 0.296]] {}
} -result {{.nodeset v(xdut.vcm)={range < 0.5 ? 0.296 : 0.349}}}

test seeds-8 {a node without a high-range seed fails} -body {
    seeds::nodesets [dict create 0 [dict create xdut.vcm 0.296 xdut.x 0.297] 1 [dict create xdut.vcm 0.349]] {}
} -returnCodes error -match glob -result {*xdut.x has no high-range seed*}

test seeds-9 {only the high range keeps its own values} -body {
    seeds::nodesets [dict create 1 [dict create xdut.vcm 0.349]] {}
} -result {{.nodeset v(xdut.vcm)=0.349}}

# RENAMING

set top {xdut.xtails.nd1 0.250 xdut.xtails.c1 0.060 xdut.x 0.297 xdut.xota1.n1 0.216 xdut.xinput.nd 0.251 iin2 0.059}

test seeds-10 {a prefix renames the nodes under it, a whole name only itself} -body {
    seeds::rename $top {xdut.xtails. xdut. iin2 in2 xdut.xota1. xota1. xdut.x x}
} -result {xdut.nd1 0.250 xdut.c1 0.060 x 0.297 xota1.n1 0.216 in2 0.059}

test seeds-11 {a whole name is not taken as a prefix} -body {
    seeds::rename $top {xdut.xota xota xdut.xinput. xdut.}
} -result {xdut.nd 0.251}

test seeds-12 {a mapping that matches nothing fails} -body {
    seeds::rename $top {xdut.xbias. xdut.}
} -returnCodes error -match glob -result {*no seed matches*}

test seeds-13 {a mapping with an unpaired name fails} -body {
    seeds::rename $top {xdut.xtails. xdut. iin2}
} -returnCodes error -match glob -result {*does not pair*}

# DECKS

test seeds-14 {a deck keeps its title, takes the corner and cells, and loses its control section} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) /run/header.spice
    set env(SIGNOFF_NETLIST) /run/cells.spice
    set here [pwd]
    cd $scratch
} -body {
    seeds::write_deck fourteen [seeds::text [seed_deck fourteen.body] /project] {op}
    set handle [open fourteen.sp]
    set text [read $handle]
    close $handle
    split [string trimright $text \n] \n
} -cleanup {
    cd $here
    array unset env SIGNOFF_*
    array set env $saved
} -result {{* title} {.include /run/header.spice} {.include /run/cells.spice} {.include /project/circuit/muldiv.spice} {vdd vdd 0 {vdd}} {} op .end}

test seeds-15 {a missing deck body fails} -body {
    seeds::text [file join $scratch none.sp] /project
} -returnCodes error -match glob -result {*none.sp*}

file delete -force $scratch
cleanupTests
