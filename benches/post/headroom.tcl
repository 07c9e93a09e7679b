source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set thermal [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15) / 1.602176634e-19}]
set margin {}
set pins {iin1 {} iin2 {} ib1_in {}}
set source_gate {}
set diode {}
set tail_margin {}

foreach range {0 1} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) headroom_$range.dat]]
    foreach name [dict keys $table] {
        set $name [measure::column $table $name]
    }
    if {[llength $x] != 4} {
        error "headroom_$range.dat holds [llength $x] grid corners, expected 4"
    }

    foreach corner {0 1 2 3} {
        foreach name [dict keys $table] {
            set v($name) [lindex [set $name] $corner]
        }

        # SATURATED DEVICES
        # pair sources to drains, load and copy drains, tail sources, input cascodes
        lappend margin \
            [expr {$v(tail1) - $v(load1)}] [expr {$v(tail1) - $v(x)}] \
            [expr {$v(tail2) - $v(load2)}] [expr {$v(tail2) - $v(sum)}] \
            [expr {$v(tail3) - $v(load3)}] [expr {$v(tail3) - $v(sum)}] \
            $v(x) $v(sum) $v(diode1) $v(diode2) $v(diode3) \
            [expr {$v(supply) - $v(tail1)}] [expr {$v(supply) - $v(tail2)}] \
            [expr {$v(supply) - $v(tail3)}] \
            [expr {$v(gate0) - $v(pin1)}] [expr {$v(gate1) - $v(pinb)}] \
            [expr {$v(gate2) - $v(pin2)}] [expr {$v(gate3) - $v(pin3)}]

        dict lappend pins iin1 $v(pin1)
        dict lappend pins iin2 $v(pin2)
        dict lappend pins ib1_in $v(pinb)

        # DTMOS SOURCE TO GATE
        foreach tail {tail1 tail2 tail3} {
            lappend source_gate [expr {$v($tail) - $v(vcm)}] [expr {$v($tail) - $v(x)}]
        }

        # NMOS DIODES
        lappend diode $v(load1) $v(load2) $v(load3) $v(sum)

        # TAIL SOURCES AT (-40, +40) NA
        # Grid corner 2 puts -40 nA on iin1 and +40 nA on iin2, so OTA2
        # carries 90 nA.
        if {$range == 1 && $corner == 2} {
            foreach tail {tail1 tail2 tail3} {
                lappend tail_margin [expr {$v(supply) - $v($tail)}]
            }
        }
    }
}

measure::report sat_margin_ut [expr {[tcl::mathfunc::min {*}$margin] / $thermal}]
foreach {pin values} $pins {
    measure::report pin_${pin}_mv [expr {[tcl::mathfunc::max {*}$values] * 1e3}]
}
measure::report vsg_max_mv [expr {[tcl::mathfunc::max {*}$source_gate] * 1e3}]
measure::report tail_margin_ut [expr {[tcl::mathfunc::min {*}$tail_margin] / $thermal}]
measure::report nmos_diode_ut [expr {[tcl::mathfunc::min {*}$diode] / $thermal}]
