package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches measure.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [file normalize [info script]]] cases]

# HELPERS

# Expected result is {values tolerance}; each element of the actual result
# must lie within the tolerance of its value.
proc near {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Steps vary between 0.4 and 1.6 times the mean step.
proc grid {start stop count} {
    set step [expr {double($stop - $start) / $count}]
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$start + ($i + 0.4 * sin(1.7 * $i)) * $step}]
    }
    return $times
}

proc sample {times body} {
    set values {}
    foreach t $times {
        lappend values [expr $body]
    }
    return $values
}

proc decades {low high per_decade} {
    set freqs {}
    set count [expr {round(log10($high / $low) * $per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$low * 10 ** (double($i) / $per_decade)}]
    }
    return $freqs
}

# Return ratio A0 / product of (1 + j f / pole), as {re im} lists.
proc return_ratio {freqs gain poles} {
    set re {}
    set im {}
    foreach f $freqs {
        set a $gain
        set b 0.0
        foreach pole $poles {
            set x [expr {$f / $pole}]
            set denominator [expr {1 + $x * $x}]
            lassign [list [expr {($a + $b * $x) / $denominator}] [expr {($b - $a * $x) / $denominator}]] a b
        }
        lappend re $a
        lappend im $b
    }
    return [list $re $im]
}

# TABLES

test read_table-1 {ngspice wrdata layout with padded columns} -body {
    set path [makeFile "time v(out) i(vdd)\n 0.000000000000000e+00  1.5e-09 -2\n 1.000000000000000e-03  -2.5e-09  4\n" table.txt]
    set table [measure::read_table $path]
    list [dict keys $table] [dict get $table time] [dict get $table v(out)] [dict get $table i(vdd)]
} -result {{time v(out) i(vdd)} {0.0 0.001} {1.5e-9 -2.5e-9} {-2.0 4.0}}

test read_table-2 {missing file} -body {
    measure::read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no such file*absent.txt*}

test read_table-3 {empty file} -body {
    measure::read_table [makeFile "" empty.txt]
} -returnCodes error -match glob -result {*empty*}

test read_table-4 {header only} -body {
    measure::read_table [makeFile "time v(out)" header.txt]
} -returnCodes error -match glob -result {*no data rows*}

