source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) ripple.dat]]
set frequency [measure::column $table frequency]
set magnitude [measure::column $table magnitude]
measure::report out_10k_pa [expr {[measure::at $frequency $magnitude 10e3] * 1e12}]
measure::report out_100k_pa [expr {[measure::at $frequency $magnitude 100e3] * 1e12}]
