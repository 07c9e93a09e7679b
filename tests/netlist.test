package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests netlist.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] netlist-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set own {ota input tails bias outsum muldiv}

proc deck {name text} {
    return [makeFile $text $name]
}

# RULES ON SMALL CASES

test rules-1 {clean cell passes} -body {
    netlist::check [deck clean.spice ".subckt a d g s\nXM1 d g s s sg13_lv_nmos w=2u l=10u\nXC1 d s cparasitic c=3f\n.ends a\n"] $own
} -result {}

test rules-2 {ideal resistor fails} -body {
    netlist::check [deck ideal.spice ".subckt a d s\nR1 d s 1meg\n.ends a\n"] $own
} -match glob -result {*r1 is not a subcircuit instance*}

test rules-3 {multiplier on our own cell fails} -body {
    netlist::check [deck multiplier.spice ".subckt a i o s\nx1 i o s s s ota m=2\n.ends a\n"] $own
} -match glob -result {*m= on our own cell ota*}

test rules-4 {multiplier on a kit device passes} -body {
    netlist::check [deck kitm.spice ".subckt a d g s\nXM1 d g s s sg13_lv_pmos w=2u l=8u m=2\n.ends a\n"] $own
} -result {}

test rules-5 {unknown model fails} -body {
    netlist::check [deck unknown.spice ".subckt a d g s\nXM1 d g s s nfet_01v8 w=2u l=8u\n.ends a\n"] $own
} -match glob -result {*nfet_01v8 is neither*}

test rules-6 {finger width over 10 um fails, split fingers pass} -body {
    list [llength [netlist::check [deck wide.spice ".subckt a d g s\nXM1 d g s s sg13_lv_pmos w=20u l=8u\n.ends a\n"] $own]] \
        [llength [netlist::check [deck fingers.spice ".subckt a d g s\nXM1 d g s s sg13_lv_pmos w=20u l=8u ng=2\n.ends a\n"] $own]]
} -result {1 0}

test rules-7 {length over 10 um fails} -body {
    netlist::check [deck long.spice ".subckt a d g s\nXM1 d g s s sg13_lv_nmos w=1u l=12u\n.ends a\n"] $own
} -match glob -result {*length 12 um outside*}

test rules-8 {finger width under 0.15 um fails} -body {
    netlist::check [deck narrow.spice ".subckt a d g s\nXM1 d g s s sg13_lv_nmos w=0.2u l=1u ng=2\n.ends a\n"] $own
} -match glob -result {*finger width 0.1 um*}

test rules-9 {element outside a subcircuit fails} -body {
    netlist::check [deck outside.spice "XM1 d g s s sg13_lv_nmos w=1u l=1u\n"] $own
} -match glob -result {*outside a subcircuit*}

test rules-10 {missing .ends fails} -body {
    netlist::check [deck open.spice ".subckt a d g s\nXM1 d g s s sg13_lv_nmos w=1u l=1u\n"] $own
} -match glob -result {*without .ends*}

test rules-11 {garbled width fails} -body {
    netlist::check [deck garbled.spice ".subckt a d g s\nXM1 d g s s sg13_lv_nmos w=two l=1u\n.ends a\n"] $own
} -returnCodes error -match glob -result {not a value: two}

test rules-12 {missing file fails} -body {
    netlist::check [file join $scratch absent.spice] $own
} -returnCodes error -match glob -result {*absent.spice*}

test bench-1 {bench on {vdd} without .temp passes} -body {
    netlist::check_bench [deck good.sp "* good\nvdd vdd 0 {vdd}\n.end\n"]
} -result {}

test bench-2 {fixed supply and own .temp both fail} -body {
    netlist::check_bench [deck bad.sp "* bad\nvdd vdd 0 0.8\n.temp 27\n.end\n"]
} -result {{bad.sp: vdd is not fed from {vdd}} {bad.sp: sets its own .temp}}

# PROJECT SOURCES

test sources-1 {every cell keeps the netlist rules} -body {
    set problems {}
    foreach path [lsort [glob [file join $root circuit *.spice]]] {
        lappend problems {*}[netlist::check $path $own]
    }
    set problems
} -result {}

test sources-2 {every bench feeds vdd from {vdd} and sets no .temp} -body {
    set problems {}
    foreach path [lsort [glob [file join $root benches *.sp] [file join $root benches model *.sp]]] {
        if {[file tail $path] in {fixture.sp nodeset.sp}} {
            continue
        }
        lappend problems {*}[netlist::check_bench $path]
    }
    set problems
} -result {}

cleanupTests
