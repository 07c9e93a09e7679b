set cell ota

source [file join [file dirname [info script]] stacks.tcl]

# ROWS
# Rows as in the bias cell: device type, finger width and length in um, gate
# net, tap net and segments, bottom to top. Each load stack is split into
# halves of 51 units that cross between the two NMOS rows, so both stacks
# share one centroid. Each DTMOS device has a row and an n-well of its own,
# with its tap on its gate net, and each drain switch a well on its pair's
# drain.
set diode [list [concat n1 [nodes d 1 51]] [concat [nodes d 51 101] vss]]
set copy [list [concat out [nodes c 1 51]] [concat [nodes c 51 101] vss]]

set rows [list \
    [list nmos 2.93 0.5 n1 vss [list vss [lindex $diode 0] [lindex $copy 0] vss]] \
    [list nmos 2.93 0.5 n1 vss [list vss [lindex $copy 1] [lindex $diode 1] vss]] \
    {pmos 2 10 inp inp {{dl1 sl dl1}}} \
    {pmos 2 10 inn inn {{dl2 sl dl2}}} \
    {pmos 2.5 2 inp inp {{dh1 sh dh1 sh dh1}}} \
    {pmos 2.5 2 inn inn {{dh2 sh dh2 sh dh2}}} \
    {pmos 1 0.65 hi dl1 {{n1 dl1}}} \
    {pmos 1 0.65 hi dl2 {{out dl2}}} \
    {pmos 1 0.65 lo dh1 {{n1 dh1}}} \
    {pmos 1 0.65 lo dh2 {{out dh2}}} \
    {pmos 1 0.65 lo sl {{dl1 sl dl2}}} \
    {pmos 1 0.65 hi sh {{dh1 sh dh2}}} \
    {pmos 1 0.65 {hi lo} tail {{sl tail} {sh tail}}} \
]

source [file join [file dirname [info script]] rows.tcl]
