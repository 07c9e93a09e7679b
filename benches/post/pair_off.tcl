source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set files [lsort -dictionary [glob -nocomplain -directory $env(SIGNOFF_DIR) pair_off_*.dat]]
if {![llength $files]} {
    error "pair_off: no pair_off_*.dat in $env(SIGNOFF_DIR)"
}

# WORST DRAW BY RANGE
set draws [dict create 0 {} 1 {}]
set inner [dict create 0 {} 1 {}]
foreach path $files {
    set table [measure::read_table $path]
    lassign [measure::first_values $table {selected draw n1}] selected draw n1
    set range [expr {round($selected)}]
    if {$range ni {0 1}} {
        error "pair_off: $path has selected range $selected"
    }
    dict lappend draws $range $draw
    dict lappend inner $range $n1
}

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