test read_table-5 {row with a missing column} -body {
    measure::read_table [makeFile "time v(out)\n0 1\n1e-3\n2e-3 3\n" garbled.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields, expected 2*}

test read_table-6 {nan in a row} -body {
    measure::read_table [makeFile "time v(out)\n0 1\n1e-3 nan\n" nan.txt]
} -returnCodes error -match glob -result {*line 3*non-numeric*nan*}

test read_table-7 {data without a header line} -body {
    measure::read_table [makeFile "0 1\n1e-3 2\n" bare.txt]
} -returnCodes error -match glob -result {*no header line*}

test column-1 {named vector} -body {
    measure::column [dict create time {0 1} v(out) {3 4}] v(out)
} -result {3 4}

test first_values-1 {first row in the order asked for} -body {
    measure::first_values {a {1 5} b {2 6}} {b a}
} -result {2 1}

test first_values-2 {absent vector} -body {
    measure::first_values {a {1 5}} {a c}
} -returnCodes error -match glob -result {*no vector "c"*}

test column-2 {absent vector} -body {
    measure::column [dict create time {0 1} v(out) {3 4}] v(in)
} -returnCodes error -match glob -result {*no vector "v(in)"*}

# PHASORS

test phasor-1 {cosine with phase on a non-uniform grid} -body {
    set times [grid 0 0.05 2000]
    set values [sample $times {2.5 * cos(2 * $::pi * 50 * $t + 0.4)}]
    measure::phasor $times $values 50 0.0013 0.0413
} -match near -result [list [list [expr {2.5 * cos(0.4)}] [expr {2.5 * sin(0.4)}]] 2e-3]

test phasor-2 {sine is minus imaginary} -body {
    set times [grid 0 0.003 1500]
    set values [sample $times {sin(2 * $::pi * 1000 * $t)}]
    measure::phasor $times $values 1000 0.00037 0.00237
} -match near -result {{0 -1} 2e-3}

test phasor-3 {window beyond the data} -body {
    set times [grid 0 0.02 400]
    measure::phasor $times [sample $times {cos(2 * $::pi * 50 * $t)}] 50 0.001 0.03
} -returnCodes error -match glob -result {*outside the data*}

test phasor-4 {too few points per period} -body {
    set times [grid 0 0.05 12]
    measure::phasor $times [sample $times {cos(2 * $::pi * 50 * $t)}] 50 0.001 0.041
} -returnCodes error -match glob -result {*points per period*}

test phasor-5 {window shorter than a period} -body {
    set times [grid 0 0.05 1000]
    measure::phasor $times [sample $times {cos(2 * $::pi * 50 * $t)}] 50 0.001 0.011
} -returnCodes error -match glob -result {*shorter than one period*}

test phasor-6 {non-numeric sample} -body {
    measure::phasor {0 1 2 3} {0 1 inf 3} 0.1 0 3
} -returnCodes error -match glob -result {*non-numeric*inf*}

test magnitude-1 {hypot of re and im} -body {
    measure::magnitude {3 -4}
} -result 5.0

test magnitude-2 {missing imaginary part} -body {
    measure::magnitude {3}
} -returnCodes error -match glob -result {*expected {re im}*}

set sidebands [grid 0 0.03 6000]
set modulated [sample $sidebands {1.02 * cos(2 * $::pi * 950 * $t) + 0.5 * sin(2 * $::pi * 1050 * $t)}]

test phasor_error-1 {worst term last} -body {
    measure::phasor_error $sidebands $modulated 0.0007 0.0207 2 {{950 1 0} {1050 0 -0.47}}
} -match near -result {1.5 0.02}

test phasor_error-2 {worst term first} -body {
    measure::phasor_error $sidebands $modulated 0.0007 0.0207 2 {{1050 0 -0.47} {950 1 0}}
} -match near -result {1.5 0.02}

test phasor_error-3 {sign of the imaginary part counts} -body {
    measure::phasor_error $sidebands $modulated 0.0007 0.0207 2 {{1050 0 0.5}}
} -match near -result {50 0.05}

test thd-1 {3 percent second harmonic} -body {
    set times [grid 0 0.004 4000]
    set values [sample $times {sin(2 * $::pi * 1000 * $t) + 0.03 * sin(4 * $::pi * 1000 * $t + 0.7)}]
    measure::thd $times $values 1000 0.00031 0.00331 5
} -match near -result {3.00 0.05}

test thd-2 {second and third harmonics add in quadrature} -body {
    set times [grid 0 0.004 4000]
    set values [sample $times {0.5 * cos(2 * $::pi * 1000 * $t) + 0.015 * sin(4 * $::pi * 1000 * $t) - 0.02 * cos(6 * $::pi * 1000 * $t)}]
    measure::thd $times $values 1000 0.00031 0.00331 5
} -match near -result {5.00 0.05}

test thd-3 {no fundamental} -body {
    set times [grid 0 0.004 400]
    measure::thd $times [lrepeat [llength $times] 0] 1000 0.0003 0.0033 3
} -returnCodes error -match glob -result {*zero amplitude*}

# STATIC ERRORS

test worst_signed-1 {negative worst in both orders} -body {
    list [measure::worst_signed {-5 3}] [measure::worst_signed {3 -5}]
} -result {-5.0 -5.0}

test worst_signed-2 {positive worst in both orders} -body {
    list [measure::worst_signed {5 -3}] [measure::worst_signed {-3 5}]
} -result {5.0 5.0}

test worst_signed-3 {empty list} -body {
    measure::worst_signed {}
} -returnCodes error -match glob -result {*empty*}

test grid_error-1 {positive worst before a negative one} -body {
    measure::grid_error {1 2 3} {2 2 2} {1.1 2 2.95} 2 10
} -match near -result {1.0 1e-12}

test grid_error-2 {negative worst after a positive one} -body {
    measure::grid_error {1 2 3} {2 2 2} {1.05 2 2.9} 2 10
} -match near -result {-1.0 1e-12}

test grid_error-3 {unequal lengths} -body {
    measure::grid_error {1 2 3} {2 2} {1 2 3} 2 10
} -returnCodes error -match glob -result {*unequal length*}

test quotient_error-1 {high quotient at the smallest divisor before a low one} -body {
    measure::quotient_error {40e-9 50e-9 60e-9} {5.15e-9 3.92e-9 3.3333e-9} 200e-18
} -match near -result {3.0 1e-6}

test quotient_error-2 {low quotient at the largest divisor after a high one} -body {
    measure::quotient_error {40e-9 50e-9 60e-9} {5.1e-9 4e-9 3.2e-9} 200e-18
} -match near -result {-4.0 1e-6}

test quotient_error-3 {twice the quotient is 100 percent} -body {
    measure::quotient_error {40e-9 60e-9} {10e-9 6.6666667e-9} 200e-18
} -match near -result {100.0 1e-4}

test quotient_error-4 {inverted output is -200 percent} -body {
    measure::quotient_error {50e-9} {-4e-9} 200e-18
} -match near -result {-200.0 1e-9}

test quotient_error-5 {unequal lengths} -body {
    measure::quotient_error {40e-9 50e-9} {5e-9} 200e-18
} -returnCodes error -match glob -result {*unequal length*}

test quotient_error-6 {zero divisor} -body {
    measure::quotient_error {0 50e-9} {5e-9 4e-9} 200e-18
} -returnCodes error -match glob -result {*divisor is zero*}

test quotient_error-7 {garbled output} -body {
    measure::quotient_error {40e-9} {5e-9x} 200e-18
} -returnCodes error -match glob -result {*non-numeric*}

test statistics-1 {mean and sample sigma} -body {
    measure::statistics {2 4 4 4 5 5 7 9}
} -match near -result {{5.0 2.1380899} 1e-6}

test statistics-2 {negative population} -body {
    measure::statistics {-3 -1}
} -match near -result {{-2.0 1.4142136} 1e-6}

test statistics-3 {one value is no population} -body {
    measure::statistics {3}
} -returnCodes error -match glob -result {*at least 2*}

test statistics-4 {garbled value} -body {
    measure::statistics {1 2 nan}
} -returnCodes error -match glob -result {*non-numeric*}

# FREQUENCY RESPONSE

test corner_frequency-1 {single pole} -body {
    set freqs [decades 1 1e6 20]
    set magnitudes {}
    foreach f $freqs {
        lappend magnitudes [expr {3 / hypot(1, $f / 1234.0)}]
    }
    expr {[measure::corner_frequency $freqs $magnitudes] / 1234.0}
} -match near -result {1 0.01}

test corner_frequency-2 {never falls 3 dB} -body {
    measure::corner_frequency {1 10 100} {1 0.9 0.8}
} -returnCodes error -match glob -result {*never falls*}

test corner_frequency-3 {frequencies out of order} -body {
    measure::corner_frequency {1 100 10} {1 0.5 0.1}
} -returnCodes error -match glob -result {*increasing*}

test corner_frequency-4 {zero reference} -body {
    measure::corner_frequency {1 10 100} {0 0.5 0.1}
} -returnCodes error -match glob -result {*must be positive*}

test at-1 {interpolation in log frequency} -body {
    measure::at {10 100 1000} {1 2 3} [expr {sqrt(10) * 10}]
} -match near -result {1.5 1e-12}

test at-2 {frequency beyond the sweep} -body {
    measure::at {10 100 1000} {1 2 3} 2000
} -returnCodes error -match glob -result {*outside*}

test phase_margin-1 {two poles} -body {
    set gain 100.0
    set f1 10.0
    set f2 1000.0
    lassign [return_ratio [decades 0.1 1e7 50] $gain [list $f1 $f2]] re im
    set b [expr {1 / $f1 ** 2 + 1 / $f2 ** 2}]
    set a [expr {1 / ($f1 * $f2) ** 2}]
    set crossing [expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * (1 - $gain ** 2))) / (2 * $a))}]
    set expected [expr {180 - (atan($crossing / $f1) + atan($crossing / $f2)) * 180 / $::pi}]
    expr {[measure::phase_margin [decades 0.1 1e7 50] $re $im] - $expected}
} -match near -result {0 0.2}

