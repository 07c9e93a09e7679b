set cell outsum

source [file join [file dirname [info script]] stacks.tcl]

# ROWS
# As the ota loads: diode and copy are split into halves of 51 units that
# cross between the two rows, so both stacks share one centroid.
set diode [list [concat sum [nodes d 1 51]] [concat [nodes d 51 101] vss]]
set copy [list [concat out [nodes c 1 51]] [concat [nodes c 51 101] vss]]

set rows [list \
    [list nmos 2.93 0.5 sum vss [list vss [lindex $diode 0] [lindex $copy 0] vss]] \
    [list nmos 2.93 0.5 sum vss [list vss [lindex $copy 1] [lindex $diode 1] vss]] \
]

source [file join [file dirname [info script]] rows.tcl]
