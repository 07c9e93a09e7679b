#!/usr/bin/env tclsh
# USAGE: mismatch.tcl RUN_FOLDER BENCH CORNER FIGURE...
# Mean and sigma of each figure over the mismatch samples that signoff sim
# left in RUN_FOLDER. A sample without the figure is counted and named.

source [file join [file dirname [info script]] .. benches measure.tcl]

lassign $argv folder bench corner
set figures [lrange $argv 3 end]
if {![llength $figures]} {
    error "usage: mismatch.tcl RUN_FOLDER BENCH CORNER FIGURE..."
}
set samples [glob -nocomplain -directory [file join $folder spec $bench] ${corner}_sample_*]
if {![llength $samples]} {
    error "no samples of $bench at $corner under $folder"
}

foreach figure $figures {
    set values {}
    set missing {}
    foreach sample [lsort -dictionary $samples] {
        set text ""
        foreach log {run.log post.log} {
            set path [file join $sample $log]
            if {[file isfile $path]} {
                set handle [open $path]
                append text [read $handle]
                close $handle
            }
        }
        if {[regexp -line "^$figure = (\\S+)\$" $text -> value]} {
            lappend values $value
        } else {
            lappend missing [file tail $sample]
        }
    }
    lassign [measure::statistics $values] mean sigma
    puts [format "%s %s: %d samples, mean %.4g, sigma %.4g, %d without a figure %s" \
        $bench $figure [llength $values] $mean $sigma [llength $missing] $missing]
}
