namespace eval seeds {}

# Node voltages from a wrnodev file, without the nodes that sources drive.
proc seeds::read {path} {
    if {![file isfile $path]} {
        error "seeds: no seed file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set voltages [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "seeds: $path gives node $node the value \"$value\""
        }
        if {$node ni {vdd rdrive range iout}} {
            dict set voltages $node $value
        }
    }
    if {[dict size $voltages] < 100} {
        error "seeds: $path holds [dict size $voltages] node voltages"
    }
    return $voltages
}

# .nodeset lines from a dictionary of seeds by range (0, 1 or both), with
# PREFIX taken off every node name. With both ranges each guess follows the
# deck's range parameter.
proc seeds::nodesets {seeds prefix} {
    set ranges [lsort [dict keys $seeds]]
    if {$ranges ni {0 1 {0 1}}} {
        error "seeds: seeds for ranges \"$ranges\""
    }
    set first [dict get $seeds [lindex $ranges 0]]
    set lines {}
    dict for {node value} $first {
        set name $node
        if {$prefix ne "" && [string first $prefix $node] == 0} {
            set name [string range $node [string length $prefix] end]
        }
        if {[llength $ranges] == 1} {
            lappend lines ".nodeset v($name)=[format %.6g $value]"
            continue
        }
        if {![dict exists $seeds 1 $node]} {
            error "seeds: node $node has no high-range seed"
        }
        set high [dict get $seeds 1 $node]
        lappend lines ".nodeset v($name)={range < 0.5 ? [format %.6g $value] : [format %.6g $high]}"
    }
    return $lines
}

package provide seeds 1.0