test phase_margin-2 {three poles past -180 degrees need unwrapping} -body {
    set gain 1000.0
    set pole 10.0
    lassign [return_ratio [decades 0.1 1e7 50] $gain [list $pole $pole $pole]] re im
    set crossing [expr {$pole * sqrt($gain ** (2 / 3.0) - 1)}]
    set expected [expr {180 - 3 * atan($crossing / $pole) * 180 / $::pi}]
    list [expr {$expected < 0}] [expr {[measure::phase_margin [decades 0.1 1e7 50] $re $im] - $expected}]
} -match near -result {{1 0} 0.2}

test phase_margin-3 {inverted return ratio} -body {
    lassign [return_ratio [decades 0.1 1e7 20] -100.0 {10.0 1000.0}] re im
    measure::phase_margin [decades 0.1 1e7 20] $re $im
} -returnCodes error -match glob -result {*positive feedback*}

test phase_margin-4 {loop gain below one from the start} -body {
    lassign [return_ratio [decades 0.1 1e7 20] 0.5 {10.0 1000.0}] re im
    measure::phase_margin [decades 0.1 1e7 20] $re $im
} -result 180.0

test phase_margin-5 {never crosses unity} -body {
    lassign [return_ratio [decades 0.1 100 20] 100.0 {10.0 1000.0}] re im
    measure::phase_margin [decades 0.1 100 20] $re $im
} -returnCodes error -match glob -result {*never falls below 1*}

