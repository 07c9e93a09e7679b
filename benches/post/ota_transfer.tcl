source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set table [measure::read_table [file join $env(SIGNOFF_DIR) ota_transfer.dat]]
lassign [measure::first_values $table {tail out diode}] tail out diode

# A balanced pair with matched loads returns no current.
measure::report tail_na [expr {$tail * 1e9}]
measure::report out_offset_pct [expr {$out / $tail * 100}]
measure::report diode_mv [expr {$diode * 1e3}]
