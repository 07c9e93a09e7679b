source [file join [file dirname [info script]] .. measure.tcl]

# USAGE: grid.tcl STEP DIVISOR FULL_SCALE (amperes)
lassign $argv step divisor full_scale
measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]

# QUADRANTS
# Each sweep steps iin1 inside iin2 from zero outward, five points each.
set in1 {}
set in2 {}
set output {}
foreach {name sign1 sign2} {pp 1 1 pn 1 -1 np -1 1 nn -1 -1} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) grid_$name.dat]]
    set first [measure::column $table i-sweep]
    set current [measure::column $table iout]
    if {[llength $current] != 25} {
        error "quadrant $name has [llength $current] points, expected 25"
    }
    for {set index 0} {$index < 25} {incr index} {
        set expected1 [expr {$sign1 * ($index % 5) * $step}]
        if {abs([lindex $first $index] - $expected1) > 1e-3 * $step} {
            error "quadrant $name point $index is at [lindex $first $index], expected $expected1"
        }
        lappend in1 $expected1
        lappend in2 [expr {$sign2 * ($index / 5) * $step}]
        lappend output [lindex $current $index]
    }
}

# The row bounds the worst magnitude; the signed worst is printed beside it.
set worst [measure::grid_error $in1 $in2 $output $divisor $full_scale]
measure::report error_pct [expr {abs($worst)}]
measure::report error_signed_pct $worst