# Series voltage and shunt current injections for a driver of
# transconductance 1 uS and output conductance 1 nS into a load of 2 nS and
# 1 pF: T = gm / (go + gl + jwC).
proc injections {freqs} {
    set lists {{} {} {} {}}
    foreach f $freqs {
        set wc [expr {2 * $::pi * $f * 1e-12}]
        set gl 2e-9
        # Tv = (gm + gl + jwC) / go, Ti = (gm + go) / (gl + jwC)
        lset lists 0 end+1 [expr {(1e-6 + $gl) / 1e-9}]
        lset lists 1 end+1 [expr {$wc / 1e-9}]
        set den [expr {$gl ** 2 + $wc ** 2}]
        lset lists 2 end+1 [expr {(1e-6 + 1e-9) * $gl / $den}]
        lset lists 3 end+1 [expr {-(1e-6 + 1e-9) * $wc / $den}]
    }
    return $lists
}

test double_injection-1 {return ratio of a one-pole loop, both parts} -body {
    lassign [measure::double_injection {*}[injections {1 477 1e4}]] re im
    set result {}
    foreach f {1 477 1e4} r $re i $im {
        set wc [expr {2 * $::pi * $f * 1e-12}]
        set den [expr {3e-9 ** 2 + $wc ** 2}]
        lappend result [expr {$r / (1e-6 * 3e-9 / $den) - 1}] [expr {$i / (-1e-6 * $wc / $den) - 1}]
    }
    set result
} -match near -result {{0 0 0 0 0 0} 1e-9}

test double_injection-2 {neither injection alone is the return ratio} -body {
    lassign [injections 1] re_tv - re_ti
    lassign [measure::double_injection {*}[injections 1]] re
    list [expr {round($re_tv)}] [expr {round($re_ti)}] [expr {round([lindex $re 0])}]
} -result {1002 500 333}

