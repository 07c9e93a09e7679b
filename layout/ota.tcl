set cell ota

# ROWS
# Rows as in the bias cell: device type, finger width and length in um, gate
# net, tap net and segments, bottom to top. Each load stack is split into
# halves that cross between the two NMOS rows, so both stacks share one
# centroid. Each DTMOS device has a row and an n-well of its own, with its
# tap on its gate net.
set rows {
    {nmos 4 10 n1 vss {vss {n1 n1a n1b n1c n1d} {out n2a n2b n2c n2d} vss}}
    {nmos 4 10 n1 vss {vss {n2d n2e n2f n2g vss} {n1d n1e n1f n1g vss} vss}}
    {pmos 1 10 inp inp {{n1 tail n1}}}
    {pmos 1 10 inn inn {{out tail out}}}
}

source [file join [file dirname [info script]] rows.tcl]
