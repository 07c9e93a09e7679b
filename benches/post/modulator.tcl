source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) modulator.dat]]
set time [measure::column $table time]
set output [measure::column $table iout]

# IDEAL PRODUCT
# 3 sin(50) * 3 sin(1000) / 5 nA = 0.9 cos(950) - 0.9 cos(1050) nA
set terms {{950 0.9e-9 0} {1050 -0.9e-9 0} {50 0 0} {1000 0 0}}
measure::report error_pct [measure::phasor_error $time $output 20e-3 40e-3 3.2e-9 $terms]
