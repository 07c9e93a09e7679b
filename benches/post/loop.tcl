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
        set table [data ac_${range}_$point]
        set real [measure::column $table re_rr]
        if {[lindex $real 0] <= 0} {
            set sign -1
            continue
        }
        set margin [measure::phase_margin [measure::column $table frequency] \
            $real [measure::column $table im_rr]]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
}
measure::report return_sign $sign
if {$sign < 0} {
    error "return ratio negative at DC in at least one operating point"
}
measure::report phase_margin_deg $worst

