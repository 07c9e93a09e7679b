source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) noref.dat]]
lassign [measure::first_values $table {iout supply pin1 pin2}] output supply pin1 pin2
measure::report iout_na [expr {$output * 1e9}]
measure::report supply_na [expr {$supply * 1e9}]
measure::report pin_iin1_mv [expr {$pin1 * 1e3}]
measure::report pin_iin2_mv [expr {$pin2 * 1e3}]

# A transient fallback is printed as 0 rather than refused, so the figures
# above still show what that operating point gave.
set fallback [measure::transient_fallback [file join $env(SIGNOFF_DIR) run.log]]
measure::report dc_operating_point [expr {!$fallback}]
