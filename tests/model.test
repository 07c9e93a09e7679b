package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

# Points files go to the tcltest folder, compiled images and outputs beside it.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir [file join $scratch cases]
configure -tmpdir [file join $scratch cases]

set pi [expr {acos(-1.0)}]

# HELPERS

set figures {
    gain_low 0.5 gain_high 2.0 feed1_low 0 feed1_high 0 feed2_low 0 feed2_high 0
    offset_low 0 offset_high 0 pole_low_hz 1e6 pole_high_hz 1e6
    out_min_low -4e-9 out_max_low 4e-9 out_min_high -50e-9 out_max_high 50e-9
    ib1_low 5e-9 ib1_high 50e-9 step_s 1e-6
}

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

# Compiles the testbench with the figures, some replaced or left out.
proc build {changes {leave_out {}}} {
    global root scratch figures
    set options {}
    dict for {name value} [dict merge $figures $changes] {
        if {$name ni $leave_out} {
            lappend options -Pmuldiv_tb.$name=$value
        }
    }
    set image [file join $scratch muldiv.vvp]
    file delete -force $image
    exec iverilog -g2012 -s muldiv_tb {*}$options -o $image \
        [file join $root model muldiv.sv] [file join $root model muldiv_tb.sv]
    return $image
}

proc simulate {image arguments} {
    global scratch
    set output [file join $scratch out.dat]
    file delete -force $output
    exec vvp -n $image {*}$arguments +out=$output
    return [measure::read_table $output]
}

proc points {image lines {settle_s 20e-6}} {
    set path [makeFile [join $lines \n] points.txt]
    measure::column [simulate $image [list +mode=points +points=$path +settle_s=$settle_s]] iout
}

# PRODUCT

test model-1 {product, gain and sign in both quadrants of the low range} -body {
    points [build {}] {{0 4e-9 4e-9} {0 -4e-9 4e-9} {0 2e-9 -3e-9}}
} -match near -result {{1.6e-9 -1.6e-9 -0.6e-9} 1e-14}

test model-2 {high range takes its own gain and divisor} -body {
    points [build {}] {{1 20e-9 10e-9}}
} -match near -result {8e-9 1e-13}

test model-3 {output clips at each end of its range} -body {
    points [build {}] {{1 40e-9 40e-9} {1 -40e-9 40e-9} {0 4e-9 4e-9}}
} -match near -result {{50e-9 -50e-9 1.6e-9} 1e-13}

test model-4 {I_in1 beyond the divisor stops at the divisor} -body {
    points [build {}] {{0 10e-9 2e-9} {0 -10e-9 2e-9}}
} -match near -result {{1e-9 -1e-9} 1e-14}

test model-12 {each range adds its own single-input terms and offset} -body {
    set image [build {feed1_low 0.1e-9 feed2_low -0.05 offset_low 0.02e-9
        feed1_high 3e-9 feed2_high 0.02 offset_high -1e-9}]
    points $image {{0 4e-9 4e-9} {0 -4e-9 4e-9} {0 4e-9 -4e-9} {0 0 0} {1 20e-9 -10e-9}}
} -match near -result {{1.50e-9 -1.86e-9 -1.30e-9 0.02e-9 -8.0e-9} 1e-14}

test model-13 {an input term sums before the output clips} -body {
    points [build {offset_high 20e-9}] {{1 40e-9 40e-9} {1 -40e-9 40e-9}}
} -match near -result {{50e-9 -44e-9} 1e-13}

# POLE

test model-5 {one time constant reaches 63 percent} -body {
    set tau 100e-6
    points [build [list pole_low_hz [expr {1 / (2 * $pi * $tau)}]]] {{0 4e-9 4e-9}} $tau
} -match near -result {1.0113929e-9 2e-13}

test model-6 {the divisor of the triangle sets the quotient} -body {
    set table [simulate [build {gain_high 1.0}] {+mode=triangle +range=1 +iin1=10e-9
        +iin2=20e-9 +ib1_min=40e-9 +ib1_max=60e-9 +frequency=250 +duration_s=8e-3
        +record_s=4e-3 +sample_every=10}]
    set divisors [measure::column $table ib1]
    list [llength $divisors] [format %.4g [tcl::mathfunc::min {*}$divisors]] \
        [format %.4g [tcl::mathfunc::max {*}$divisors]] \
        [expr {abs([measure::quotient_error $divisors [measure::column $table iout] 200e-18]) < 0.1}]
} -result {400 4e-08 6e-08 1}

test model-7 {two sines give their product} -body {
    set table [simulate [build {gain_low 1.0}] {+mode=sines +range=0 +amplitude1=3e-9
        +frequency1=50 +amplitude2=3e-9 +frequency2=1000 +duration_s=45e-3 +record_s=20e-3
        +sample_every=5}]
    set times [measure::column $table time]
    # 3 nA times 3 nA over 5 nA puts 0.9 nA in each sideband.
    measure::magnitude [measure::phasor $times [measure::column $table iout] 1050 \
        [lindex $times 0] [expr {[lindex $times 0] + 20e-3}]]
} -match near -result {0.9e-9 2e-12}

# FAILURES

test model-8 {a figure left out stops the elaboration} -body {
    build {} {gain_high}
} -returnCodes error -match glob -result {*Missing value for parameter*gain_high*}

test model-9 {garbled point fails} -body {
    points [build {}] {{0 4e-9 4e-9} {0 four 4e-9}}
} -returnCodes error -match glob -result {*line 2*not: range iin1 iin2*}

test model-10 {unknown mode fails} -body {
    simulate [build {}] {+mode=sweep}
} -returnCodes error -match glob -result {*unknown +mode=sweep*}

test model-11 {missing stimulus figure fails} -body {
    simulate [build {}] {+mode=triangle +range=1 +iin1=10e-9}
} -returnCodes error -match glob -result {*no +iin2*}

cleanupTests
file delete -force $scratch
