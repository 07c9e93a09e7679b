source [file join [file dirname [info script]] .. measure.tcl]

# An AC run from a transient-fallback operating point gives a corner of an
# unsettled bias, so it is refused.
measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]

foreach input {in1 in2} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) $input.dat]]
    set corner [measure::corner_frequency [measure::column $table frequency] \
        [measure::column $table magnitude]]
    measure::report ${input}_khz [expr {$corner / 1e3}]
}
