namespace eval measure {
    namespace export read_table column first_values phasor magnitude phasor_error thd \
        worst_signed grid_error quotient_error statistics corner_frequency at phase_margin double_injection mean report \
        require_dc_operating_points transient_fallback require_clean_log overshoot slope bilinear agreement gain_floor cascade crossing
    variable pi [expr {acos(-1.0)}]
}

# INPUT CHECKS

# Decimal notation only: Tcl alone would also take nan, inf, hex and
# octal, none of which ngspice writes for a healthy vector.
proc measure::number {text} {
    expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
          && abs([scan $text %g]) <= 1.7976931348623157e308}
}

proc measure::numbers {caller what values} {
    if {[catch {llength $values}]} {
        error "$caller: $what is not a list"
    }
    set result {}
    foreach value $values {
        if {![number $value]} {
            error "$caller: $what has a non-numeric value \"$value\""
        }
        lappend result [scan $value %g]
    }
    return $result
}

proc measure::scalar {caller what value} {
    if {![number $value]} {
        error "$caller: $what \"$value\" is not a number"
    }
    return [scan $value %g]
}

proc measure::same_length {caller first second} {
    if {[llength $first] != [llength $second]} {
        error "$caller: lists of unequal length ([llength $first] and [llength $second])"
    }
}

proc measure::increasing {caller freqs} {
    if {[llength $freqs] < 2} {
        error "$caller: need at least 2 frequencies, got [llength $freqs]"
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "$caller: frequencies must be positive and increasing (at $f)"
        }
        set previous $f
    }
}

# TABLES

proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "read_table: no such file \"$path\""
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend rows $number $fields
        }
    }
    if {![llength $rows]} {
        error "read_table: $path is empty"
    }

    set names [lindex $rows 1]
    foreach name $names {
        if {[number $name]} {
            error "read_table: $path has no header line (first line starts \"[lrange $names 0 2]\")"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "read_table: $path has a repeated vector name in \"$names\""
    }
    if {[llength $rows] == 2} {
        error "read_table: $path has a header but no data rows"
    }

    set columns [lrepeat [llength $names] {}]
    foreach {number fields} [lrange $rows 2 end] {
        if {[llength $fields] != [llength $names]} {
            error "read_table: $path line $number has [llength $fields] fields, expected [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![number $field]} {
                error "read_table: $path line $number has a non-numeric field \"$field\""
            }
            lset columns $index end+1 [scan $field %g]
            incr index
        }
    }

    set table [dict create]
    foreach name $names values $columns {
        dict set table $name $values
    }
    return $table
}

proc measure::column {table name} {
    if {[catch {dict exists $table $name} present]} {
        error "column: table is not a dict"
    }
    if {!$present} {
        error "column: no vector \"$name\" (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Values of the first row for each named vector, in the order asked for,
# as an operating-point table holds one row.
proc measure::first_values {table names} {
    set values {}
    foreach name $names {
        lappend values [lindex [column $table $name] 0]
    }
    return $values
}

# WINDOWS

# Index of the first point at or past x.
proc measure::bracket {points x} {
    set index 0
    foreach point $points {
        if {$point >= $x} {
            break
        }
        incr index
    }
    return $index
}

proc measure::interpolate {times values x} {
    set index [bracket $times $x]
    set t1 [lindex $times $index]
    set v1 [lindex $values $index]
    if {$t1 == $x || $index == 0} {
        return $v1
    }
    set t0 [lindex $times $index-1]
    set v0 [lindex $values $index-1]
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
}

# Returns the samples strictly inside the window with interpolated points
# added at both edges.
proc measure::window {caller times values start stop} {
    set times [numbers $caller times $times]
    set values [numbers $caller values $values]
    same_length $caller $times $values
    set start [scalar $caller start $start]
    set stop [scalar $caller stop $stop]
    if {[llength $times] < 2} {
        error "$caller: need at least 2 points, got [llength $times]"
    }
    if {$start >= $stop} {
        error "$caller: window $start..$stop is empty"
    }
    set previous [lindex $times 0]
    foreach t $times {
        if {$t < $previous} {
            error "$caller: times decrease at $t"
        }
        set previous $t
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $stop > $last} {
        error "$caller: window $start..$stop is outside the data $first..$last"
    }

    set clipped_times [list $start]
    set clipped_values [list [interpolate $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend clipped_times $t
            lappend clipped_values $v
        }
    }
    lappend clipped_times $stop
    lappend clipped_values [interpolate $times $values $stop]
    return [list $clipped_times $clipped_values]
}

proc measure::mean {times values start stop} {
    lassign [window mean $times $values $start $stop] times values
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$sum / ([lindex $times end] - [lindex $times 0])}]
}

