source [file join [file dirname [info script]] .. measure.tcl]

measure::require_dc_operating_points [file join $env(SIGNOFF_DIR) run.log]
if {![info exists env(SIGNOFF_VDD)] || ![measure::number $env(SIGNOFF_VDD)]} {
    error "settle: SIGNOFF_VDD is not a number"
}

# RESIDUAL
# x over 1.9 to 2 ms against its operating point, which the transient starts
# from before the pull sets in.
set residual 0
foreach kick {-1 1} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) tran_$kick.dat]]
    set time [measure::column $table time]
    set x [measure::column $table vx]
    lassign [measure::window kick $time $x 150e-6 200e-6] - held
    set start [expr {$kick < 0 ? [tcl::mathfunc::max {*}$held] : [tcl::mathfunc::min {*}$held]}]
    if {($kick < 0 && $start > 0.05) || ($kick > 0 && $start < $env(SIGNOFF_VDD) - 0.1)} {
        error "settle: the pull to [expr {$kick < 0 ? {ground} : {the rail}}] held x only at $start V"
    }
    set final [measure::mean $time $x 1.9e-3 2e-3]
    set residual [expr {max($residual, abs($final - [lindex $x 0]))}]
}
measure::report settle_mv [expr {$residual * 1e3}]
