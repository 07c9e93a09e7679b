source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set thermal [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15) / 1.602176634e-19}]
set names {supply pin1 pin2 pinb pin3 x vcm sum tail1 tail2 tail3 load1 load2 load3
    sl1 sl2 sl3 sh1 sh2 sh3 dla1 dla2 dla3 dlb1 dlb2 dlb3 dha1 dha2 dha3 dhb1 dhb2 dhb3
    diode1 diode2 diode3 copy1 copy2 copy3 gate0 gate1 gate2 gate3}
set margin {}
set pins {iin1 {} iin2 {} ib1_in {}}
set source_gate {0 {} 1 {}}
set common {0 {} 1 {}}
set diode {}
set switch_drop {}
set tail_margin {}

foreach range {0 1} {
    set pair [expr {$range ? "h" : "l"}]
    foreach point {0 1 2 3} {
        set table [measure::read_table [file join $env(SIGNOFF_DIR) headroom_${range}_$point.dat]]
        foreach name $names {
            set v($name) [lindex [measure::column $table $name] end]
        }

        # SELECTED PAIR AND ITS SWITCHES
        # The tail and drain switches run in triode by design, so their
        # drops are printed apart from the devices that must stay saturated.
        foreach ota {1 2 3} output {x sum sum} {
            set source $v(s$pair$ota)
            set drain_a $v(d${pair}a$ota)
            set drain_b $v(d${pair}b$ota)
            lappend margin [expr {$source - $drain_a}] [expr {$source - $drain_b}] \
                [expr {$v(supply) - $v(tail$ota)}]
            lappend switch_drop [expr {$v(tail$ota) - $source}] \
                [expr {$drain_a - $v(load$ota)}] [expr {$drain_b - $v($output)}]
            dict lappend source_gate $range [expr {$source - $v(vcm)}] [expr {$source - $v(x)}]
            lappend diode $v(load$ota)
        }

        # LOAD COPIES, CHAIN COPY CASCODES AND INPUT CASCODES
        lappend margin $v(x) $v(sum) \
            [expr {$v(diode1) - $v(copy1)}] [expr {$v(diode2) - $v(copy2)}] \
            [expr {$v(diode3) - $v(copy3)}] \
            [expr {$v(gate0) - $v(pin1)}] [expr {$v(gate1) - $v(pinb)}] \
            [expr {$v(gate2) - $v(pin2)}] [expr {$v(gate3) - $v(pin3)}]
        lappend diode $v(sum)

        dict lappend pins iin1 $v(pin1)
        dict lappend pins iin2 $v(pin2)
        dict lappend pins ib1_in $v(pinb)
        dict lappend common $range $v(vcm)

        # TAIL SOURCES AT (-40, +40) NA
        # OTA2 carries 90 nA here.
        if {$range == 1 && $point == 2} {
            foreach ota {1 2 3} {
                lappend tail_margin [expr {$v(supply) - $v(tail$ota)}]
            }
        }
    }
}

measure::report sat_margin_ut [expr {[tcl::mathfunc::min {*}$margin] / $thermal}]
foreach {pin values} $pins {
    measure::report pin_${pin}_mv [expr {[tcl::mathfunc::max {*}$values] * 1e3}]
}
set low [tcl::mathfunc::max {*}[dict get $source_gate 0]]
set high [tcl::mathfunc::max {*}[dict get $source_gate 1]]
measure::report vsg_low_mv [expr {$low * 1e3}]
measure::report vsg_high_mv [expr {$high * 1e3}]
measure::report vsg_max_mv [expr {max($low, $high) * 1e3}]
measure::report tail_margin_ut [expr {[tcl::mathfunc::min {*}$tail_margin] / $thermal}]
measure::report nmos_diode_ut [expr {[tcl::mathfunc::min {*}$diode] / $thermal}]
measure::report switch_drop_mv [expr {[tcl::mathfunc::max {*}$switch_drop] * 1e3}]
measure::report vcm_low_mv [expr {[tcl::mathfunc::max {*}[dict get $common 0]] * 1e3}]
measure::report vcm_high_mv [expr {[tcl::mathfunc::max {*}[dict get $common 1]] * 1e3}]