test double_injection-3 {garbled value} -body {
    measure::double_injection {1 2} {0 0} {1 x} {0 0}
} -returnCodes error -match glob -result {*re_ti has a non-numeric value*}

test double_injection-4 {unequal lengths} -body {
    measure::double_injection {1 2} {0 0} {1} {0 0}
} -returnCodes error -match glob -result {*unequal length*}

test double_injection-5 {no points} -body {
    measure::double_injection {} {} {} {}
} -returnCodes error -match glob -result {*no points*}

# AVERAGES

test mean-1 {ramp over a window between samples} -body {
    set times [grid 0 1 50]
    measure::mean $times [sample $times {3 * $t + 1}] 0.13 0.71
} -match near -result {2.26 1e-9}

test mean-2 {window before the data} -body {
    set times [grid 0 1 50]
    measure::mean $times [sample $times {3 * $t + 1}] -0.1 0.5
} -returnCodes error -match glob -result {*outside the data*}

# OUTPUT

test report-1 {six significant digits} -body {
    measure::report modulator.error_pct 1.234567891
} -output "modulator.error_pct = 1.23457\n"

test report-2 {non-numeric value} -body {
    measure::report gain nan
} -returnCodes error -match glob -result {*not a number*}

# STEP RESPONSE

# Second-order step of damping zeta at t = 1, from 1 to 3 (sign 1) or to -1
# (sign -1), sampled unevenly;
# the overshoot is exp(-pi zeta / sqrt(1 - zeta^2)).
proc second_order {zeta sign} {
    set times [grid 0 20 4000]
    set values {}
    set omega 2.0
    set damped [expr {$omega * sqrt(1 - $zeta * $zeta)}]
    foreach t $times {
        if {$t < 1} {
            lappend values 1.0
            continue
        }
        set u [expr {$t - 1}]
        set response [expr {1 - exp(-$zeta * $omega * $u) * (cos($damped * $u) \
            + $zeta / sqrt(1 - $zeta * $zeta) * sin($damped * $u))}]
        lappend values [expr {1.0 + $sign * 2.0 * $response}]
    }
    return [list $times $values]
}

test overshoot-1 {rising step, zeta 0.5} -body {
    lassign [second_order 0.5 1] times values
    measure::overshoot $times $values 1 20
} -match near -result [list [expr {100 * exp(-$pi * 0.5 / sqrt(0.75))}] 0.3]

test overshoot-2 {falling step gives the same overshoot} -body {
    lassign [second_order 0.5 -1] times values
    measure::overshoot $times $values 1 20
} -match near -result [list [expr {100 * exp(-$pi * 0.5 / sqrt(0.75))}] 0.3]

test overshoot-3 {heavier damping, smaller overshoot} -body {
    lassign [second_order 0.8 1] times values
    measure::overshoot $times $values 1 20
} -match near -result [list [expr {100 * exp(-$pi * 0.8 / sqrt(0.36))}] 0.2]

test overshoot-4 {no step fails} -body {
    measure::overshoot {0 1 2 3} {1 1 1 1} 1 3
} -returnCodes error -match glob -result {*no step*}

test overshoot-5 {window outside the data fails} -body {
    measure::overshoot {0 1 2 3} {1 1 2 2} 1 5
} -returnCodes error -match glob -result {*outside the data*}

# SIMULATOR LOG

test log-1 {clean operating points pass} -body {
    measure::require_dc_operating_points [makeFile "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" clean.log]
} -result {}

test log-2 {transient fallback fails} -body {
    measure::require_dc_operating_points [makeFile "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" fallback.log]
} -returnCodes error -match glob -result {*fell back to a transient*}

test log-3 {missing log fails} -body {
    measure::require_dc_operating_points [file join $scratch none.log]
} -returnCodes error -match glob -result {*no log*}

test log-4 {empty log fails} -body {
    measure::require_dc_operating_points [makeFile "" empty.log]
} -returnCodes error -match glob -result {*empty*}

test log-5 {transient_fallback reads a clean log as 0} -body {
    measure::transient_fallback [file join [file dirname [info script]] cases op_clean.log]
} -result 0

