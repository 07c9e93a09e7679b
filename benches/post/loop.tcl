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
# A negative DC value leaves the margin unjudged: with a pole of the open
# loop in the right half plane, the margin alone says nothing of stability.
measure::report return_sign $sign
if {$sign < 0} {
    puts "loop: return ratio negative at DC in at least one operating point, so no phase margin is reported"
} else {
    measure::report phase_margin_deg $worst
}

