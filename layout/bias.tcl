set cell bias

# ROWS
# A row is a device type, finger width and length in um, its gate net, its
# tap net and its segments, drawn bottom to top. A segment is one
# diffusion drawn by the generator, given as the nets of its source and drain
# strips from left to right, so every finger lies between two listed nets.
# A segment of one net is a dummy finger with its gate, source and drain on
# that net. A net listed once and used nowhere else is the inner node of a
# series stack and is left unwired.
proc mirror {drains} {
    set strips vdd
    foreach drain $drains {
        lappend strips $drain vdd
    }
    list vdd $strips vdd
}

set rows [list \
    {nmos 0.3 10 ng1 vss {vss {x1 ng1 x1 b1a b1b b1c b1d b1e b1f b1g b1h b1i vss} vss}} \
    {nmos 0.3 10 ng2 vss {vss {vcm ng2 vcm b2a b2b b2c b2d b2e b2f b2g b2h b2i x1} vss}} \
    {nmos 0.3 10 vbl vss {vss {vbl y1 vbl y1 y2 y3 vss} vss}} \
    {nmos 10 10 vcm vss {{vss vss}}} \
    {nmos 5 10 vbl vss {{vss vss}}} \
    {pmos 0.3 2 range vdd {{iref nsw}}} \
    {pmos 2 8 iref vdd {vdd {ib2 vdd ib3 vdd ib2 vdd ib3 vdd ib2 vdd ib3} vdd}} \
    {pmos 2 8 iref vdd {vdd {ib3 vdd ib2 vdd ib3 vdd ib2 vdd ib3 vdd ib2} vdd}} \
    [list pmos 2 8 iref vdd [mirror {ib1 is ib1 is ib1 is ib1 is ib1 is}]] \
    [list pmos 2 8 iref vdd [mirror {isx i0 isx i0 isx i0 isx i0 isx}]] \
    {pmos 2 8 iref vdd {vdd {iref vdd i0x vdd i0x vdd i0x vdd i0x vdd nsw vdd nsw vdd nsw vdd nsw vdd nsw} vdd}} \
    {pmos 2 8 iref vdd {vdd {ng1 vdd ng2} {vdd vbl} vdd}} \
    {pmos 10 10 vdd iref {{iref iref iref iref iref iref iref iref iref iref iref iref iref iref iref iref iref}}} \
]

# The master gate, and the master drain behind the range switch, must see
# capacitance to vdd alone: ground capacitance there turns rail ripple into
# output current. Their trunks come first and lie over the vdd well.
set quiet {iref nsw}

source [file join [file dirname [info script]] rows.tcl]
