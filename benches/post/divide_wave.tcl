source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set table [measure::read_table [file join $env(SIGNOFF_DIR) divide_wave.dat]]
set time [measure::column $table time]

# LAST PERIOD
# 250 Hz, ending at the last sample
set stop [lindex $time end]
set start [expr {$stop - 4e-3}]
lassign [measure::window divide_wave $time [measure::column $table divisor] $start $stop] window divisor
lassign [measure::window divide_wave $time [measure::column $table iout] $start $stop] window output

# 10 nA times 20 nA over the divisor at each instant
set worst [measure::quotient_error $divisor $output 200e-18]
measure::report wave_error_pct [expr {abs($worst)}]
measure::report wave_signed_pct $worst
