set cell tails

# ROWS
# A row is a device type, finger width and length in um, its gate net or
# one gate net for each segment that is not a dummy, its tap net and its
# segments, drawn bottom to top. A segment is one diffusion drawn by the
# generator, given as the nets of its source and drain strips from left to
# right. A segment of one net is a dummy finger on that net. A net listed
# once and used nowhere else is the inner node of a series stack.

# Every chain's sink and copy as two segments: four copy units, then the
# sink joined through vss to the other four. Sink and copy then share a
# centroid, so a gradient leaves the copy ratio alone.
proc chain {k} {
    list vss \
        [list pd$k k${k}a k${k}b k${k}c k${k}d] \
        [list in$k s${k}a s${k}b s${k}c s${k}d s${k}e s${k}f vss k${k}g k${k}f k${k}e k${k}d] \
        vss
}

# Diode and tail fingers alternate as D T T D in every segment.
proc pair {k} {
    list pd$k vdd tail$k vdd pd$k
}

set rows [list \
    {nmos 0.3 10 vbl vss {vss {in1 nd1 in1 nd1} {in2 nd2 in2 nd2} {in3 nd3 in3 nd3} {nd2 in2 nd2 in2} vss}} \
    [list nmos 2 10 nd1 vss [chain 1]] \
    [list nmos 2 10 nd2 vss [chain 2]] \
    [list nmos 2 10 nd3 vss [chain 3]] \
    {pmos 10 10 {nd1 nd2 nd3} vss {{vss vss vss} {vss vss} {vss vss vss}}} \
    {pmos 2 8 pb vdd {vdd {nd1 vdd pd1} {nd2 vdd pd2} {nd3 vdd pd3} {pd2 vdd nd2} vdd}} \
    [list pmos 3 10 {pd2 pd3 pd3 pd2} vdd [list vdd [pair 2] [pair 3] [pair 3] [pair 2] vdd]] \
    [list pmos 3 10 pd1 vdd [list vdd [pair 1] [pair 1] vdd]] \
]

# The cascode source gate is the master gate of the bias cell.
set quiet {pb}

# The sink gates and the tail outputs must not see the rail, which the
# PMOS diode gates follow, so their tracks keep apart.
set apart {nd1 nd2 nd3 tail1 tail2 tail3}

source [file join [file dirname [info script]] rows.tcl]
