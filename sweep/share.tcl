#!/usr/bin/env tclsh
# USAGE: share.tcl RUN_FOLDER BENCH FIGURE SAMPLES CELL...
# Share of each cell in the mismatch spread of one figure. RUN_FOLDER is a
# signoff sim run with --samples; its first sample's deck is rerun for
# seeds 1 to SAMPLES with the kit's mismatch switched off (mm_ok=0) in
# every device outside one cell, once for each CELL. Prints the mean and
# sigma of FIGURE for each. Outside CI: it runs ngspice directly.

source [file join [file dirname [info script]] .. benches measure.tcl]

lassign $argv folder bench figure count
set cells [lrange $argv 4 end]
if {![llength $cells] || ![string is integer -strict $count] || $count < 2} {
    error "usage: share.tcl RUN_FOLDER BENCH FIGURE SAMPLES CELL..."
}
set source [lindex [lsort -dictionary [glob -directory [file join $folder spec $bench] *_sample_*]] 0]
set init [file join $folder spice .spiceinit]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set deck [slurp [file join $source run.sp]]
set netlist [slurp [file join $source cells.spice]]
if {![regexp {seed=\d+} $deck]} {
    error "no seed option in [file join $source run.sp]"
}

foreach keep $cells {
    set work [file join $folder share $keep]
    file mkdir $work
    file copy -force $init $work
    # Every kit device outside the kept cell loses its mismatch.
    set lines {}
    set current ""
    foreach line [split $netlist \n] {
        regexp {^\.subckt\s+(\S+)} $line -> current
        if {$current ne $keep && [regexp -nocase {^x\S*\s.*\ssg13_lv_[np]mos\s} $line]} {
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    spit [file join $work cells.spice] [join $lines \n]
    set values {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        spit [file join $work run.sp] [regsub {seed=\d+} $deck seed=$seed]
        set log [exec sh -c "cd $work && ngspice -b run.sp 2>&1"]
        if {![regexp -line "^$figure = (\\S+)\$" $log -> value]} {
            error "seed $seed with only $keep mismatched printed no $figure"
        }
        lappend values $value
    }
    lassign [measure::statistics $values] mean sigma
    puts [format "%s %s, mismatch in %s alone: %d seeds, mean %.3g, sigma %.3g" \
        $bench $figure $keep $count $mean $sigma]
}
