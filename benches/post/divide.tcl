source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
set table [measure::read_table [file join $env(SIGNOFF_DIR) divide.dat]]
set divisor [measure::column $table i-sweep]
if {[llength $divisor] != 3} {
    error "divide.dat holds [llength $divisor] divisors, expected 3"
}

# 10 nA times 20 nA over the divisor
set worst [measure::quotient_error $divisor [measure::column $table iout] 200e-18]
measure::report quotient_error_pct [expr {abs($worst)}]
measure::report quotient_signed_pct $worst
