source [file join [file dirname [info script]] .. measure.tcl]

proc data {name} {
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $name.dat]]
}

# The AC runs and the transients all start from operating points, and a
# fallback one leaves the bias unsettled under the return ratio.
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
    error "positive feedback at DC in at least one operating point"
}
measure::report phase_margin_deg $worst

# SETTLING
# Residual of x over 1.9 to 2 ms, against the undisturbed run.
set residual 0
foreach range {0 1} {
    set reference [data tran_${range}_0]
    set time [measure::column $reference time]
    set settled [measure::mean $time [measure::column $reference vx] 1.9e-3 2e-3]
    foreach kick {-1 1} {
        set table [data tran_${range}_$kick]
        lassign [measure::window kick [measure::column $table time] [measure::column $table vx] 150e-6 200e-6] - held
        set start [expr {$kick < 0 ? [tcl::mathfunc::max {*}$held] : [tcl::mathfunc::min {*}$held]}]
        if {($kick < 0 && $start > 0.05) || ($kick > 0 && $start < $env(SIGNOFF_VDD) - 0.1)} {
            error "kick $kick in range $range held x only at $start V"
        }
        set final [measure::mean [measure::column $table time] [measure::column $table vx] 1.9e-3 2e-3]
        set residual [expr {max($residual, abs($final - $settled))}]
    }
}
measure::report settle_mv [expr {$residual * 1e3}]
