#!/usr/bin/env tclsh
# Prints a series stack of lv NMOS units from DRAIN down to SOURCE, for pasting into a cell.
# Usage: tclsh circuit/stack.tcl NAME DRAIN GATE SOURCE UNITS WIDTH LENGTH ?FINGERS?

if {[llength $argv] ni {7 8}} {
    puts stderr "usage: stack.tcl NAME DRAIN GATE SOURCE UNITS WIDTH LENGTH ?FINGERS?"
    exit 1
}
lassign $argv name drain gate source units width length fingers
if {![string is integer -strict $units] || $units < 1} {
    puts stderr "stack.tcl: units must be a positive integer, got $units"
    exit 1
}
set extra [expr {$fingers eq "" ? "" : " ng=$fingers"}]

set node $drain
for {set unit 1} {$unit <= $units} {incr unit} {
    set below [expr {$unit == $units ? $source : "${name}_$unit"}]
    puts "X[string toupper $name]_$unit $node $gate $below vss sg13_lv_nmos w=$width l=$length$extra"
    set node $below
}
