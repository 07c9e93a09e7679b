source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] seeds.tcl]

# RUN SET-UP
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set"
    }
}
set root [pwd]
set decks [file join $root benches model]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $root circuit muldiv.spice] [file join $root benches seed.sp] \
        [file join $root model muldiv.sv] \
        [file join $root model muldiv_tb.sv]] {
    if {![file isfile $path]} {
        error "model: no file $path"
    }
}
cd $env(SIGNOFF_DIR)

set full_scale_in {0 4e-9 1 40e-9}
set full_scale_out {0 3.2e-9 1 32e-9}
set range_name {0 low 1 high}

# SEEDS
# Every block run and the top start from the top's own operating point at
# zero input, solved at the run's corner in each range. Each block's nodes
# take the seeds of the instance that it stands for in the top. Nodes that
# a block deck drives from a voltage source are left out, because a guess
# there leaves the source's current undetermined.
set seeds [seeds::solve $root {0 1}]
set mapping(top) {xdut. xdut. iin1 iin1 iin2 iin2 ib1 ib1 iref iref}
set mapping(bias) {xdut.xbias. xdut. iref iref xdut.vcm vcm xdut.vbl vbl xdut.lo lo}
set mapping(tails) {xdut.xtails. xdut. ib1 in1 iin2 in2 xdut.ib3 in3}
set mapping(input) {xdut.xinput. xdut. iin1 pin}
set mapping(xload) {xdut.xota1. xota1. xdut.xota2. xota2. xdut.xota3. xota3.
    xdut.tail1 tail1 xdut.tail2 tail2 xdut.tail3 tail3}
set mapping(core) [concat $mapping(xload) {xdut.x x}]
set mapping(outsum) {xdut.xoutsum. xdut. xdut.sum sum}

# Writes seed_NAME.sp, the .nodeset lines of one block in one range, with
# the nodes of GUESSES set to their own values.
proc seed {name block range {guesses {}}} {
    global seeds mapping
    set voltages [dict merge [seeds::rename [dict get $seeds $range] $mapping($block)] $guesses]
    set path [file join [pwd] seed_$name.sp]
    set handle [open $path w]
    puts $handle [join [seeds::nodesets [dict create $range $voltages] {}] \n]
    close $handle
    return $path
}

# SIMULATION

