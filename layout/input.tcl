set cell input

# ROWS
# A row is a device type, finger width and length in um, its gate net or
# one gate net for each segment that is not a dummy, its tap net and its
# segments, drawn bottom to top, as in the tails cell.

source [file join [file dirname [info script]] stacks.tcl]

# Sink and copy in two rows, each stack's upper half in the first and its
# lower half in the second, crossed so that both share a centroid
proc sinkcopy {half} {
    set first [expr {$half * 50 + 1}]
    set last [expr {$half * 50 + 50}]
    set sink [strips s1 pin vss 100 $first $last]
    set copy [strips s2 c vss 100 $first $last]
    if {$half} {
        list vss $copy $sink vss
    } else {
        list vss $sink $copy vss
    }
}

# Comparator mirror in four rows of four units a side, each device's
# quarters in stack order bottom up, crossed as A B, B A, B A, A B so that
# diode and copy share a centroid in both directions
proc mirror {quarter} {
    set first [expr {$quarter * 4 + 1}]
    set last [expr {$quarter * 4 + 4}]
    set diode [strips na ca vss 16 $first $last]
    set copy [strips nb g2 vss 16 $first $last]
    if {$quarter in {1 2}} {
        list vss $copy $diode vss
    } else {
        list vss $diode $copy vss
    }
}

set rows [list \
    [list nmos 0.5 10 ca vss [mirror 0]] \
    [list nmos 0.5 10 ca vss [mirror 1]] \
    [list nmos 0.5 10 ca vss [mirror 2]] \
    [list nmos 0.5 10 ca vss [mirror 3]] \
    [list nmos 3 0.5 nd vss [sinkcopy 0]] \
    [list nmos 3 0.5 nd vss [sinkcopy 1]] \
    [list nmos 0.5 0.5 vbl vss [list vss [strips nc nd pin 8] vss]] \
    {nmos 0.5 8 g2 vss {vss {c x} vss}} \
    {pmos 10 10 nd vss {{vss vss}}} \
    {pmos 0.5 8 {pin c} vdd {vdd {ca pa cs} {cs pb2 g2} vdd}} \
    {pmos 2 8 pb vdd {vdd {nd vdd x vdd nd} {cs vdd} vdd}} \
]

# The cascode source gate is the master gate of the bias cell.
set quiet {pb}

# The sink gate and the output must not see the rail, which pb follows.
set apart {nd x}

source [file join [file dirname [info script]] rows.tcl]
