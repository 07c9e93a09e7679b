source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]

# A balanced pair with matched loads returns no current. The low-range
# figures keep their names, which the cell's row reads.
foreach file {ota_transfer ota_transfer_high} suffix {"" _high} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) $file.dat]]
    lassign [measure::first_values $table {tail out diode}] tail out diode
    measure::report tail${suffix}_na [expr {$tail * 1e9}]
    measure::report out_offset${suffix}_pct [expr {$out / $tail * 100}]
    measure::report diode${suffix}_mv [expr {$diode * 1e3}]
}
