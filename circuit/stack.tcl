#!/usr/bin/env tclsh
# Prints a series stack of NMOS units, top drain first, for pasting into a cell.
# Usage: tclsh circuit/stack.tcl NAME DRAIN GATE UNITS WIDTH LENGTH [BOTTOM]

if {[llength $argv] ni {6 7}} {
    puts stderr "usage: stack.tcl NAME DRAIN GATE UNITS WIDTH LENGTH \[BOTTOM\]"
    exit 1
}
lassign $argv name drain gate units width length bottom
if {$bottom eq ""} {
    set bottom vss
}
if {![string is integer -strict $units] || $units < 1} {
    puts stderr "stack.tcl: units must be a positive integer, got $units"
    exit 1
}

set node $drain
for {set unit 1} {$unit <= $units} {incr unit} {
    set below [expr {$unit == $units ? $bottom : "${name}_$unit"}]
    puts "X[string toupper $name]_$unit $node $gate $below vss sg13_lv_nmos w=$width l=$length"
    set node $below
}
