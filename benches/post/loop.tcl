source [file join [file dirname [info script]] .. measure.tcl]

proc data {name} {
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $name.dat]]
}

# A fallback operating point leaves the bias unsettled under the return ratio.
measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]

# RETURN RATIO
set sign 1
set worst {}
foreach range {0 1} {
    foreach point {0 1 2} {
        set voltage [data tv_${range}_$point]
        set current [data ti_${range}_$point]
        set freqs [measure::column $voltage frequency]
        if {$freqs ne [measure::column $current frequency]} {
            error "loop: the two injections at range $range, point $point differ in frequency"
        }
        lassign [measure::double_injection \
            [measure::column $voltage re_tv] [measure::column $voltage im_tv] \
            [measure::column $current re_ti] [measure::column $current im_ti]] real imaginary
        if {[lindex $real 0] <= 0} {
            set sign -1
            continue
        }
        set margin [measure::phase_margin $freqs $real $imaginary]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
}
# A negative DC value is positive feedback, and no margin is reported for it.
measure::report return_sign $sign
if {$sign < 0} {
    puts "loop: positive feedback at DC in at least one operating point, so no phase margin is reported"
} else {
    measure::report phase_margin_deg $worst
}