# STEP RESPONSE

# Overshoot in percent of the step, between the level just before the step
# and the mean of the last tenth of the window, in whichever direction the
# step went.
proc measure::overshoot {times values step stop} {
    lassign [window overshoot $times $values $step $stop] times values
    set before [lindex $values 0]
    set tail [expr {$stop - 0.1 * ($stop - $step)}]
    set after [mean $times $values $tail $stop]
    set change [expr {$after - $before}]
    if {$change == 0} {
        error "overshoot: no step between $step and $stop"
    }
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, ($value - $after) / $change)}]
    }
    return [expr {100.0 * $peak}]
}

# PHASORS

proc measure::phasor {times values frequency start stop} {
    variable pi
    set frequency [scalar phasor frequency $frequency]
    if {$frequency <= 0} {
        error "phasor: frequency $frequency must be positive"
    }
    lassign [window phasor $times $values $start $stop] times values
    set span [expr {[lindex $times end] - [lindex $times 0]}]

    # A small tolerance keeps a window of exactly one period from failing
    # on the rounding of stop - start.
    set periods [expr {$frequency * $span}]
    if {$periods < 1.0 - 1e-9} {
        error "phasor: window $span s is shorter than one period of $frequency Hz"
    }
    set density [expr {([llength $times] - 1) / $periods}]
    if {$density < 8} {
        error "phasor: [format %.3g $density] points per period of $frequency Hz, need 8"
    }

    set omega [expr {2 * $pi * $frequency}]
    set real 0.0
    set imaginary 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set half [expr {0.5 * ($t1 - $t0)}]
        set real [expr {$real + $half * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set imaginary [expr {$imaginary - $half * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
        set t0 $t1
        set v0 $v1
    }
    return [list [expr {2 * $real / $span}] [expr {2 * $imaginary / $span}]]
}

proc measure::magnitude {phasor} {
    set parts [numbers magnitude phasor $phasor]
    if {[llength $parts] != 2} {
        error "magnitude: expected {re im}, got \"$phasor\""
    }
    lassign $parts real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc measure::phasor_error {times values start stop full_scale terms} {
    set full_scale [scalar phasor_error full_scale $full_scale]
    if {$full_scale <= 0} {
        error "phasor_error: full scale $full_scale must be positive"
    }
    if {[catch {llength $terms} count] || $count == 0} {
        error "phasor_error: no terms given"
    }
    set worst 0.0
    foreach term $terms {
        set term [numbers phasor_error term $term]
        if {[llength $term] != 3} {
            error "phasor_error: term \"$term\" is not {frequency re im}"
        }
        lassign $term frequency ideal_real ideal_imaginary
        lassign [phasor $times $values $frequency $start $stop] real imaginary
        set deviation [expr {hypot($real - $ideal_real, $imaginary - $ideal_imaginary) / $full_scale * 100}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

proc measure::thd {times values fundamental start stop harmonics} {
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "thd: harmonics \"$harmonics\" must be an integer of at least 2"
    }
    set fundamental [scalar thd fundamental $fundamental]
    set first [magnitude [phasor $times $values $fundamental $start $stop]]
    if {$first == 0} {
        error "thd: fundamental at $fundamental Hz has zero amplitude"
    }
    set sum 0.0
    for {set k 2} {$k <= $harmonics} {incr k} {
        set amplitude [magnitude [phasor $times $values [expr {$k * $fundamental}] $start $stop]]
        set sum [expr {$sum + $amplitude ** 2}]
    }
    return [expr {sqrt($sum) / $first * 100}]
}

# STATIC ERRORS

proc measure::worst_signed {values} {
    set values [numbers worst_signed values $values]
    if {![llength $values]} {
        error "worst_signed: empty list"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::grid_error {in1 in2 out divisor full_scale} {
    set in1 [numbers grid_error in1 $in1]
    set in2 [numbers grid_error in2 $in2]
    set out [numbers grid_error out $out]
    same_length grid_error $in1 $in2
    same_length grid_error $in1 $out
    set divisor [scalar grid_error divisor $divisor]
    set full_scale [scalar grid_error full_scale $full_scale]
    if {$divisor == 0} {
        error "grid_error: divisor is zero"
    }
    if {$full_scale <= 0} {
        error "grid_error: full scale $full_scale must be positive"
    }
    if {![llength $out]} {
        error "grid_error: empty lists"
    }
    set errors {}
    foreach a $in1 b $in2 measured $out {
        lappend errors [expr {($measured - $a * $b / $divisor) / $full_scale * 100}]
    }
    return [worst_signed $errors]
}

# Signed error of a divider against numerator/divisor, in percent of the
# ideal quotient at each point; the worst magnitude is returned.
proc measure::quotient_error {divisors outputs numerator} {
    set divisors [numbers quotient_error divisors $divisors]
    set outputs [numbers quotient_error outputs $outputs]
    same_length quotient_error $divisors $outputs
    set numerator [scalar quotient_error numerator $numerator]
    if {![llength $outputs]} {
        error "quotient_error: empty lists"
    }
    if {$numerator == 0} {
        error "quotient_error: numerator is zero"
    }
    set errors {}
    foreach divisor $divisors measured $outputs {
        if {$divisor == 0} {
            error "quotient_error: divisor is zero"
        }
        set ideal [expr {$numerator / $divisor}]
        lappend errors [expr {($measured - $ideal) / $ideal * 100}]
    }
    return [worst_signed $errors]
}

# Least-squares slope of y against x.
proc measure::slope {x y} {
    set x [numbers slope x $x]
    set y [numbers slope y $y]
    same_length slope $x $y
    set count [llength $x]
    if {$count < 2} {
        error "slope: need at least 2 points, got $count"
    }
    set x_mean [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach a $x b $y {
        set covariance [expr {$covariance + ($a - $x_mean) * ($b - $y_mean)}]
        set variance [expr {$variance + ($a - $x_mean) ** 2}]
    }
    if {$variance == 0} {
        error "slope: every x is $x_mean"
    }
    return [expr {$covariance / $variance}]
}

# Coefficient of the a*b term of a function known at the four corners of
# a rectangle, given as {a b value} in any order. Offsets and terms in a
# or b alone drop out.
proc measure::bilinear {points} {
    if {[catch {llength $points} count] || $count != 4} {
        error "bilinear: need 4 points {a b value}"
    }
    set rows {}
    foreach point $points {
        set point [numbers bilinear point $point]
        if {[llength $point] != 3} {
            error "bilinear: point \"$point\" is not {a b value}"
        }
        lappend rows $point
    }
    set a_values [lsort -real -unique [lmap row $rows {lindex $row 0}]]
    set b_values [lsort -real -unique [lmap row $rows {lindex $row 1}]]
    if {[llength $a_values] != 2 || [llength $b_values] != 2} {
        error "bilinear: points do not form a rectangle (a in $a_values, b in $b_values)"
    }
    lassign $a_values a_low a_high
    lassign $b_values b_low b_high
    set sum 0.0
    set corners {}
    foreach row $rows {
        lassign $row a b value
        set sign [expr {($a == $a_high ? 1 : -1) * ($b == $b_high ? 1 : -1)}]
        set sum [expr {$sum + $sign * $value}]
        lappend corners "$a $b"
    }
    if {[llength [lsort -unique $corners]] != 4} {
        error "bilinear: a corner of the rectangle is repeated"
    }
    return [expr {$sum / (($a_high - $a_low) * ($b_high - $b_low))}]
}

# Two equal, non-empty lists of numbers and a positive full scale, as
# every comparison in percent of full scale takes them.
# Every term of the bilinear surface through four corners of a rectangle,
# about its centre: {constant a b product}, per unit of each axis.
proc measure::bilinear_terms {points} {
    set product [bilinear $points]
    set a_values [lsort -real -unique [lmap point $points {lindex $point 0}]]
    set b_values [lsort -real -unique [lmap point $points {lindex $point 1}]]
    set a_half [expr {([lindex $a_values 1] - [lindex $a_values 0]) / 2.0}]
    set b_half [expr {([lindex $b_values 1] - [lindex $b_values 0]) / 2.0}]
    set a_mid [expr {([lindex $a_values 1] + [lindex $a_values 0]) / 2.0}]
    set b_mid [expr {([lindex $b_values 1] + [lindex $b_values 0]) / 2.0}]
    set constant 0.0
    set a_term 0.0
    set b_term 0.0
    foreach point $points {
        lassign [numbers bilinear_terms point $point] a b value
        set a_sign [expr {$a > $a_mid ? 1 : -1}]
        set b_sign [expr {$b > $b_mid ? 1 : -1}]
        set constant [expr {$constant + $value / 4.0}]
        set a_term [expr {$a_term + $a_sign * $value / (4.0 * $a_half)}]
        set b_term [expr {$b_term + $b_sign * $value / (4.0 * $b_half)}]
    }
    return [list $constant $a_term $b_term $product]
}

proc measure::against_full_scale {caller first_name first second_name second full_scale} {
    set first [numbers $caller $first_name $first]
    set second [numbers $caller $second_name $second]
    same_length $caller $first $second
    set full_scale [scalar $caller full_scale $full_scale]
    if {$full_scale <= 0} {
        error "$caller: full scale $full_scale must be positive"
    }
    if {![llength $first]} {
        error "$caller: empty lists"
    }
    return [list $first $second $full_scale]
}

# Worst signed difference of a model from its reference, in percent of
# full scale.
proc measure::agreement {model reference full_scale} {
    lassign [against_full_scale agreement model $model reference $reference $full_scale] \
        model reference full_scale
    set differences {}
    foreach a $model b $reference {
        lappend differences [expr {($a - $b) / $full_scale * 100}]
    }
    return [worst_signed $differences]
}

# Least worst error, in percent of full scale, that any single gain g
# reaches with g*ideal against measured. The optimum of a maximum of
# absolute lines lies where two of them cross, so every crossing is tried.
proc measure::gain_floor {ideal measured full_scale} {
    lassign [against_full_scale gain_floor ideal $ideal measured $measured $full_scale] \
        ideal measured full_scale
    set candidates {}
    foreach a $ideal m $measured {
        if {$a != 0} {
            lappend candidates [expr {double($m) / $a}]
        }
        foreach b $ideal n $measured {
            foreach sign {1 -1} {
                set denominator [expr {$a - $sign * $b}]
                if {$denominator != 0} {
                    lappend candidates [expr {($m - $sign * $n) / $denominator}]
                }
            }
        }
    }
    if {![llength $candidates]} {
        error "gain_floor: every ideal value is zero"
    }
    set best {}
    foreach gain $candidates {
        set worst 0.0
        foreach a $ideal m $measured {
            set worst [expr {max($worst, abs($gain * $a - $m))}]
        }
        if {$best eq "" || $worst < $best} {
            set best $worst
        }
    }
    return [expr {$best / $full_scale * 100}]
}

# Where two curves on one axis first cross, by linear interpolation
# between the samples on either side; an operating point taken as the
# crossing of two blocks' characteristics.
proc measure::crossing {x first second} {
    set x [numbers crossing x $x]
    set first [numbers crossing first $first]
    set second [numbers crossing second $second]
    same_length crossing $x $first
    same_length crossing $x $second
    if {[llength $x] < 2} {
        error "crossing: need at least 2 points, got [llength $x]"
    }
    set x0 [lindex $x 0]
    set d0 [expr {[lindex $first 0] - [lindex $second 0]}]
    if {$d0 == 0} {
        return $x0
    }
    foreach x1 [lrange $x 1 end] a [lrange $first 1 end] b [lrange $second 1 end] {
        set d1 [expr {$a - $b}]
        if {$d1 == 0} {
            return $x1
        }
        if {($d0 < 0) != ($d1 < 0)} {
            return [expr {$x0 + ($x1 - $x0) * $d0 / ($d0 - $d1)}]
        }
        set x0 $x1
        set d0 $d1
    }
    error "crossing: the curves do not cross between [lindex $x 0] and $x0"
}

# Where y = g(y) on the line through two trials, each a level held and the
# level that it led to. Equal held levels give the second outcome.
proc measure::fixed_point {held1 found1 held2 found2} {
    foreach name {held1 found1 held2 found2} {
        set $name [scalar fixed_point $name [set $name]]
    }
    if {$held2 == $held1} {
        return $found2
    }
    set slope [expr {($found2 - $found1) / ($held2 - $held1)}]
    if {abs($slope - 1) < 1e-9} {
        error "fixed_point: the trials lie on a line of slope 1, which has no fixed point"
    }
    return [expr {$held2 + ($found2 - $held2) / (1 - $slope)}]
}

# One sweep from two that leave the same point in opposite directions:
# the first reversed, then the second without its copy of that point.
proc measure::join_outward {first second} {
    set first [numbers join_outward first $first]
    set second [numbers join_outward second $second]
    if {![llength $first] || ![llength $second]} {
        error "join_outward: both sweeps need at least their common point"
    }
    return [concat [lreverse $first] [lrange $second 1 end]]
}

# Pointwise product of magnitude lists over one frequency axis, the
# magnitude of blocks in cascade.
proc measure::cascade {args} {
    if {![llength $args]} {
        error "cascade: no magnitudes given"
    }
    set product [numbers cascade magnitudes [lindex $args 0]]
    foreach magnitudes [lrange $args 1 end] {
        set magnitudes [numbers cascade magnitudes $magnitudes]
        same_length cascade $product $magnitudes
        set product [lmap a $product b $magnitudes {expr {$a * $b}}]
    }
    if {![llength $product]} {
        error "cascade: empty magnitudes"
    }
    return $product
}

# Mean and sample standard deviation of a population of figures.
proc measure::statistics {values} {
    set values [numbers statistics values $values]
    set count [llength $values]
    if {$count < 2} {
        error "statistics: need at least 2 values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# FREQUENCY RESPONSE

proc measure::log_fraction {f0 f1 f} {
    expr {log10($f / $f0) / log10($f1 / $f0)}
}

proc measure::corner_frequency {freqs magnitudes} {
    set freqs [numbers corner_frequency freqs $freqs]
    set magnitudes [numbers corner_frequency magnitudes $magnitudes]
    same_length corner_frequency $freqs $magnitudes
    increasing corner_frequency $freqs
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "corner_frequency: first magnitude $reference must be positive"
    }
    set target [expr {20 * log10($reference) - 10 * log10(2)}]

    set f0 [lindex $freqs 0]
    set db0 [expr {20 * log10($reference)}]
    foreach f1 [lrange $freqs 1 end] m1 [lrange $magnitudes 1 end] {
        if {$m1 <= 0} {
            error "corner_frequency: magnitude $m1 at $f1 Hz must be positive"
        }
        set db1 [expr {20 * log10($m1)}]
        if {$db1 < $target} {
            set fraction [expr {($target - $db0) / ($db1 - $db0)}]
            return [expr {$f0 * ($f1 / $f0) ** $fraction}]
        }
        set f0 $f1
        set db0 $db1
    }
    error "corner_frequency: magnitude never falls 3 dB below $reference up to $f0 Hz"
}

proc measure::at {freqs values f} {
    set freqs [numbers at freqs $freqs]
    set values [numbers at values $values]
    same_length at $freqs $values
    increasing at $freqs
    set f [scalar at frequency $f]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "at: $f Hz is outside [lindex $freqs 0]..[lindex $freqs end] Hz"
    }
    set index [bracket $freqs $f]
    set f1 [lindex $freqs $index]
    set v1 [lindex $values $index]
    if {$f1 == $f} {
        return $v1
    }
    set f0 [lindex $freqs $index-1]
    set v0 [lindex $values $index-1]
    return [expr {$v0 + ($v1 - $v0) * [log_fraction $f0 $f1 $f]}]
}

# Return ratio from a series voltage and a shunt current injected at one
# point of the loop (Middlebrook's double injection): 1/(1+T) = 1/(1+Tv) +
# 1/(1+Ti). Returns the real and the imaginary parts as two lists.
proc measure::double_injection {re_tv im_tv re_ti im_ti} {
    set lists {}
    foreach name {re_tv im_tv re_ti im_ti} {
        lappend lists [numbers double_injection $name [set $name]]
    }
    lassign $lists re_tv im_tv re_ti im_ti
    same_length double_injection $re_tv $im_tv
    same_length double_injection $re_tv $re_ti
    same_length double_injection $re_tv $im_ti
    if {![llength $re_tv]} {
        error "double_injection: no points"
    }
    set re {}
    set im {}
    foreach a $re_tv b $im_tv c $re_ti d $im_ti {
        # (Tv Ti - 1) / (Tv + Ti + 2)
        set num_re [expr {$a * $c - $b * $d - 1}]
        set num_im [expr {$a * $d + $b * $c}]
        set den_re [expr {$a + $c + 2}]
        set den_im [expr {$b + $d}]
        set den [expr {$den_re ** 2 + $den_im ** 2}]
        if {$den == 0} {
            error "double_injection: Tv + Ti = -2, the loop cannot be resolved"
        }
        lappend re [expr {($num_re * $den_re + $num_im * $den_im) / $den}]
        lappend im [expr {($num_im * $den_re - $num_re * $den_im) / $den}]
    }
    return [list $re $im]
}

proc measure::phase_margin {freqs re im} {
    variable pi
    set freqs [numbers phase_margin freqs $freqs]
    set re [numbers phase_margin re $re]
    set im [numbers phase_margin im $im]
    same_length phase_margin $freqs $re
    same_length phase_margin $freqs $im
    increasing phase_margin $freqs
    if {[lindex $re 0] <= 0} {
        error "phase_margin: Re(RR) = [lindex $re 0] at [lindex $freqs 0] Hz, positive feedback or wrong sign convention"
    }
    if {hypot([lindex $re 0], [lindex $im 0]) < 1} {
        return 180.0
    }

    # unwrap phase
    set degrees [expr {180 / $pi}]
    set previous [expr {atan2([lindex $im 0], [lindex $re 0]) * $degrees}]
    set phases [list $previous]
    foreach a [lrange $re 1 end] b [lrange $im 1 end] {
        set phase [expr {atan2($b, $a) * $degrees}]
        set phase [expr {$phase - 360 * round(($phase - $previous) / 360)}]
        lappend phases $phase
        set previous $phase
    }

    # unity crossing
    set f0 [lindex $freqs 0]
    set m0 [expr {hypot([lindex $re 0], [lindex $im 0])}]
    set p0 [lindex $phases 0]
    foreach f1 [lrange $freqs 1 end] a [lrange $re 1 end] b [lrange $im 1 end] \
            p1 [lrange $phases 1 end] {
        set m1 [expr {hypot($a, $b)}]
        if {$m1 < 1} {
            if {$m1 == 0} {
                error "phase_margin: return ratio is zero at $f1 Hz"
            }
            set fraction [expr {log($m0) / log($m0 / $m1)}]
            return [expr {180 + $p0 + ($p1 - $p0) * $fraction}]
        }
        set f0 $f1
        set m0 $m1
        set p0 $p1
    }
    error "phase_margin: |RR| never falls below 1 up to $f0 Hz"
}

# SIMULATOR LOG

# 1 when ngspice fell back to a transient operating point anywhere in the
# log, 0 when every operating point was a DC one.
proc measure::transient_fallback {path} {
    if {![file isfile $path]} {
        error "transient_fallback: no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "transient_fallback: $path is empty"
    }
    return [regexp {Transient op started} $text]
}

# A transient fallback leaves slow bias nodes unsettled, so a DC figure
# taken from one is not trusted.
proc measure::require_dc_operating_points {path} {
    if {[catch {transient_fallback $path} fallback]} {
        error "require_dc_operating_points: [regsub {^transient_fallback: } $fallback {}]"
    }
    if {$fallback} {
        error "require_dc_operating_points: an operating point fell back to a transient in $path"
    }
}

# Any of these voids a run. A note that gmin stepping failed is not among
# them, because source stepping may still reach a true operating point.
proc measure::require_clean_log {path} {
    require_dc_operating_points $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern {^\s*error|aborted|doanalyses|too small|singular|could not|trouble with|model issue|unknown|not found|cannot}
    if {[regexp -line -nocase "^.*($pattern).*\$" $text line]} {
        error "require_clean_log: $path reports \"[string trim $line]\""
    }
}

# OUTPUT

proc measure::report {name value} {
    if {![regexp {^\S+$} $name]} {
        error "report: figure name \"$name\" must be one word"
    }
    if {![number $value]} {
        error "report: $name value \"$value\" is not a number"
    }
    puts "$name = [format %.6g [scan $value %g]]"
}

package provide measure 1.0
