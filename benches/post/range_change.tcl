source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set table [measure::read_table [file join $env(SIGNOFF_DIR) range_change.dat]]
set static [measure::read_table [file join $env(SIGNOFF_DIR) range_change_static.dat]]
lassign [measure::first_values $static {low_static high_static}] low_static high_static
set low_static [measure::scalar range_change "low-range operating point" $low_static]
set high_static [measure::scalar range_change "high-range operating point" $high_static]
set times [measure::column $table time]
set iout [measure::column $table iout]

# SETTLED LEVELS
# Last 0.2 ms before each edge and before the end.
set low [measure::mean $times $iout 1.8e-3 2e-3]
set high [measure::mean $times $iout 3.8e-3 4e-3]
set back [measure::mean $times $iout 5.8e-3 6e-3]
measure::report low_na [expr {$low * 1e9}]
measure::report high_na [expr {$high * 1e9}]
measure::report back_na [expr {$back * 1e9}]

# AGAINST THE OPERATING POINTS
# In percent of each range's full scale; the low range counts the worse of
# its two visits.
set high_error [expr {abs($high - $high_static) / 32e-9 * 100}]
set low_error [expr {max(abs($low - $low_static), abs($back - $low_static)) / 3.2e-9 * 100}]
measure::report high_error_pct $high_error
measure::report low_error_pct $low_error
measure::report settled_error_pct [expr {max($high_error, $low_error)}]
