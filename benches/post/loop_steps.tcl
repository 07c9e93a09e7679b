source [file join [file dirname [info script]] .. measure.tcl]

proc data {name} {
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $name.dat]]
}

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]

# INPUT LOOPS
set worst 0.0
foreach range {0 1} {
    set table [data step_$range]
    set time [measure::column $table time]
    foreach gate {gate_in gate_1 gate_2 gate_3} {
        set values [measure::column $table $gate]
        set change [expr {[measure::mean $time $values 1.4e-3 1.5e-3] - [measure::mean $time $values 0.4e-3 0.5e-3]}]
        set drift [expr {[measure::mean $time $values 0.4e-3 0.5e-3] - [measure::mean $time $values 0.1e-3 0.2e-3]}]
        if {abs($drift) > 0.1 * abs($change)} {
            error "$gate in range $range still moves [expr {$drift * 1e3}] mV before its step"
        }
        set worst [expr {max($worst, [measure::overshoot $time $values 0.5e-3 1.5e-3])}]
    }
}
measure::report input_overshoot_pct $worst
