package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] posts-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set runs [file join $scratch runs]
file mkdir $runs

# HELPERS

# Runs a post script on a run folder, as signoff does, and returns its
# figures as a dict; a failing script raises its message.
proc post {name folder} {
    global root env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches post $name.tcl] 2>@1} output]
    array unset env SIGNOFF_DIR
    array set env $saved
    if {$code} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc folder {name log files} {
    global runs cases
    set path [file join $runs $name]
    file delete -force $path
    file mkdir $path
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $path run.log]
    }
    foreach {target source} $files {
        file copy [file join $cases $source] [file join $path $target]
    }
    return $path
}

# Divisor of the divide_wave deck: 40 nA held to 1 ms, then a 250 Hz
# triangle between 40 and 60 nA to 9 ms.
proc divisor {t} {
    set phase [expr {fmod(max($t - 1e-3, 0.0), 4e-3)}]
    if {$phase < 2e-3} {
        return [expr {40e-9 + 20e-9 * $phase / 2e-3}]
    }
    return [expr {60e-9 - 20e-9 * ($phase - 2e-3) / 2e-3}]
}

# Writes divide_wave.dat with iout = (200 nA2 / divisor) * (1 + error),
# where errors is a dict of relative errors at sample indices (10 us apart)
# and default the error everywhere else.
proc wave {folder default {errors {}}} {
    set handle [open [file join $folder divide_wave.dat] w]
    puts $handle " time              divisor           iout"
    for {set index 0} {$index <= 900} {incr index} {
        set t [expr {$index * 1e-5}]
        set d [divisor $t]
        set error [expr {[dict exists $errors $index] ? [dict get $errors $index] : $default}]
        puts $handle [format " %.10e  %.10e  %.10e" $t $d [expr {200e-18 / $d * (1 + $error)}]]
    }
    close $handle
    return $folder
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

# DIVIDE WAVE

test divide_wave-1 {2 percent high everywhere} -body {
    set figures [post divide_wave [wave [folder wave1 op_clean.log {}] 0.02]]
    list [dict get $figures wave_error_pct] [dict get $figures wave_signed_pct]
} -match near -result {{2 2} 1e-6}

test divide_wave-2 {twice the quotient is 100 percent} -body {
    set figures [post divide_wave [wave [folder wave2 op_clean.log {}] 1.0]]
    dict get $figures wave_signed_pct
} -match near -result {100 1e-6}

test divide_wave-3 {inverted output is -200 percent} -body {
    set figures [post divide_wave [wave [folder wave3 op_clean.log {}] -2.0]]
    list [dict get $figures wave_error_pct] [dict get $figures wave_signed_pct]
} -match near -result {{200 -200} 1e-6}

test divide_wave-4 {low worst at 8 ms after a high one at 6 ms} -body {
    set figures [post divide_wave [wave [folder wave4 op_clean.log {}] 0.0 {600 0.03 800 -0.05}]]
    dict get $figures wave_signed_pct
} -match near -result {-5 1e-6}

test divide_wave-5 {high worst at 8 ms after a low one at 6 ms} -body {
    set figures [post divide_wave [wave [folder wave5 op_clean.log {}] 0.0 {600 -0.03 800 0.05}]]
    dict get $figures wave_signed_pct
} -match near -result {5 1e-6}

test divide_wave-6 {settling before the last period is left out} -body {
    set figures [post divide_wave [wave [folder wave6 op_clean.log {}] 0.01 {200 0.5 490 -0.5}]]
    dict get $figures wave_signed_pct
} -match near -result {1 1e-6}

test divide_wave-7 {error at the first sample of the last period counts} -body {
    set figures [post divide_wave [wave [folder wave7 op_clean.log {}] 0.0 {501 -0.2}]]
    dict get $figures wave_signed_pct
} -match near -result {-20 1e-6}

test divide_wave-8 {missing waveform fails} -body {
    post divide_wave [folder wave8 op_clean.log {}]
} -returnCodes error -match glob -result {*no such file*}

test divide_wave-9 {garbled waveform fails} -body {
    set path [wave [folder wave9 op_clean.log {}] 0.0]
    set handle [open [file join $path divide_wave.dat] a]
    puts $handle " 9.0100000000e-03  4.0000000000e-08  nan"
    close $handle
    post divide_wave $path
} -returnCodes error -match glob -result {*non-numeric*}

test divide_wave-10 {transient operating point fails} -body {
    post divide_wave [wave [folder wave10 op_fallback.log {}] 0.0]
} -returnCodes error -match glob -result {*fell back to a transient*}

test divide_wave-11 {missing log fails} -body {
    post divide_wave [wave [folder wave11 {} {}] 0.0]
} -returnCodes error -match glob -result {*no log*}

# NO REFERENCE

test noref-1 {output, supply, pins and a DC operating point} -body {
    set figures [post noref [folder noref1 op_clean.log {noref.dat noref.txt}]]
    dict values $figures
} -match near -result {{-3.9 8.5 100 90 1} 1e-9}

test noref-2 {transient fallback is printed, not hidden} -body {
    set figures [post noref [folder noref2 op_fallback.log {noref.dat noref.txt}]]
    list [dict get $figures iout_na] [dict get $figures dc_operating_point]
} -match near -result {{-3.9 0} 1e-9}

test noref-3 {garbled output fails} -body {
    post noref [folder noref3 op_clean.log {noref.dat noref_garbled.txt}]
} -returnCodes error -match glob -result {*non-numeric*}

test noref-4 {missing log fails} -body {
    post noref [folder noref4 {} {noref.dat noref.txt}]
} -returnCodes error -match glob -result {*no log*}

test noref-5 {missing operating point fails} -body {
    post noref [folder noref5 op_clean.log {}]
} -returnCodes error -match glob -result {*no such file*}

# LOOP

test loop-1 {transient fallback under the AC runs fails} -body {
    post loop [folder loop1 op_fallback.log {}]
} -returnCodes error -match glob -result {*fell back to a transient*}

test loop-2 {a clean log passes on to the AC data} -body {
    post loop [folder loop2 op_clean.log {}]
} -returnCodes error -match glob -result {*ac_0_0.dat*}

test loop-3 {missing log fails} -body {
    post loop [folder loop3 {} {}]
} -returnCodes error -match glob -result {*no log*}

# RANGE CHANGE

# Writes range_change.dat, low range to 2 ms, high to 4 ms and low again to
# stop, with a 5 nA kick for 50 us after each edge, and the two operating
# points in range_change_static.dat.
proc steps {folder low high back {stop 6e-3} {statics {1.8e-9 0.18e-9}}} {
    set handle [open [file join $folder range_change.dat] w]
    puts $handle " time              iout"
    for {set index 0} {$index <= round($stop * 1e5)} {incr index} {
        set t [expr {$index / 1e5}]
        set level [expr {$index <= 200 ? $low : ($index <= 400 ? $high : $back)}]
        if {($index > 200 && $index < 205) || ($index > 400 && $index < 405)} {
            set level [expr {$level + 5e-9}]
        }
        puts $handle [format " %.10e  %.10e" $t $level]
    }
    close $handle
    set handle [open [file join $folder range_change_static.dat] w]
    puts $handle " time              low_static        high_static"
    puts $handle " 0.0000000000e+00  [join $statics {  }]"
    close $handle
    return $folder
}

test range_change-1 {one percent low, two percent high, kicks left out} -body {
    set figures [post range_change [steps [folder range1 op_clean.log {}] 1.832e-9 -0.46e-9 1.832e-9]]
    list [dict get $figures low_error_pct] [dict get $figures high_error_pct] [dict get $figures settled_error_pct]
} -match near -result {{1 2 2} 1e-6}

test range_change-2 {high range left at the low-range output is caught} -body {
    set figures [post range_change [steps [folder range2 op_clean.log {}] 1.8e-9 1.8e-9 1.8e-9]]
    list [dict get $figures high_na] [dict get $figures high_error_pct]
} -match near -result {{1.8 5.0625} 1e-6}

test range_change-3 {worse return counts} -body {
    set figures [post range_change [steps [folder range3 op_clean.log {}] 1.816e-9 0.18e-9 1.752e-9]]
    dict get $figures low_error_pct
} -match near -result {1.5 1e-6}

test range_change-4 {worse first visit counts} -body {
    set figures [post range_change [steps [folder range4 op_clean.log {}] 1.752e-9 0.18e-9 1.816e-9]]
    dict get $figures low_error_pct
} -match near -result {1.5 1e-6}

test range_change-5 {inverted output is far off} -body {
    set figures [post range_change [steps [folder range5 op_clean.log {}] -1.8e-9 -0.18e-9 -1.8e-9]]
    list [dict get $figures low_error_pct] [dict get $figures high_error_pct]
} -match near -result {{112.5 1.125} 1e-6}

test range_change-6 {run stopped after the first edge fails} -body {
    post range_change [steps [folder range6 op_clean.log {}] 1.8e-9 0.18e-9 1.8e-9 2.5e-3]
} -returnCodes error -match glob -result {*outside the data*}

test range_change-7 {garbled operating point fails} -body {
    post range_change [steps [folder range7 op_clean.log {}] 1.8e-9 0.18e-9 1.8e-9 6e-3 {1.8e-9 nan}]
} -returnCodes error -match glob -result {*non-numeric*}

test range_change-8 {missing waveform fails} -body {
    set path [steps [folder range8 op_clean.log {}] 1.8e-9 0.18e-9 1.8e-9]
    file delete [file join $path range_change.dat]
    post range_change $path
} -returnCodes error -match glob -result {*no such file*}

test range_change-9 {transient operating point fails} -body {
    post range_change [steps [folder range9 op_fallback.log {}] 1.8e-9 0.18e-9 1.8e-9]
} -returnCodes error -match glob -result {*fell back to a transient*}

cleanupTests
file delete -force $scratch
