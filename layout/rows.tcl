# PORTS
set handle [open circuit/$cell.spice]
regexp -line "^\\.subckt $cell (.*)\$" [read $handle] -> ports
close $handle

# GEOMETRY
# Generator offsets follow from the kit's rule set: the strip pitch is
# l + 2 x 0.19, and with the gate contact on top only the diffusion centre
# sits 0.095 under the placement point and the gate strap 0.22 over the
# diffusion edge.
set track 0.8     ;# pitch of horizontal Metal2 tracks
set trunk 1.0     ;# pitch of vertical Metal3 trunks
set wire 0.3      ;# under every wide-line threshold
set gap 1.0       ;# between segments of a row
set wellgap 3.0   ;# between rows of different wells

proc f {value} {format %.3f $value}

proc rect {layer x0 y0 x1 y1} {
    box values [f [expr {min($x0, $x1)}]] [f [expr {min($y0, $y1)}]] \
        [f [expr {max($x0, $x1)}]] [f [expr {max($y0, $y1)}]]
    paint $layer
}

# A via is a 0.2 um cut with a wire-wide pad on both metals.
proc via {cut x y} {
    lassign [dict get {via1 {m1 m2} via2 {m2 m3}} $cut] lower upper
    set half [expr {$::wire / 2.0}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x0 x1 y} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x0 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width ""}} {
    if {$width eq ""} {
        set width $::wire
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# The generator always draws at the origin of the cell being edited, so
# every segment becomes a subcell placed by its origin.
proc fet {type x y w l nf} {
    global cell
    set name ${cell}_[incr ::drawn]
    load $name -silent
    set options [list w $w l $l nf $nf topc 1 botc 0 conn_gates 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] $options]
    load $cell -silent
    box values [f $x] [f $y] [f $x] [f $y]
    getcell $name child 0 0 parent [f $x] [f $y]
}

# NET CLASSES
# A net gets a trunk when it is a port, a gate or a tap, or appears in more
# than one row.
set rowcount [dict create]
set globals $ports
foreach row $rows {
    lassign $row type w l gate tap segments
    foreach net [lsort -unique [concat $gate $tap {*}$segments]] {
        dict incr rowcount $net
    }
    lappend globals {*}$gate $tap
}
dict for {net count} $rowcount {
    if {$count > 1} {
        lappend globals $net
    }
}

# The trunks of a cell's quiet nets come first, inside the well's edge.
if {![info exists quiet]} {
    set quiet {}
}
if {![info exists apart]} {
    set apart {}
}
set globals [concat $quiet [lsort -unique [lmap net $globals {expr {$net in $quiet ? [continue] : $net}}]]]
set column [dict create]
foreach net $globals {
    dict set column $net [expr {-2.0 - [dict size $column] * $trunk}]
}
set stubs [dict create]
set edge [expr {[llength $quiet] ? [dict get $column [lindex $quiet end]] - 0.6 : 0.0}]
set drawn 0

proc totrunk {net x y} {
    global column stubs
    hwire m2 [dict get $column $net] $x $y
    via via2 [dict get $column $net] $y
    dict lappend stubs $net $y
}

# DRAWING
load $cell -silent
box values 0 0 0 0
set y 0.0
set previous ""
foreach row $rows {
    lassign $row type w l gate tap segments
    set pitch [expr {$l + 0.38}]
    if {$previous ne "" && "$type $tap" ne $previous} {
        set y [expr {$y + $wellgap}]
    }
    set previous "$type $tap"
    set base $y

    # strip positions and the nets that get a track
    set x 1.0
    set strips {}
    set placed {}
    foreach segment $segments {
        if {[llength $segment] == 1} {
            lappend segment $segment
            set dummy 1
        } else {
            set dummy 0
        }
        lappend placed $x [expr {[llength $segment] - 1}] $dummy
        foreach net $segment {
            lappend strips $x $net
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x - $pitch + $gap}]
    }
    set right [expr {$x - $gap}]
    set tracks {}
    foreach {sx net} $strips {
        set uses [llength [lsearch -all -exact $strips $net]]
        if {($uses > 1 || $net in $globals) && $net ni [concat $tracks $tap]} {
            lappend tracks $net
        }
    }

    # The tracks of the cell's apart nets come last, two empty pitches
    # above the others.
    set near [lmap net $tracks {expr {$net in $apart ? $net : [continue]}}]
    if {[llength $near]} {
        set tracks [concat [lmap net $tracks {expr {$net in $apart ? [continue] : $net}}] {"" ""} $near]
    }

    set centre [expr {$base + 0.5 + [llength $tracks] * $track + 0.45 + $w / 2.0}]
    set strap [expr {$centre + $w / 2.0 + 0.22}]
    set tie [expr {$strap + 0.4 + [llength [lsort -unique $gate]] * $track}]
    set y [expr {$tie + 0.5}]

    # devices
    # A dummy's gate contact is joined to its left strip. Every other
    # segment gets a via on its first gate, and takes the next net of the
    # row's gate list, or its last.
    set gates [dict create]
    set index 0
    foreach {x nf dummy} $placed {
        fet $type [expr {$x + $nf * $pitch / 2.0}] [expr {$centre + 0.095}] $w $l $nf
        set middle [expr {$x + $pitch / 2.0}]
        if {$dummy} {
            vwire m1 $x $centre [expr {$strap + 0.08}] 0.26
            rect m1 $x [expr {$strap - 0.08}] $middle [expr {$strap + 0.08}]
        } else {
            dict lappend gates [lindex $gate [expr {min($index, [llength $gate] - 1)}]] $middle
            incr index
        }
    }

    # source and drain tracks
    foreach net [lmap net $tracks {expr {$net eq "" ? [continue] : $net}}] {
        set ty [expr {$base + 0.5 + [lsearch -exact $tracks $net] * $track}]
        set xs {}
        foreach {sx sn} $strips {
            if {$sn eq $net} {
                vwire m1 $sx [expr {$ty - 0.15}] $centre 0.26
                via via1 $sx $ty
                lappend xs $sx
            }
        }
        hwire m2 [lindex $xs 0] [lindex $xs end] $ty
        if {$net in $globals} {
            totrunk $net [lindex $xs 0] $ty
        }
    }

    # strips on the tap net
    # These rise on Metal2 across the gate to the tie, so that no rail track
    # runs beside an output track under the row.
    set drop [expr {$centre - $w / 2.0 - 0.35}]
    foreach {sx net} $strips {
        if {$net eq $tap} {
            vwire m1 $sx [expr {$drop - 0.15}] $centre 0.26
            via via1 $sx $drop
            vwire m2 $sx $drop $tie
            via via1 $sx $tie
        }
    }

    # inner nodes of series stacks
    # The generator's strip alone is under the Metal1 area rule (M1.d).
    foreach {sx net} $strips {
        if {$net ni [concat $tracks $tap]} {
            vwire m1 $sx [expr {$centre - 0.45}] $centre 0.26
        }
    }

    # gates
    # One Metal3 track over the row for each gate net, clear of the rising
    # tap strips
    set level [expr {$strap + 0.4}]
    dict for {net xs} $gates {
        foreach gx $xs {
            via via1 $gx $strap
            vwire m2 $gx $strap $level
            via via2 $gx $level
        }
        hwire m3 0.4 [lindex $xs end] $level
        via via2 0.4 $level
        totrunk $net 0.4 $level
        set level [expr {$level + $track}]
    }

    # well and tie
    if {$type eq "pmos"} {
        # The well reaches down over the tracks. An edge just below the
        # gate ends couples iref to the substrate.
        rect nwell $edge $base [expr {$right + 1.0}] [expr {$tie + 0.5}]
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion 0.4 [expr {$tie - 0.15}] [expr {$right + 0.6}] [expr {$tie + 0.15}]
    rect $contact 0.5 [expr {$tie - 0.08}] [expr {$right + 0.5}] [expr {$tie + 0.08}]
    rect m1 0.15 [expr {$tie - 0.13}] [expr {$right + 0.55}] [expr {$tie + 0.13}]
    via via1 0.3 $tie
    totrunk $tap 0.3 $tie
}

# TRUNKS AND PORTS
dict for {net heights} $stubs {
    set x [dict get $column $net]
    set low [tcl::mathfunc::min {*}$heights]
    set high [expr {max([tcl::mathfunc::max {*}$heights], $low + 1.0)}]
    vwire m3 $x [expr {$low - 0.15}] [expr {$high + 0.15}]
    if {$net in $ports} {
        box values [f [expr {$x - 0.15}]] [f [expr {$high - 0.15}]] [f [expr {$x + 0.15}]] [f [expr {$high + 0.15}]]
        label $net c m3
        port make
    }
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
