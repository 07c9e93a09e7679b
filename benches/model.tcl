source [file join [file dirname [info script]] measure.tcl]

# RUN SET-UP
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set"
    }
}
set root [pwd]
set decks [file join $root benches model]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $root circuit muldiv.spice] [file join $root model muldiv.sv] \
        [file join $root model muldiv_tb.sv]] {
    if {![file isfile $path]} {
        error "model: no file $path"
    }
}
cd $env(SIGNOFF_DIR)

set full_scale_in {0 4e-9 1 40e-9}
set full_scale_out {0 3.2e-9 1 32e-9}
set range_name {0 low 1 high}

# SIMULATION

# Writes the deck from its body under benches/model, with the corner's
# header, the cells and the parameters after its title line, runs it and
# checks its log.
proc simulate {name body parameters} {
    global decks root env
    set handle [open [file join $decks $body]]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines [split $text \n]

    set deck [list [lindex $lines 0] \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    dict for {key value} $parameters {
        lappend deck ".param $key=[format %.10g $value]"
    }
    lappend deck {*}[lrange $lines 1 end]
    set handle [open $name.sp w]
    puts $handle [join $deck \n]
    close $handle

    if {[catch {exec ngspice -b $name.sp >& $name.log}]} {
        error "model: ngspice failed on $name.sp (see $name.log)"
    }
    measure::require_clean_log $name.log
}

# Column of a table that must hold exactly count rows.
proc rows {path name count} {
    set values [measure::column [measure::read_table $path] $name]
    if {[llength $values] != $count} {
        error "model: $path holds [llength $values] rows of $name, expected $count"
    }
    return $values
}

proc value {path name} {
    lindex [rows $path $name 1] 0
}

# BLOCK RUNS
# Each block runs alone with ideal sources at the currents and node
# voltages that its neighbours set in the top: the bias cell, the OTA core
# at nominal tails for the levels of the tails, the tail chains, the
# output mirror, the input block and the core against a swept x, whose
# crossing places x, and the core again with the currents that the other
# blocks deliver.
foreach range {0 1} {
    set fs_in [dict get $full_scale_in $range]
    set fs_out [dict get $full_scale_out $range]
    set suffix [dict get $range_name $range]

    simulate bias_$suffix bias.sp [dict create range $range]
    foreach name {ib1 ib2 ib3 is isx i0 i0x vcm vbl pb} {
        set bias($name) [value bias.dat $name]
    }

    set guess [expr {$bias(vcm) + 0.22 + 0.07 * $range}]
    simulate balance_$suffix core.sp [dict create range $range vcm $bias(vcm) \
        t1 $bias(ib1) t2_mid $bias(ib2) t2_half $fs_in t3 $bias(ib3) \
        ix_mid 0 ix_half $fs_in vsum_mid $bias(vcm) vsum_half 0 \
        tail1_guess $guess tail2_guess $guess tail3_guess $guess x_guess $bias(vcm)]
    set core [dict create range $range vcm $bias(vcm)]
    foreach node {tail1 tail2 tail3 x} {
        dict set core ${node}_guess [value core_op.dat $node]
    }
    # Rows step I_in1 inside I_in2: (-, -), (+, -), (-, +), (+, +).
    lassign [rows core_dc.dat tail2 4] level1 level2 level3 level4
    set tail_minus [expr {($level1 + $level2) / 2}]
    set tail_plus [expr {($level3 + $level4) / 2}]

    simulate tails_$suffix tails.sp [dict create range $range fs_in $fs_in \
        ib1 $bias(ib1) ib2 $bias(ib2) ib3 $bias(ib3) vbl $bias(vbl) pb $bias(pb) \
        vt1 [dict get $core tail1_guess] vt3 [dict get $core tail3_guess] \
        vt2_mid [expr {($tail_plus + $tail_minus) / 2}] vt2_half [expr {($tail_plus - $tail_minus) / 2}]]
    lassign [rows tails_dc.dat tail1 3] - t1
    lassign [rows tails_dc.dat tail3 3] - t3
    set t2 [rows tails_dc.dat tail2 3]
    set chain1_gain [expr {$t1 / $bias(ib1)}]
    set chain2_gain [measure::slope [list -$fs_in 0 $fs_in] $t2]

    # The most that OTA2 and OTA3 push into sum, with T2 at full scale.
    simulate outsum_$suffix outsum.sp [dict create range $range fs_out $fs_out \
        i0 $bias(i0) i0x $bias(i0x) sum_max [expr {[lindex $t2 2] + $t3}]]
    set output [rows outsum_dc.dat iout 5]
    set output_gain [expr {-[measure::slope [list -$fs_out 0 $fs_out] [lrange $output 0 2]]}]
    set out_min [lindex $output 3]
    set out_max [lindex $output 4]
    lassign [rows outsum_dc.dat sum 5] sum_minus sum_mid sum_plus

    # X
    # The copy into x leaves saturation as x falls, and near full scale of
    # the high range OTA1 runs out of tail, so x sits where the copy's
    # curve meets the current that the core returns, not at a level that
    # either block sets alone.
    set sweep [dict create x_start [expr {$bias(vcm) + 0.15}] x_stop 0.02 x_step -0.002]
    simulate input_$suffix input.sp [dict merge $sweep [dict create range $range \
        fs_in $fs_in is $bias(is) vcm $bias(vcm) vbl $bias(vbl) pb $bias(pb)]]
    simulate xload_$suffix xload.sp [dict merge $sweep $core [dict create \
        t1 $t1 t2 [lindex $t2 1] t3 $t3 vsum $sum_mid]]
    set table [measure::read_table xload.dat]
    set x [measure::column $table v-sweep]
    set returned [measure::column $table returned]
    set copy [rows input_dc.dat copy [expr {2 * [llength $x]}]]
    foreach side {minus plus} half [list [lrange $copy 0 [llength $x]-1] [lrange $copy [llength $x] end]] {
        set demand [lmap value $half {expr {$value - $bias(isx)}}]
        set x_$side [measure::crossing $x $demand $returned]
        set drive_$side [measure::interpolate [lreverse $x] [lreverse $demand] [set x_$side]]
    }
    set input_gain [expr {($drive_plus - $drive_minus) / (2 * $fs_in)}]

    simulate core_$suffix core.sp [dict merge $core [dict create t1 $t1 t3 $t3 \
        t2_mid [expr {([lindex $t2 2] + [lindex $t2 0]) / 2}] \
        t2_half [expr {([lindex $t2 2] - [lindex $t2 0]) / 2}] \
        ix_mid [expr {($drive_plus + $drive_minus) / 2}] \
        ix_half [expr {($drive_plus - $drive_minus) / 2}] \
        vsum_mid [expr {($sum_minus + $sum_plus) / 2}] \
        vsum_half [expr {($sum_minus - $sum_plus) / 2}]]]
    set points {}
    foreach x [list $drive_minus $drive_plus $drive_minus $drive_plus] \
            tail [list [lindex $t2 0] [lindex $t2 0] [lindex $t2 2] [lindex $t2 2]] \
            value [rows core_dc.dat sum 4] {
        lappend points [list $x $tail $value]
    }
    set core_gain [expr {-$t1 * [measure::bilinear $points]}]

    set gain($range) [expr {$output_gain * $core_gain * $input_gain * $chain2_gain / $chain1_gain}]
    set minimum($range) $out_min
    set maximum($range) $out_max
    set divisor($range) $bias(ib1)

    # POLE
    # The iin1 path (input block, OTA1 into OTA2 and OTA3, outsum) and the
    # iin2 path (chain 2, OTA2, outsum) in cascade; the slower sets the pole.
    set frequency [measure::column [measure::read_table outsum_ac.dat] frequency]
    foreach name {input tails core_in1 core_in2 outsum} {
        set magnitude($name) [measure::column [measure::read_table ${name}_ac.dat] transfer]
    }
    set in1_hz [measure::corner_frequency $frequency \
        [measure::cascade $magnitude(input) $magnitude(core_in1) $magnitude(outsum)]]
    set in2_hz [measure::corner_frequency $frequency \
        [measure::cascade $magnitude(tails) $magnitude(core_in2) $magnitude(outsum)]]
    set pole($range) [expr {min($in1_hz, $in2_hz)}]

    foreach {name value} [list input_gain $input_gain chain1_gain $chain1_gain \
            chain2_gain $chain2_gain chain3_gain [expr {$t3 / $bias(ib3)}] \
            core_gain $core_gain output_gain $output_gain x_minus $x_minus x_plus $x_plus \
            x_drive_minus $drive_minus x_drive_plus $drive_plus \
            in1_path_hz $in1_hz in2_path_hz $in2_hz] {
        measure::report ${name}_$suffix $value
    }
}

# TRANSISTORS
# The whole macro at (+-FS, +-FS) of each range, in the order of the points
# file below.
set quadrants {pp 1 1 pn 1 -1 np -1 1 nn -1 -1}
set transistors {}
set model_points {}
foreach range {0 1} {
    set fs_in [dict get $full_scale_in $range]
    set suffix [dict get $range_name $range]
    simulate top_$suffix top.sp [dict create range $range fs_in $fs_in]
    foreach {name sign1 sign2} $quadrants {
        set path top_$name.dat
        set table [measure::read_table $path]
        set first [measure::column $table i-sweep]
        if {[llength $first] != 6 || abs([lindex $first end] - $sign1 * $fs_in) > 1e-3 * $fs_in} {
            error "model: $path does not end at the full-scale point"
        }
        lappend transistors [lindex [measure::column $table iout] end]
        lappend model_points [list $range [expr {$sign1 * $fs_in}] [expr {$sign2 * $fs_in}]]
        set x_top($name) [lindex [measure::column $table x] end]
        file rename -force $path top_${suffix}_$name.dat
    }
    # x of the top beside the crossing of the block runs, with I_in2 at +FS
    measure::report top_x_minus_$suffix $x_top(np)
    measure::report top_x_plus_$suffix $x_top(pp)
}

# MODEL
# Every figure reaches the testbench as a parameter override, so a missing
# one stops the elaboration.
set step_s 1e-6
set overrides {}
foreach range {0 1} {
    set suffix [dict get $range_name $range]
    dict set overrides gain_$suffix $gain($range)
    dict set overrides pole_${suffix}_hz $pole($range)
    dict set overrides out_min_$suffix $minimum($range)
    dict set overrides out_max_$suffix $maximum($range)
    dict set overrides ib1_$suffix $divisor($range)
}
dict set overrides step_s $step_s
set options {}
dict for {name value} $overrides {
    lappend options -Pmuldiv_tb.$name=[format %.10g $value]
    measure::report $name $value
}
if {[catch {exec iverilog -g2012 -s muldiv_tb {*}$options -o muldiv.vvp \
        [file join $root model muldiv.sv] [file join $root model muldiv_tb.sv] >& iverilog.log}]} {
    error "model: iverilog failed (see iverilog.log)"
}

proc model_run {name arguments} {
    if {[catch {exec vvp -n muldiv.vvp {*}$arguments +out=$name.dat >& $name.log}]} {
        error "model: vvp failed on $name (see $name.log)"
    }
    if {![file isfile $name.dat]} {
        error "model: vvp wrote no $name.dat"
    }
}

# FULL-SCALE AGREEMENT
# Twenty time constants of the slower pole settle every point.
set handle [open model_points.txt w]
foreach point $model_points {
    puts $handle [join $point " "]
}
close $handle
set settle_s [expr {20 / (2 * acos(-1) * min($pole(0), $pole(1)))}]
model_run model_points [list +mode=points +points=model_points.txt +settle_s=$settle_s]
set model [rows model_points.dat iout 8]

set worst 0.0
foreach range {0 1} {
    set first [expr {4 * $range}]
    set last [expr {$first + 3}]
    set difference [measure::agreement [lrange $model $first $last] \
        [lrange $transistors $first $last] [dict get $full_scale_out $range]]
    set floor [measure::gain_floor \
        [lmap point [lrange $model_points $first $last] {
            expr {[lindex $point 1] * [lindex $point 2] / $divisor($range)}
        }] [lrange $transistors $first $last] [dict get $full_scale_out $range]]
    set suffix [dict get $range_name $range]
    measure::report fullscale_${suffix}_pct $difference
    measure::report gain_floor_${suffix}_pct $floor
    set worst [expr {max($worst, abs($difference))}]
}
foreach point $model_points current $transistors {
    lassign $point range first second
    set suffix [dict get $range_name $range]
    set name [expr {$first > 0 ? "p" : "n"}][expr {$second > 0 ? "p" : "n"}]
    measure::report transistors_${suffix}_${name} $current
}
measure::report fullscale_error_pct $worst

# DIVIDE CASE
# High range, 10 nA times 20 nA over a 250 Hz triangle from 40 to 60 nA.
# The first period lets the pole settle, the second is judged.
model_run divide [list +mode=triangle +range=1 +iin1=10e-9 +iin2=20e-9 \
    +ib1_min=40e-9 +ib1_max=60e-9 +frequency=250 +duration_s=8e-3 +record_s=4e-3 \
    +sample_every=1]
set table [measure::read_table divide.dat]
set divisors [measure::column $table ib1]
if {[llength $divisors] < 4000} {
    error "model: divide.dat holds [llength $divisors] samples, expected a full period"
}
set worst [measure::quotient_error $divisors [measure::column $table iout] 200e-18]
measure::report divide_error_pct [expr {abs($worst)}]
measure::report divide_signed_pct $worst
