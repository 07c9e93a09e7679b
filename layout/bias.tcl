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

proc inner {prefix first last} {
    set nets {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend nets ${prefix}_$index
    }
    return $nets
}

# vcm stages, top units and bottom stack on one gate
set stage1 [concat ng1 [inner g1 1 2] x1 [inner k1 1 59] vss]
set stage2 [concat ng2 [inner g2 1 2] x2 [inner k2 1 59] x1]
set stage3 [concat ng3 g3_1 vcm [inner k3 1 59] x2]

# input cascode gate stack, folded at its middle node
set cascode_top [concat vbl [inner t3 1 64]]
set cascode_bottom [concat [inner t3 64 127] vss]

set rows [list \
    {nmos 0.3 0.13 {range lo} vss {vss {lo ina inb vss} {vcm k3_51} vss}} \
    [list nmos 0.3 0.25 {ng1 ng2} vss [list vss $stage1 $stage2 vss]] \
    [list nmos 0.3 0.25 ng3 vss [list vss $stage3 vss]] \
    [list nmos 0.5 0.5 vbl vss [list vss $cascode_top vss]] \
    [list nmos 0.5 0.5 vbl vss [list vss $cascode_bottom vss]] \
    {nmos 5 10 vbl vss {{vss vss}}} \
    {pmos 10 10 vcm vss {{vss vss vss vss}}} \
    {pmos 0.3 1 range vdd {vdd {lo vdd} vdd}} \
    {pmos 0.3 1 range vdd {vdd {f1b ng1} {f2b ng2} {f3 ng3} vdd}} \
    {pmos 0.3 2 {range lo} vdd {vdd {iref nsw} {nsw hs} vdd}} \
    {pmos 0.3 8 iref vdd {vdd {vdd hs} vdd}} \
    {pmos 0.5 9 iref vdd {vdd {f1b e1a e1b e1c ng1} {f2b e2a e2b e2c ng2} {f3 e3a ng3} vdd}} \
    {pmos 2 8 iref vdd {vdd {ib2 vdd ib3 vdd ib2 vdd ib3 vdd ib2 vdd ib3} vdd}} \
    {pmos 2 8 iref vdd {vdd {ib3 vdd ib2 vdd ib3 vdd ib2 vdd ib3 vdd ib2} vdd}} \
    [list pmos 2 8 iref vdd [mirror {ib1 is ib1 is ib1 is ib1 is ib1 is}]] \
    [list pmos 2 8 iref vdd [mirror {isx i0 isx i0 isx i0 isx i0 isx}]] \
    {pmos 2 8 iref vdd {vdd {iref vdd i0x vdd i0x vdd i0x vdd i0x vdd nsw vdd nsw vdd nsw vdd nsw vdd nsw} vdd}} \
    {pmos 2 8 iref vdd {vdd {vdd f1a f1b} {vdd f2a f2b} {f3 vdd vbl} vdd}} \
    {pmos 10 10 vdd iref {{iref iref iref iref iref iref iref iref iref iref iref iref iref iref iref iref iref}}} \
]

# The master gate, and the master drain behind the range switch, must see
# capacitance to vdd alone: ground capacitance there turns rail ripple into
# output current. Their trunks come first and lie over the vdd well.
set quiet {iref nsw}

# SHORT-UNIT GATE VIAS
# Under a strip pitch of 0.92 um the Metal1 pad of a gate via comes within
# 0.18 um of the contacts on either side (M1.b). Each such via is noted as
# its row is drawn, and raised onto the generator's gate strap just before
# the GDS is written.
set raised {}

proc note_gates {name element operation} {
    global strap pitch gates level raised
    if {$pitch < 0.92 && abs($level - $strap - 0.4) < 1e-6} {
        foreach xs [dict values $gates] {
            foreach x $xs {
                lappend raised $x $strap
            }
        }
    }
}
trace add variable level write note_gates

proc raise_gate_vias {} {
    global raised
    foreach {x y} $raised {
        box values [f [expr {$x - 0.1}]] [f [expr {$y - 0.1}]] [f [expr {$x + 0.1}]] [f [expr {$y + 0.1}]]
        erase via1
        via via1 $x [expr {$y + 0.06}]
        box values [f [expr {$x - 0.15}]] [f [expr {$y - 0.15}]] [f [expr {$x + 0.15}]] [f [expr {$y - 0.09}]]
        erase m2
        box values [f [expr {$x - 0.15}]] [f [expr {$y - 0.15}]] [f [expr {$x + 0.15}]] [f [expr {$y - 0.08}]]
        erase m1
    }
}

rename ::gds ""
proc ::gds {args} {
    raise_gate_vias
    ::magic::gds {*}$args
}

source [file join [file dirname [info script]] rows.tcl]
