source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) quiescent.dat]]
set current [measure::mean [measure::column $table time] [measure::column $table supply] 2e-3 4e-3]
measure::report supply_na [expr {$current * 1e9}]
measure::report power_nw [expr {$current * $env(SIGNOFF_VDD) * 1e9}]
