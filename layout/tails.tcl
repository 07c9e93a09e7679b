set cell tails

# ROWS
# A row is a device type, finger width and length in um, its gate net or
# one gate net for each segment that is not a dummy, its tap net and its
# segments, drawn bottom to top. A segment is one diffusion drawn by the
# generator, given as the nets of its source and drain strips from left to
# right. A segment of one net is a dummy finger on that net. A net listed
# once and used nowhere else is the inner node of a series stack.

source [file join [file dirname [info script]] stacks.tcl]

# Sink and copy of chain k share one diffusion. The copy's upper half
# comes first, then the whole sink down to vss, then the copy's lower half
# climbing back from vss, so both stacks share a centroid along the row.
proc sinkcopy {k} {
    list vss \
        [strips k$k c$k vss 100 1 50] \
        [concat [strips s$k in$k vss 100] [lrange [lreverse [strips k$k c$k vss 100 51 100]] 1 end]] \
        vss
}

# Comparator mirror of chain k in two rows, each device's upper half in
# the first and its lower half in the second, crossed so that diode and
# copy share a centroid
proc mirror {k half} {
    set diode [strips na$k ca$k vss 16 [expr {$half * 8 + 1}] [expr {$half * 8 + 8}]]
    set copy [strips nb$k g$k vss 16 [expr {$half * 8 + 1}] [expr {$half * 8 + 8}]]
    if {$half} {
        list vss $copy $diode vss
    } else {
        list vss $diode $copy vss
    }
}

# Input cascodes on vbl
proc cascodes {} {
    set segments vss
    foreach k {1 2 3} {
        lappend segments [strips nc$k nd$k in$k 8]
    }
    lappend segments vss
}

# Diode and tail fingers alternate as D T T D in every segment.
proc pair {k} {
    list pd$k vdd tail$k vdd pd$k
}

set rows [list \
    [list nmos 0.5 10 ca1 vss [mirror 1 0]] \
    [list nmos 0.5 10 ca1 vss [mirror 1 1]] \
    [list nmos 0.5 10 ca2 vss [mirror 2 0]] \
    [list nmos 0.5 10 ca2 vss [mirror 2 1]] \
    [list nmos 0.5 10 ca3 vss [mirror 3 0]] \
    [list nmos 0.5 10 ca3 vss [mirror 3 1]] \
    [list nmos 3 0.5 nd1 vss [sinkcopy 1]] \
    [list nmos 3 0.5 nd2 vss [sinkcopy 2]] \
    [list nmos 3 0.5 nd3 vss [sinkcopy 3]] \
    [list nmos 0.5 0.5 vbl vss [cascodes]] \
    {nmos 0.5 8 {g1 g2 g3} vss {vss {c1 pd1} {c2 pd2} {c3 pd3} vss}} \
    {pmos 10 10 {nd1 nd2 nd3} vss {{vss vss} {vss vss} {vss vss}}} \
    {pmos 0.5 8 {in1 c1 in2 c2 in3 c3} vdd {vdd {ca1 ma1 cs1} {cs1 mb1 g1} {ca2 ma2 cs2} {cs2 mb2 g2} {ca3 ma3 cs3} {cs3 mb3 g3} vdd}} \
    {pmos 2 8 pb vdd {vdd {pd1 vdd nd1 vdd pd1} {cs1 vdd cs2} {pd2 vdd nd2 vdd pd2} {cs3 vdd} {pd3 vdd nd3 vdd pd3} vdd}} \
    [list pmos 3 10 {pd2 pd3 pd3 pd2} vdd [list vdd [pair 2] [pair 3] [pair 3] [pair 2] vdd]] \
    [list pmos 3 10 pd1 vdd [list vdd [pair 1] [pair 1] vdd]] \
]

# The cascode source gate is the master gate of the bias cell.
set quiet {pb}

# The sink gates, the tail outputs and the comparator sources must not see
# the rail, which the PMOS diode gates follow, so their tracks keep apart.
# A comparator source that picks up rail ripple unbalances its mirror at
# 10 kHz and moves the copy drain off the input.
set apart {nd1 nd2 nd3 tail1 tail2 tail3 cs1 cs2 cs3 g1 g2 g3}

source [file join [file dirname [info script]] rows.tcl]