test log-6 {transient_fallback reads a fallback as 1} -body {
    measure::transient_fallback [file join [file dirname [info script]] cases op_fallback.log]
} -result 1

test log-7 {transient_fallback on a missing log fails} -body {
    measure::transient_fallback [file join $scratch none.log]
} -returnCodes error -match glob -result {*no log*}

test log-8 {transient_fallback on an empty log fails} -body {
    measure::transient_fallback [makeFile "  \n" blank.log]
} -returnCodes error -match glob -result {*empty*}

test slope-1 {rising line} -body {
    measure::slope {-4e-9 0 4e-9} {1e-9 5e-9 9e-9}
} -match near -result {1.0 1e-9}

test slope-2 {falling line, unequal steps, offset} -body {
    measure::slope {-2 1 3 10} {7 1 -3 -17}
} -match near -result {-2.0 1e-9}

test slope-3 {least squares through scattered points} -body {
    measure::slope {0 1 2} {0 2 1}
} -match near -result {0.5 1e-9}

test slope-4 {one x value has no slope} -body {
    measure::slope {3 3} {1 2}
} -returnCodes error -match glob -result {*every x*}

test slope-5 {garbled value} -body {
    measure::slope {0 1} {0 one}
} -returnCodes error -match glob -result {*non-numeric*}

test bilinear-1 {product term alone, symmetric rectangle} -body {
    measure::bilinear {{4 4 16} {4 -4 -16} {-4 4 -16} {-4 -4 16}}
} -match near -result {1.0 1e-12}

test bilinear-2 {offsets and single terms drop out, any order} -body {
    # f = 3 + 2a - b + 0.5ab on a = {1, 5}, b = {-2, 6}
    measure::bilinear {{5 6 22} {1 -2 6} {1 6 2} {5 -2 10}}
} -match near -result {0.5 1e-12}

test bilinear-3 {inverted product gives a negative coefficient} -body {
    measure::bilinear {{-1 -1 -2} {1 1 -2} {1 -1 2} {-1 1 2}}
} -match near -result {-2.0 1e-12}

test bilinear_terms-1 {every term of a known surface, off-centre rectangle} -body {
    # value = 2 + 3 (a - 3) - 0.5 (b - 2) + 0.25 (a - 3)(b - 2)
    set points {}
    foreach a {1 5} {
        foreach b {-2 6} {
            lappend points [list $a $b [expr {2 + 3 * ($a - 3) - 0.5 * ($b - 2) + 0.25 * ($a - 3) * ($b - 2)}]]
        }
    }
    measure::bilinear_terms $points
} -match near -result {{2 3 -0.5 0.25} 1e-12}

test bilinear_terms-2 {the same surface with its corners in another order} -body {
    measure::bilinear_terms {{5 6 8} {1 -2 0} {5 -2 8} {1 6 -8}}
} -match near -result {{2 3 -0.5 0.25} 1e-12}

test bilinear_terms-3 {a term in b alone of either sign} -body {
    list [measure::bilinear_terms {{-1 -1 -4} {1 -1 -4} {-1 1 4} {1 1 4}}] \
        [measure::bilinear_terms {{-1 -1 4} {1 -1 4} {-1 1 -4} {1 1 -4}}]
} -result {{0.0 0.0 4.0 0.0} {0.0 0.0 -4.0 0.0}}

test bilinear_terms-4 {garbled value} -body {
    measure::bilinear_terms {{-1 -1 1} {1 -1 1} {-1 1 1} {1 1 one}}
} -returnCodes error -match glob -result {*non-numeric*}

test bilinear_terms-5 {three points fail} -body {
    measure::bilinear_terms {{1 1 1} {1 -1 -1} {-1 1 -1}}
} -returnCodes error -match glob -result {*need 4 points*}

test bilinear-4 {three points fail} -body {
    measure::bilinear {{1 1 1} {1 -1 -1} {-1 1 -1}}
} -returnCodes error -match glob -result {*need 4 points*}

