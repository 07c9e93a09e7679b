source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set table [measure::read_table [file join $env(SIGNOFF_DIR) bias_outputs.dat]]
lassign [measure::first_values $table {ib1 ib2 ib3 is isx i0 i0x supply ground}] ib1 ib2 ib3 is isx i0 i0x supply ground

# Full-scale outputs copy the reference one to one, I_0 and I_0' at 0.8.
set reference 5e-9
measure::report ib1_na [expr {$ib1 * 1e9}]
measure::report ib1_error_pct [expr {($ib1 / $reference - 1) * 100}]
measure::report ib2_ib3_error_pct [expr {($ib2 / $ib3 - 1) * 100}]
measure::report i0_error_pct [expr {($i0 / (0.8 * $reference) - 1) * 100}]

# The level generators return to ground, everything else through the loads.
measure::report supply_na [expr {$supply * 1e9}]
measure::report generators_na [expr {$ground * 1e9}]
