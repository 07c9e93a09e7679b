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

# A block's seeds from the top's: the mapping pairs a node of the top with
# the block's name for it, and a name ending in a dot renames every node
# under that prefix. Nodes that it does not name are left out.
proc seeds::rename {voltages mapping} {
    if {[llength $mapping] % 2} {
        error "seeds: mapping \"$mapping\" does not pair its names"
    }
    set renamed [dict create]
    dict for {node value} $voltages {
        foreach {from to} $mapping {
            if {[string index $from end] eq "."} {
                if {[string first $from $node] != 0} {
                    continue
                }
                dict set renamed $to[string range $node [string length $from] end] $value
            } elseif {$node eq $from} {
                dict set renamed $to $value
            } else {
                continue
            }
            break
        }
    }
    if {![dict size $renamed]} {
        error "seeds: no seed matches the mapping \"$mapping\""
    }
    return $renamed
}

# DECKS

# A deck body with $ROOT replaced by the project folder.
proc seeds::text {path root} {
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return [string map [list {$ROOT} $root] $text]
}

# Writes NAME.sp: the title line of TEXT, the corner and the cells, then
# TEXT without its .end and, unless KEEP is set, without its .control
# section, then LINES.
proc seeds::write_deck {name text lines {keep 0}} {
    global env
    set all [split $text \n]
    set out [list [lindex $all 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set control 0
    foreach line [lrange $all 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".control"} {
            set control 1
        }
        if {($keep || !$control) && $word ne ".end"} {
            lappend out $line
        }
        if {$word eq ".endc"} {
            set control 0
        }
    }
    set handle [open $name.sp w]
    puts $handle [join [concat $out $lines [list .end]] \n]
    close $handle
}

# Runs NAME.sp into NAME.log and tells how its operating point was
# reached: dc, fallback (a transient) or failed, which includes any error.
proc seeds::simulate {name} {
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    if {$status && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "seeds: ngspice did not run on $name.sp: $message"
    }
    set handle [open $name.log]
    set text [::read $handle]
    close $handle
    set pattern {^\s*error|aborted|doanalyses|too small|could not|trouble with}
    if {$status || [regexp -line -nocase "^.*($pattern).*\$" $text]} {
        return failed
    }
    if {[measure::transient_fallback $name.log]} {
        return fallback
    }
    return dc
}

proc seeds::require {name outcomes} {
    set outcome [simulate $name]
    if {$outcome ni $outcomes} {
        error "seeds: $name.sp ended $outcome (see $name.log)"
    }
}

# SOLVING
# The top at zero input in each of RANGES, at the run's own corner, from
# benches/seed.sp under ROOT, in the current folder.
proc seeds::solve {root ranges} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "seeds: $name is not set"
        }
    }
    set seed_text [text [file join $root benches seed.sp] $root]

    # Low range: a plain operating point where it converges; otherwise the
    # transient from the fallback point, with a 1 us step, which settles the
    # 24 pF master node by about 1.6 ms at slow_cold. Larger steps stopped at
    # the pins' start-up.
    set seeds [dict create]
    write_deck seed_low_op $seed_text {.control {set num_threads=1} op {wrnodev seed_low.ic} .endc}
    if {[simulate seed_low_op] ne "dc"} {
        write_deck seed_low_settle $seed_text {.control {set num_threads=1} {tran 1u 2m 0 1u} {wrnodev seed_low.ic} .endc}
        require seed_low_settle {dc fallback}
    }
    dict set seeds 0 [read seed_low.ic]

    # High range: the operating point from the low-range seed, with the range
    # inverter's output and the off master units' drain moved to their
    # high-range levels. Where even that fails, a transient from the
    # low-range seed with the range pin ramped up settles it.
    if {1 in $ranges} {
        if {![info exists env(SIGNOFF_VDD)] || ![measure::number $env(SIGNOFF_VDD)]} {
            error "seeds: SIGNOFF_VDD is not a number"
        }
        set low [dict get $seeds 0]
        set high_text [regsub -line {^\.param range=0$} $seed_text {.param range=1}]
        set high_text [regsub -line {^\.include .*/benches/nodeset\.sp$} $high_text {}]
        set moved [dict remove $low xdut.xbias.hs]
        dict set moved xdut.lo 0
        dict set moved xdut.xbias.nsw $env(SIGNOFF_VDD)
        write_deck seed_high_op $high_text [concat [nodesets [dict create 0 $moved] {}] \
            {.control {set num_threads=1} op {wrnodev seed_high.ic} .endc}]
        if {[simulate seed_high_op] ne "dc"} {
            set ramp "alter @vrange\[pwl\] = \[ 0 0 20u 0 70u $env(SIGNOFF_VDD) \]"
            set ramp_text [regsub -line {^\.include .*/benches/nodeset\.sp$} $seed_text {}]
            write_deck seed_high_ramp $ramp_text [concat [nodesets [dict create 0 $low] {}] \
                [list .control "set num_threads=1" $ramp "tran 1u 1m 0 1u" "wrnodev seed_high.ic" .endc]]
            require seed_high_ramp dc
        }
        dict set seeds 1 [read seed_high.ic]
    }
    if {$ranges eq {1}} {
        set seeds [dict create 1 [dict get $seeds 1]]
    } elseif {$ranges eq {0}} {
        set seeds [dict create 0 [dict get $seeds 0]]
    }
    return $seeds
}

package provide seeds 1.0