test bilinear-5 {points off a rectangle fail} -body {
    measure::bilinear {{1 1 1} {1 -1 -1} {-1 1 -1} {-2 -1 1}}
} -returnCodes error -match glob -result {*rectangle*}

test bilinear-6 {repeated corner fails} -body {
    measure::bilinear {{1 1 1} {1 1 1} {-1 -1 1} {1 -1 -1}}
} -returnCodes error -match glob -result {*repeated*}

test bilinear-7 {garbled value} -body {
    measure::bilinear {{1 1 1} {1 -1 -1} {-1 1 x} {-1 -1 1}}
} -returnCodes error -match glob -result {*non-numeric*}

test agreement-1 {model high, worst first} -body {
    measure::agreement {3.3e-9 -3.2e-9 1e-9} {3.2e-9 -3.15e-9 1e-9} 3.2e-9
} -match near -result {3.125 1e-9}

test agreement-2 {model low, worst last} -body {
    measure::agreement {3.2e-9 -3.3e-9} {3.17e-9 -3.2e-9} 3.2e-9
} -match near -result {-3.125 1e-9}

test agreement-3 {model of the wrong sign} -body {
    measure::agreement {-3.2e-9} {3.2e-9} 3.2e-9
} -match near -result {-200.0 1e-9}

test agreement-4 {unequal lengths} -body {
    measure::agreement {1 2} {1} 3.2
} -returnCodes error -match glob -result {*unequal length*}

test agreement-5 {garbled value} -body {
    measure::agreement {1 2} {1 2x} 3.2
} -returnCodes error -match glob -result {*non-numeric*}

test gain_floor-1 {an exact gain leaves nothing} -body {
    measure::gain_floor {3.2 -3.2 3.2 -3.2} {1.6 -1.6 1.6 -1.6} 3.2
} -match near -result {0.0 1e-9}

test gain_floor-2 {an offset cannot be taken out by gain} -body {
    measure::gain_floor {3.2 -3.2} {3.3 -3.1} 3.2
} -match near -result {3.125 1e-9}

test gain_floor-3 {unequal gains split the difference, either order} -body {
    list [measure::gain_floor {1 2} {1 2.4} 10] [measure::gain_floor {2 1} {2.4 1} 10]
} -match near -result {{1.3333333 1.3333333} 1e-6}

test gain_floor-4 {zero ideal values fail} -body {
    measure::gain_floor {0 0} {1 2} 3.2
} -returnCodes error -match glob -result {*every ideal value is zero*}

test gain_floor-5 {garbled value} -body {
    measure::gain_floor {1 2} {1 two} 3.2
} -returnCodes error -match glob -result {*non-numeric*}

test crossing-1 {rising line meets a falling one} -body {
    measure::crossing {0 1 2 3} {0 1 2 3} {3 2.5 2 1.5}
} -match near -result {2.0 1e-12}

test crossing-2 {falling axis, crossing between samples} -body {
    measure::crossing {0.4 0.3 0.2 0.1} {5 4 3 2} {1 2 4 8}
} -match near -result {0.23333333 1e-8}

test crossing-3 {first of two crossings} -body {
    measure::crossing {0 1 2 3 4} {0 2 0 -2 0} {1 1 1 1 1}
} -match near -result {0.5 1e-12}

