source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set table [measure::read_table [file join $env(SIGNOFF_DIR) tails_chains.dat]]
lassign [measure::first_values $table {tail1 tail2 tail3}] tail1 tail2 tail3

measure::report tail1_na [expr {$tail1 * 1e9}]
measure::report tail2_na [expr {$tail2 * 1e9}]
measure::report tail3_na [expr {$tail3 * 1e9}]
measure::report tail3_tail2_error_pct [expr {($tail3 / $tail2 - 1) * 100}]
measure::report tail1_tail2_error_pct [expr {($tail1 / $tail2 - 1) * 100}]