# Writes the deck from its body under benches/model, with the corner's
# header, the cells and the parameters after its title line, and with the
# seed file in place of $SEED, runs it and checks its log.
proc simulate {name body parameters seed} {
    global decks root env
    set handle [open [file join $decks $body]]
    set text [read $handle]
    close $handle
    if {[string first {.include $SEED} $text] < 0} {
        error "model: $body does not include its seed"
    }
    set text [string map [list {$ROOT} $root {$SEED} $seed] $text]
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

# sum where outsum puts it for each current that the core delivers into it.
proc sum_levels {curve_current curve_sum delivered} {
    global bias
    lmap current $delivered {
        set current [expr {$bias(i0) + $current}]
        if {$current < [lindex $curve_current 0] || $current > [lindex $curve_current end]} {
            error "model: $current A into sum lies past the outsum curve"
        }
        measure::interpolate $curve_current $curve_sum $current
    }
}

# A sweep taken out from one point both ways, as one descending sweep.
proc outward {stem name} {
    measure::join_outward [measure::column [measure::read_table ${stem}_up.dat] $name] \
        [measure::column [measure::read_table ${stem}_down.dat] $name]
}

# The end of each walk of the core from balance to a corner, in the order
# (-, -), (+, -), (-, +), (+, +) of I_in1 and I_in2.
proc corners {name} {
    lmap corner {1 2 3 4} {
        set table [measure::read_table core_walk_$corner.dat]
        if {abs([lindex [measure::column $table v-sweep] end] - 1) > 1e-6} {
            error "model: the walk to corner $corner stops short of it"
        }
        lindex [measure::column $table $name] end
    }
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

    simulate bias_$suffix bias.sp [dict create range $range] [seed bias_$suffix bias $range]
    foreach name {ib1 ib2 ib3 is isx i0 i0x vcm vbl pb} {
        set bias($name) [value bias.dat $name]
    }

    # sum sits where the top puts it at zero input, which is the level of
    # the seeds. At fast_hot that is 165 mV under vcm, and with sum held at
    # vcm the balance run fell back to a transient.
    simulate balance_$suffix core.sp [dict create range $range vcm $bias(vcm) \
        t1 $bias(ib1) t2_mid $bias(ib2) t2_half $fs_in t3 $bias(ib3) \
        ix_mid 0 ix_half $fs_in vsum_mid [dict get $seeds $range xdut.sum] vsum_1 0 vsum_2 0 vsum_12 0] \
        [seed balance_$suffix core $range]
    set core [dict create range $range vcm $bias(vcm)]

    # The later core and xload runs take the balance run's tails and x.
    set balance [dict create]
    foreach node {tail1 tail2 tail3 x} {
        dict set balance $node [value core_op.dat $node]
    }
    # Rows step I_in1 inside I_in2: (-, -), (+, -), (-, +), (+, +).
    lassign [corners tail2] level1 level2 level3 level4
    set tail_minus [expr {($level1 + $level2) / 2}]
    set tail_plus [expr {($level3 + $level4) / 2}]

    simulate tails_$suffix tails.sp [dict create range $range fs_in $fs_in \
        ib1 $bias(ib1) ib2 $bias(ib2) ib3 $bias(ib3) vbl $bias(vbl) pb $bias(pb) \
        vt1 [dict get $balance tail1] vt3 [dict get $balance tail3] \
        vt2_mid [expr {($tail_plus + $tail_minus) / 2}] vt2_half [expr {($tail_plus - $tail_minus) / 2}]] \
        [seed tails_$suffix tails $range]
    lassign [rows tails_dc.dat tail1 3] - t1
    lassign [rows tails_dc.dat tail3 3] - t3
    set t2 [rows tails_dc.dat tail2 3]
    set chain1_gain [expr {$t1 / $bias(ib1)}]
    set chain2_gain [measure::slope [list -$fs_in 0 $fs_in] $t2]

    # The most that OTA2 and OTA3 push into sum, with T2 at full scale.
    simulate outsum_$suffix outsum.sp [dict create range $range fs_out $fs_out \
        i0 $bias(i0) i0x $bias(i0x) sum_max [expr {[lindex $t2 2] + $t3}]] \
        [seed outsum_$suffix outsum $range]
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
    set x_mid [expr {0.02 + 0.002 * round(($bias(vcm) - 0.02) / 0.002)}]
    set x_high [expr {$x_mid + 0.15}]
    set input [dict create range $range fs_in $fs_in is $bias(is) vbl $bias(vbl) pb $bias(pb)]
    set input_seed [seed input_$suffix input $range]
    simulate input_$suffix input.sp [dict merge $input \
        [dict create side 0 x_from $x_mid x_to $x_mid x_by 0.002]] $input_seed
    file rename -force input_ac.dat input_balance_ac.dat
    set load [dict merge $core [dict create t1 $t1 t2 [lindex $t2 1] t3 $t3 vsum $sum_mid]]
    set load_seed [seed xload_$suffix xload $range [dict remove $balance x]]
    foreach direction {up down} end [list $x_high 0.02] by {0.002 -0.002} {
        set sweep [dict create x_from $x_mid x_to $end x_by $by]
        simulate xload_${suffix}_$direction xload.sp [dict merge $load $sweep] $load_seed
        file rename -force xload.dat xload_$direction.dat
        foreach side {minus plus} sign {-1 1} {
            simulate input_${suffix}_${side}_$direction input.sp \
                [dict merge $input $sweep [dict create side $sign]] $input_seed
            file rename -force input_dc.dat input_${side}_$direction.dat
        }
    }
    set x [outward xload v-sweep]
    if {abs([lindex $x 0] - $x_high) > 1e-6 || abs([lindex $x end] - 0.02) > 1e-6} {
        error "model: the x sweep runs from [lindex $x 0] to [lindex $x end] V"
    }
    set returned [outward xload returned]
    foreach side {minus plus} {
        set half [outward input_$side copy]
        if {[llength $half] != [llength $x]} {
            error "model: input_$side holds [llength $half] points of copy, expected [llength $x]"
        }
        set demand [lmap value $half {expr {$value - $bias(isx)}}]
        set x_$side [measure::crossing $x $demand $returned]
        set drive_$side [measure::interpolate [lreverse $x] [lreverse $demand] [set x_$side]]
    }
    set input_gain [expr {($drive_plus - $drive_minus) / (2 * $fs_in)}]

    # CORE
    # sum starts where outsum puts it for the full-scale product of each
    # sign. The core then delivers less than that, at fast_hot by a quarter
    # in the low range, and the load copies lose current in triode at the
    # lower sum level. The second pass holds sum where outsum puts it for
    # the current of the first, which overshoots by about half, so the third
    # takes the secant through the first two at each corner.
    set table [measure::read_table outsum_curve.dat]
    set curve_current [lmap index [measure::column $table v-sweep] {
        measure::interpolate {-1.25 -1 0 1 2} [list [expr {$bias(i0) - 1.25 * $fs_out}] \
            [expr {$bias(i0) - $fs_out}] $bias(i0) [expr {$bias(i0) + $fs_out}] \
            [expr {$bias(i0) + [lindex $t2 2] + $t3}]] $index
    }]
    set curve_sum [measure::column $table sum]
    set core_sweep [dict merge $core [dict create t1 $t1 t3 $t3 \
        t2_mid [expr {([lindex $t2 2] + [lindex $t2 0]) / 2}] \
        t2_half [expr {([lindex $t2 2] - [lindex $t2 0]) / 2}] \
        ix_mid [expr {($drive_plus + $drive_minus) / 2}] \
        ix_half [expr {($drive_plus - $drive_minus) / 2}]]]
    set levels [sum_levels $curve_current $curve_sum \
        [list [expr {-$fs_out}] $fs_out $fs_out [expr {-$fs_out}]]]
    set core_seed [seed core_$suffix core $range $balance]
    for {set pass 1} {$pass <= 3} {incr pass} {
        lassign [measure::bilinear_terms [lmap u {-1 1 -1 1} v {-1 -1 1 1} level $levels {
            list $u $v $level
        }]] level_mid level_1 level_2 level_12
        simulate core_${suffix}_$pass core.sp [dict merge $core_sweep [dict create \
            vsum_mid $level_mid vsum_1 $level_1 vsum_2 $level_2 vsum_12 $level_12]] $core_seed
        set delivered [corners sum]
        set held($pass) $levels
        set found($pass) [sum_levels $curve_current $curve_sum $delivered]
        if {$pass == 1} {
            set levels $found(1)
        } else {
            set levels [lmap held1 $held(1) found1 $found(1) held2 $held(2) found2 $found(2) {
                measure::fixed_point $held1 $found1 $held2 $found2
            }]
        }
    }
    set sum_moved [tcl::mathfunc::max {*}[lmap level $held(3) outcome $found(3) {
        expr {abs($outcome - $level)}
    }]]
    set points {}
    foreach x [list $drive_minus $drive_plus $drive_minus $drive_plus] \
            tail [list [lindex $t2 0] [lindex $t2 0] [lindex $t2 2] [lindex $t2 2]] \
            value $delivered {
        lappend points [list $x $tail $value]
    }
    lassign [measure::bilinear_terms $points] core_centre core_drive core_tail core_product
    set core_gain [expr {-$t1 * $core_product}]

    # The OTA2 and OTA3 outputs cancel their tails only as far as their
    # loads match at the sum level, so the core passes some of each input
    # alone and an offset. Outsum adds its own offset at I_0.
    set gain($range) [expr {$output_gain * $core_gain * $input_gain * $chain2_gain / $chain1_gain}]
    set feed1($range) [expr {-$output_gain * $core_drive * $input_gain * $bias(ib1)}]
    set feed2($range) [expr {-$output_gain * $core_tail * $chain2_gain}]
    set offset($range) [expr {[lindex $output 1] - $output_gain * $core_centre}]
    set minimum($range) $out_min
    set maximum($range) $out_max
    set divisor($range) $bias(ib1)

    # POLE
    # The iin1 path (input block, OTA1 into OTA2 and OTA3, outsum) and the
    # iin2 path (chain 2, OTA2, outsum) in cascade; the slower sets the pole.
    set frequency [measure::column [measure::read_table outsum_ac.dat] frequency]
    foreach name {input tails core_in1 core_in2 outsum} path {
            input_balance_ac.dat tails_ac.dat core_in1_ac.dat core_in2_ac.dat outsum_ac.dat} {
        set magnitude($name) [measure::column [measure::read_table $path] transfer]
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
            in1_path_hz $in1_hz in2_path_hz $in2_hz sum_moved_mv [expr {1000 * $sum_moved}]] {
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
    simulate top_$suffix top.sp [dict create range $range fs_in $fs_in] [seed top_$suffix top $range]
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
    dict set overrides feed1_$suffix $feed1($range)
    dict set overrides feed2_$suffix $feed2($range)
    dict set overrides offset_$suffix $offset($range)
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