test crossing-4 {curves that never cross} -body {
    measure::crossing {0 1 2} {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {*do not cross*}

test crossing-5 {unequal lengths} -body {
    measure::crossing {0 1 2} {1 2 3} {0 0}
} -returnCodes error -match glob -result {*unequal length*}

test crossing-6 {garbled value} -body {
    measure::crossing {0 1} {1 -1} {0 zero}
} -returnCodes error -match glob -result {*non-numeric*}

test fixed_point-1 {a map of slope -0.5, as an overshooting pass} -body {
    # g(y) = 0.2 - 0.5 y, fixed at 0.2 / 1.5
    measure::fixed_point 0 0.2 0.2 0.1
} -match near -result {0.13333333 1e-8}

test fixed_point-2 {the trials in the other order} -body {
    measure::fixed_point 0.2 0.1 0 0.2
} -match near -result {0.13333333 1e-8}

test fixed_point-3 {a map of slope 2 still has its fixed point} -body {
    # g(y) = -0.1 + 2 y, fixed at 0.1
    measure::fixed_point 0 -0.1 0.2 0.3
} -match near -result {0.1 1e-12}

test fixed_point-4 {equal held levels give the second outcome} -body {
    measure::fixed_point 0.3 0.31 0.3 0.32
} -match near -result {0.32 1e-12}

test fixed_point-5 {slope 1 has no fixed point} -body {
    measure::fixed_point 0 0.1 0.2 0.3
} -returnCodes error -match glob -result {*slope 1*}

test fixed_point-6 {garbled value} -body {
    measure::fixed_point 0 0.1 x 0.3
} -returnCodes error -match glob -result {*held2*not a number*}

test join_outward-1 {sweeps up and down from 0.3 V become one falling sweep} -body {
    measure::join_outward {0.3 0.302 0.304} {0.3 0.298 0.296 0.294}
} -match near -result {{0.304 0.302 0.3 0.298 0.296 0.294} 1e-12}

test join_outward-2 {order of the two sweeps sets the direction} -body {
    measure::join_outward {5 4} {5 6 7}
} -match near -result {{4 5 6 7} 1e-12}

test join_outward-3 {lone common point} -body {
    measure::join_outward {2e-9} {2e-9}
} -match near -result {2e-9 1e-21}

test join_outward-4 {missing sweep} -body {
    measure::join_outward {} {0.3 0.298}
} -returnCodes error -match glob -result {*common point*}

test join_outward-5 {garbled value} -body {
    measure::join_outward {0.3 0.302} {0.3 nan}
} -returnCodes error -match glob -result {*non-numeric*}

test cascade-1 {product of three magnitudes} -body {
    measure::cascade {1 2 4} {0.5 0.5 0.25} {3 1 1}
} -match near -result {{1.5 1.0 1.0} 1e-12}

test cascade-2 {two equal poles put the corner at 0.644 of either} -body {
    set freqs [decades 10 1e6 40]
    set pole [lmap f $freqs {expr {1 / hypot(1, $f / 1e4)}}]
    measure::corner_frequency $freqs [measure::cascade $pole $pole]
} -match near -result {6436 15}

test cascade-3 {unequal lengths} -body {
    measure::cascade {1 2} {1}
} -returnCodes error -match glob -result {*unequal length*}

test cascade-4 {nothing given} -body {
    measure::cascade
} -returnCodes error -match glob -result {*no magnitudes*}

test require_clean_log-1 {healthy run passes} -body {
    measure::require_clean_log [file join $cases clean.log]
} -result {}

test require_clean_log-2 {gmin stepping failed, source stepping reached the operating point} -body {
    measure::require_clean_log [file join $cases source_stepping.log]
} -result {}

test require_clean_log-3 {failed operating point} -body {
    measure::require_clean_log [file join $cases operating_point_failed.log]
} -returnCodes error -match glob -result {*transient*}

test require_clean_log-4 {transient fallback that finished} -body {
    measure::require_clean_log [file join $cases transient_fallback.log]
} -returnCodes error -match glob -result {*fell back to a transient*}

test require_clean_log-5 {aborted sweep} -body {
    measure::require_clean_log [file join $cases sweep_aborted.log]
} -returnCodes error -match glob -result {*trouble with node*}

test require_clean_log-6 {device models not loaded} -body {
    measure::require_clean_log [file join $cases model_missing.log]
} -returnCodes error -match glob -result {*Model issue*}

test require_clean_log-7 {missing log} -body {
    measure::require_clean_log [file join $cases absent.log]
} -returnCodes error -match glob -result {*no log*}

cleanupTests
file delete -force $scratch
