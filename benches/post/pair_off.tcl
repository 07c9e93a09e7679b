source [file join [file dirname [info script]] .. measure.tcl]

set folder $env(SIGNOFF_DIR)
measure::require_dc_operating_points [file join $folder run.log]

proc read_text {path} {
    if {![file isfile $path]} {
        error "pair_off: no such file \"$path\""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# OTA DEVICES
# Drain, gate, source and body nets of every MOS device in the ota cell
# that was simulated, schematic or extracted, by lower-case instance name.
proc devices {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set inside 0
    set devices [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq "ota"} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first] && [string match sg13_lv_?mos [lindex $fields 5]]} {
            dict set devices $first [lrange $fields 1 4]
        }
    }
    if {![dict size $devices]} {
        error "pair_off: no ota devices in $path"
    }
    return $devices
}

# TERMINAL CURRENTS
# The deck prints one marker line per case, then ngspice's device listing
# in blocks of a few columns: a device line, then one line per parameter.
proc cases {path} {
    set cases {}
    set selected ""
    set names {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^pair_off case range (\S+)} $line -> range]} {
            if {$selected ne ""} {
                lappend cases $selected $currents
            }
            set selected $range
            set currents [dict create]
            set names {}
        } elseif {$selected eq ""} {
            continue
        } elseif {[regexp {^\s*device\s+(.*)$} $line -> list]} {
            set names {}
            foreach name [regexp -all -inline {\S+} $list] {
                lappend names [expr {[regexp {^n\.xdut\.([^.]+)\.} $name -> instance] ? $instance : ""}]
            }
        } elseif {[regexp {^\s*(ige|ibe|ide|ise)\s+(.*)$} $line -> parameter list]} {
            foreach name $names value [regexp -all -inline {\S+} $list] {
                if {$name eq ""} {
                    continue
                }
                if {![measure::number $value]} {
                    error "pair_off: $parameter of $name is \"$value\""
                }
                dict set currents $name $parameter [scan $value %g]
            }
        }
    }
    if {$selected ne ""} {
        lappend cases $selected $currents
    }
    return $cases
}

# Current out of a device terminal into a net, or 0 where the device does
# not touch it there.
proc terminal {currents name nets net} {
    lassign $nets drain gate source body
    set total 0.0
    if {$drain eq $net} {
        set total [expr {$total + [dict get $currents $name ide]}]
    }
    if {$source eq $net} {
        set total [expr {$total + [dict get $currents $name ise]}]
    }
    return $total
}

# DESELECTED PAIR
# In the low range the high pair is off, and its source and drains (sh,
# dh1, dh2) float together; in the high range the low pair's do.
set devices [devices [file join $folder cells.spice]]
set draws [dict create 0 {} 1 {}]
set inner [dict create 0 {} 1 {}]
foreach {selected currents} [cases [file join $folder run.log]] {
    set range [expr {round($selected)}]
    set island [lindex {{sh dh1 dh2} {sl dl1 dl2}} $range]
    set draw 0.0
    set injected 0.0
    set found 0
    dict for {name nets} $devices {
        lassign $nets drain gate source body
        if {$drain ni $island && $source ni $island} {
            continue
        }
        if {![dict exists $currents $name]} {
            error "pair_off: no currents for $name in range $range"
        }
        if {$gate eq "inn" && $body eq "inn" && $drain in $island && $source in $island} {
            set draw [expr {$draw - [dict get $currents $name ige] - [dict get $currents $name ibe]}]
            incr found
        }
        set draw [expr {$draw - [terminal $currents $name $nets out]}]
        set injected [expr {$injected + [terminal $currents $name $nets n1]}]
    }
    if {!$found} {
        error "pair_off: no deselected device on x in range $range"
    }
    dict lappend draws $range $draw
    dict lappend inner $range $injected
}

# WORST DRAW BY RANGE
# The low-range figure is the draw of the high pair, switched off.
foreach range {0 1} name {low high} {
    if {![llength [dict get $draws $range]]} {
        error "pair_off: no case in the $name range"
    }
    set x($range) [expr {abs([measure::worst_signed [dict get $draws $range]]) * 1e12}]
    measure::report off_x_${name}_pa $x($range)
    measure::report off_n1_${name}_pa [expr {[measure::worst_signed [dict get $inner $range]] * 1e12}]
}
measure::report off_x_pa [expr {max($x(0), $x(1))}]
