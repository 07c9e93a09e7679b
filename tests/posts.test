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

# PAIR_OFF

# Writes one pair_off_N.dat for each {selected draw n1} case, in amperes.
proc pair_cases {name cases {garble ""}} {
    set path [folder $name op_clean.log {}]
    set index 0
    foreach case $cases {
        lassign $case selected draw n1
        set handle [open [file join $path pair_off_$index.dat] w]
        puts $handle " selected  common  difference  draw  n1"
        if {$garble ne ""} {
            set draw $garble
        }
        puts $handle " $selected  0.2  0  $draw  $n1"
        close $handle
        incr index
    }
    return $path
}

test pair_off-1 {worst draw of each range in picoamps} -body {
    set figures [post pair_off [pair_cases pair1 {{0 2e-12 1e-12} {0 -3e-12 0} {1 6e-12 -4e-12} {1 1e-12 2e-12}}]]
    dict values $figures
} -match near -result {{3 1 6 -4 6} 1e-9}

test pair_off-2 {larger draw listed first} -body {
    set figures [post pair_off [pair_cases pair2 {{0 -7e-12 0} {0 5e-12 0} {1 1e-12 0} {1 2e-12 0}}]]
    list [dict get $figures off_x_low_pa] [dict get $figures off_x_pa]
} -match near -result {{7 7} 1e-9}

test pair_off-3 {larger draw listed last} -body {
    set figures [post pair_off [pair_cases pair3 {{0 5e-12 0} {0 -7e-12 0} {1 2e-12 0} {1 9e-12 0}}]]
    list [dict get $figures off_x_low_pa] [dict get $figures off_x_high_pa] [dict get $figures off_x_pa]
} -match near -result {{7 9 9} 1e-9}

test pair_off-4 {a range with no case fails} -body {
    post pair_off [pair_cases pair4 {{0 1e-12 0}}]
} -returnCodes error -match glob -result {*no case in the high range*}

test pair_off-5 {garbled draw fails} -body {
    post pair_off [pair_cases pair5 {{0 1e-12 0} {1 1e-12 0}} 1.2.3e-12]
} -returnCodes error -match glob -result {*non-numeric*}

test pair_off-6 {missing data fails} -body {
    post pair_off [folder pair6 op_clean.log {}]
} -returnCodes error -match glob -result {*no pair_off_*}

test pair_off-7 {transient operating point fails} -body {
    post pair_off [folder pair7 op_fallback.log {}]
} -returnCodes error -match glob -result {*fell back to a transient*}

cleanupTests
file delete -force $scratch
