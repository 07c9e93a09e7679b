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

# HEADROOM

# Writes the eight operating points of the headroom deck. The selected pair
# (l in the low range, h in the high range) has 0.2 V across it and the
# other pair none, and changes is a list of range, point, name and value.
proc headroom {name log {changes {}}} {
    set path [folder $name $log {}]
    foreach range {0 1} {
        foreach point {0 1 2 3} {
            set v [dict create supply 0.8 pin1 0.071 pin2 0.072 pinb 0.073 pin3 0.07 \
                x 0.25 vcm [expr {$range ? 0.33 : 0.3}] sum 0.25 \
                diode1 0.45 diode2 0.45 diode3 0.45 copy1 0.07 copy2 0.07 copy3 0.07 \
                gate0 0.371 gate1 0.373 gate2 0.372 gate3 0.37]
            foreach ota {1 2 3} {
                set selected [expr {$range ? {sh 0.52 dha 0.32 dhb 0.32} : {sl 0.55 dla 0.35 dlb 0.35}}]
                set other [expr {$range ? {sl 0.6 dla 0.6 dlb 0.6} : {sh 0.6 dha 0.6 dhb 0.6}}]
                foreach {node value} [concat $selected $other] {
                    dict set v $node$ota $value
                }
                dict set v tail$ota 0.57
                dict set v load$ota 0.3
            }
            foreach {at_range at_point node value} $changes {
                if {$at_range == $range && $at_point == $point} {
                    dict set v $node $value
                }
            }
            set handle [open [file join $path headroom_${range}_$point.dat] w]
            puts $handle " vdd [dict keys $v]"
            puts $handle " 0.8 [dict values $v]"
            close $handle
        }
    }
    return $path
}

proc headroom_post {path} {
    global env
    set env(SIGNOFF_TEMP) 27
    set figures [post headroom $path]
    unset env(SIGNOFF_TEMP)
    return $figures
}

proc pick {figures names} {
    set values {}
    foreach name $names {
        lappend values [dict get $figures $name]
    }
    return $values
}

test headroom-1 {selected pairs, switches, tails, diodes, pins and vcm at 27 C} -body {
    pick [headroom_post [headroom headroom1 op_clean.log]] {
        sat_margin_ut pin_iin1_mv pin_iin2_mv pin_ib1_in_mv vsg_low_mv vsg_high_mv
        vsg_max_mv tail_margin_ut nmos_diode_ut switch_drop_mv vcm_low_mv vcm_high_mv}
} -match near -result {{7.7324 71 72 73 300 270 300 8.8923 9.6655 100 300 330} 1e-3}

test headroom-2 {largest V_SG in the high range at one point} -body {
    pick [headroom_post [headroom headroom2 op_clean.log {1 3 sh2 0.58 1 3 dha2 0.38 1 3 dhb2 0.38}]] {
        vsg_low_mv vsg_high_mv vsg_max_mv sat_margin_ut}
} -match near -result {{300 330 330 7.7324} 1e-3}

test headroom-3 {largest V_SG in the low range at one point} -body {
    pick [headroom_post [headroom headroom3 op_clean.log {0 1 sl3 0.58 0 1 dla3 0.38 0 1 dlb3 0.38}]] {
        vsg_low_mv vsg_high_mv vsg_max_mv}
} -match near -result {{330 270 330} 1e-3}

test headroom-4 {V_SG from x when x sits under vcm, from vcm when above} -body {
    pick [headroom_post [headroom headroom4 op_clean.log {0 0 x 0.2 1 2 vcm 0.2}]] {
        vsg_low_mv vsg_high_mv}
} -match near -result {{350 320} 1e-3}

test headroom-5 {a deselected pair with no V_SD is left out} -body {
    pick [headroom_post [headroom headroom5 op_clean.log {0 2 sh1 0.8 0 2 dha1 0.0 1 2 sl3 0.1 1 2 dlb3 0.7}]] {
        sat_margin_ut vsg_low_mv vsg_high_mv switch_drop_mv}
} -match near -result {{7.7324 300 270 100} 1e-3}

test headroom-6 {one pair device near triode sets the margin} -body {
    pick [headroom_post [headroom headroom6 op_clean.log {1 0 dhb3 0.42}]] {sat_margin_ut switch_drop_mv}
} -match near -result {{3.8662 170} 1e-3}

test headroom-7 {tail margin only at (-40, +40) nA in the high range} -body {
    set first [pick [headroom_post [headroom headroom7a op_clean.log {1 1 tail2 0.7}]] {sat_margin_ut tail_margin_ut}]
    set second [pick [headroom_post [headroom headroom7b op_clean.log {1 2 tail2 0.7}]] {sat_margin_ut tail_margin_ut}]
    concat $first $second
} -match near -result {{3.8662 8.8923 3.8662 3.8662} 1e-3}

test headroom-8 {the lowest NMOS diode, a load or sum} -body {
    set first [pick [headroom_post [headroom headroom8a op_clean.log {0 3 load3 0.12}]] nmos_diode_ut]
    set second [pick [headroom_post [headroom headroom8b op_clean.log {1 3 sum 0.22}]] nmos_diode_ut]
    concat $first $second
} -match near -result {{4.6394 8.5056} 1e-3}

test headroom-13 {the end of each sweep is read, not its start} -body {
    set path [headroom headroom13 op_clean.log]
    set file [file join $path headroom_1_1.dat]
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $file w]
    puts $handle [lindex $lines 0]
    puts $handle [string map {" 0.52 " " 0.7 "} [lindex $lines 1]]
    puts $handle [lindex $lines 1]
    close $handle
    pick [headroom_post $path] {vsg_high_mv sat_margin_ut}
} -match near -result {{270 7.7324} 1e-3}

test headroom-14 {a chain copy cascode counts from its source, not from ground} -body {
    pick [headroom_post [headroom headroom14 op_clean.log {0 1 copy2 0.4}]] sat_margin_ut
} -match near -result {1.9331 1e-3}

test headroom-9 {transient fallback fails} -body {
    headroom_post [headroom headroom9 op_fallback.log]
} -returnCodes error -match glob -result {*fell back to a transient*}

test headroom-10 {missing operating point fails} -body {
    set path [headroom headroom10 op_clean.log]
    file delete [file join $path headroom_1_3.dat]
    headroom_post $path
} -returnCodes error -match glob -result {*no such file*headroom_1_3.dat*}

test headroom-11 {garbled operating point fails} -body {
    set path [headroom headroom11 op_clean.log]
    set handle [open [file join $path headroom_0_2.dat] a]
    puts $handle " 0.8 nan"
    close $handle
    headroom_post $path
} -returnCodes error -match glob -result {*line 3*}

test headroom-12 {missing node fails} -body {
    set path [headroom headroom12 op_clean.log]
    set handle [open [file join $path headroom_1_0.dat] w]
    puts $handle " vdd supply x\n 0.8 0.8 0.25"
    close $handle
    headroom_post $path
} -returnCodes error -match glob -result {*no vector "pin1"*}

# BANDWIDTH

# Writes in1.dat and in2.dat as single-pole responses with the given
# corners in hertz, 20 points a decade from 100 Hz to 10 MHz.
proc poles {name log first second} {
    set path [folder $name $log {}]
    foreach input {in1 in2} corner [list $first $second] {
        set handle [open [file join $path $input.dat] w]
        puts $handle " frequency magnitude"
        for {set index 0} {$index <= 100} {incr index} {
            set f [expr {100 * 10 ** ($index / 20.0)}]
            puts $handle " $f [expr {1e-9 / sqrt(1 + ($f / $corner) ** 2)}]"
        }
        close $handle
    }
    return $path
}

test bandwidth-1 {each input's own corner, in kilohertz} -body {
    set figures [post bandwidth [poles bandwidth1 op_clean.log 45e3 21e3]]
    list [dict get $figures in1_khz] [dict get $figures in2_khz]
} -match near -result {{45 21} 0.5}

test bandwidth-2 {transient operating point fails} -body {
    post bandwidth [poles bandwidth2 op_fallback.log 45e3 21e3]
} -returnCodes error -match glob -result {*fell back to a transient*}

test bandwidth-3 {missing response fails} -body {
    set path [poles bandwidth3 op_clean.log 45e3 21e3]
    file delete [file join $path in2.dat]
    post bandwidth $path
} -returnCodes error -match glob -result {*no such file*in2.dat*}

test bandwidth-4 {garbled response fails} -body {
    set path [poles bandwidth4 op_clean.log 45e3 21e3]
    set handle [open [file join $path in1.dat] a]
    puts $handle " 2e7 -"
    close $handle
    post bandwidth $path
} -returnCodes error -match glob -result {*non-numeric*}

# LOOP

test loop-1 {transient fallback under the AC runs fails} -body {
    post loop [folder loop1 op_fallback.log {}]
} -returnCodes error -match glob -result {*fell back to a transient*}

test loop-2 {a clean log passes on to the AC data} -body {
    post loop [folder loop2 op_clean.log {}]
} -returnCodes error -match glob -result {*tv_0_0.dat*}

test loop-3 {missing log fails} -body {
    post loop [folder loop3 {} {}]
} -returnCodes error -match glob -result {*no log*}

# One-pole return ratios with the pole at 10 Hz at all six points, of 1000
# or of the DC values given for range 0 then 1, point 0 to 2, written as
# equal voltage and current injections Tv = Ti = 2T + 1.
proc loop_runs {name log {gains {{1000 1000 1000} {1000 1000 1000}}}} {
    set path [folder $name $log {}]
    foreach range {0 1} {
        foreach point {0 1 2} {
            set gain [lindex $gains $range $point]
            foreach injection {tv ti} {
                set handle [open [file join $path ${injection}_${range}_$point.dat] w]
                puts $handle " frequency re_$injection im_$injection"
                for {set index 0} {$index <= 160} {incr index} {
                    set f [expr {10 ** ($index / 20.0)}]
                    set denominator [expr {1 + ($f / 10.0) ** 2}]
                    set re [expr {2 * $gain / $denominator + 1}]
                    set im [expr {-2 * $gain * $f / 10.0 / $denominator}]
                    puts $handle " $f $re $im"
                }
                close $handle
            }
        }
    }
    return $path
}

test loop-4 {sign and phase margin of one-pole return ratios} -body {
    set figures [post loop [loop_runs loop4 op_clean.log]]
    list [dict get $figures return_sign] [dict get $figures phase_margin_deg]
} -match near -result {{1 90} 0.5}

test loop-5 {a negative return ratio at one point gives the sign and no margin} -body {
    post loop [loop_runs loop5 op_clean.log {{1000 1000 1000} {1000 1000 -1000}}]
} -result {return_sign -1}

test loop-5b {a negative return ratio in the low range is found too} -body {
    post loop [loop_runs loop5b op_clean.log {{-1000 1000 1000} {1000 1000 1000}}]
} -result {return_sign -1}

test loop-6 {missing point fails} -body {
    set path [loop_runs loop6 op_clean.log]
    file delete [file join $path ti_1_2.dat]
    post loop $path
} -returnCodes error -match glob -result {*ti_1_2.dat*}

# SETTLING

# Runs of x over 2 ms from 0.3 V, pulled to HELD volts from each rail up to
# 200 us, that end at 0.3 V plus the given offsets (volts, kick -1 then 1).
proc settle_runs {name log offsets {held 0.01}} {
    set path [folder $name $log {}]
    foreach kick {-1 1} offset $offsets {
        set rail [expr {$kick < 0 ? $held : 0.8 - $held}]
        set handle [open [file join $path tran_$kick.dat] w]
        puts $handle " time vx"
        for {set index 0} {$index <= 2000} {incr index} {
            set t [expr {$index * 1e-6}]
            if {$t == 0} {
                set value 0.3
            } elseif {$t <= 200e-6} {
                set value $rail
            } else {
                set value [expr {0.3 + $offset}]
            }
            puts $handle " $t $value"
        }
        close $handle
    }
    return $path
}

test settle-1 {largest residual against the operating point, in millivolts} -setup {
    set ::env(SIGNOFF_VDD) 0.8
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -body {
    list [dict get [post settle [settle_runs settle1 op_clean.log {0.2e-3 -0.5e-3}]] settle_mv] \
        [dict get [post settle [settle_runs settle1b op_clean.log {-0.9e-3 0.3e-3}]] settle_mv]
} -match near -result {{0.5 0.9} 0.01}

test settle-2 {a pull that leaves x away from the rail fails} -setup {
    set ::env(SIGNOFF_VDD) 0.8
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -body {
    post settle [settle_runs settle2 op_clean.log {0 0} 0.2]
} -returnCodes error -match glob -result {*held x only at*}

test settle-3 {transient fallback fails} -setup {
    set ::env(SIGNOFF_VDD) 0.8
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -body {
    post settle [settle_runs settle3 op_fallback.log {0 0}]
} -returnCodes error -match glob -result {*fell back to a transient*}

test settle-4 {missing run fails} -setup {
    set ::env(SIGNOFF_VDD) 0.8
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -body {
    set path [settle_runs settle4 op_clean.log {0 0}]
    file delete [file join $path tran_1.dat]
    post settle $path
} -returnCodes error -match glob -result {*tran_1.dat*}

test settle-5 {garbled run fails} -setup {
    set ::env(SIGNOFF_VDD) 0.8
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -body {
    set path [settle_runs settle5 op_clean.log {0 0}]
    set handle [open [file join $path tran_-1.dat] a]
    puts $handle " 2.1e-3 -"
    close $handle
    post settle $path
} -returnCodes error -match glob -result {*non-numeric*}

# LOOP STEPS

# Sink gates that step by 10 mV at 0.5 ms and overshoot by the given
# percentages, in range 0 then range 1, gate by gate.
proc steps {name log percents} {
    set path [folder $name $log {}]
    foreach range {0 1} {
        set handle [open [file join $path step_$range.dat] w]
        puts $handle " time gate_in gate_1 gate_2 gate_3 gate_copy"
        for {set index 0} {$index <= 1500} {incr index} {
            set t [expr {$index * 1e-6}]
            set row [list $t]
            foreach percent [lrange [lindex $percents $range] 0 3] {
                if {$t <= 0.5e-3} {
                    lappend row 0.3
                } else {
                    lappend row [expr {0.31 + 1e-4 * $percent * exp(-($t - 0.501e-3) / 50e-6)}]
                }
            }
            lappend row 0.25
            puts $handle " [join $row { }]"
        }
        close $handle
    }
    return $path
}

test loop_steps-1 {largest overshoot of any gate in either range} -body {
    dict get [post loop_steps [steps steps1 op_clean.log {{5 20 5 5} {5 5 35 5}}]] input_overshoot_pct
} -match near -result {35 0.5}

test loop_steps-2 {the worst in the low range is found too} -body {
    dict get [post loop_steps [steps steps2 op_clean.log {{5 5 5 35} {20 5 5 5}}]] input_overshoot_pct
} -match near -result {35 0.5}

test loop_steps-3 {transient fallback fails} -body {
    post loop_steps [steps steps3 op_fallback.log {{5 5 5 5} {5 5 5 5}}]
} -returnCodes error -match glob -result {*fell back to a transient*}

test loop_steps-4 {missing step data fails} -body {
    post loop_steps [folder steps4 op_clean.log {}]
} -returnCodes error -match glob -result {*step_0.dat*}

test loop_steps-5 {missing log fails} -body {
    post loop_steps [folder steps5 {} {}]
} -returnCodes error -match glob -result {*no log*}

# PAIR_OFF

# A one-OTA netlist in the schematic's names, and one with the extracted
# cell's numbered devices, where the high pair's x device is two fingers
# and the low-range drain switch has out as its source.
set pair_cells {
.subckt ota inp inn tail out hi lo vss
XPH2 dh2 inn sh inn sg13_lv_pmos w=10u l=2u ng=4
XDH2 out lo dh2 dh2 sg13_lv_pmos w=1u l=0.65u
XDH1 n1 lo dh1 dh1 sg13_lv_pmos w=1u l=0.65u
XPL2 dl2 inn sl inn sg13_lv_pmos w=4u l=10u ng=2
XDL2 out hi dl2 dl2 sg13_lv_pmos w=1u l=0.65u
XDL1 n1 hi dl1 dl1 sg13_lv_pmos w=1u l=0.65u
XD_1 n1 n1 d_1 vss sg13_lv_nmos w=2.93u l=0.5u
.ends ota
}
set pair_extracted {
.subckt ota inp inn tail out hi lo vss
X7 sh inn dh2 inn sg13_lv_pmos w=5u l=2u
X24 dh2 inn sh inn sg13_lv_pmos w=5u
+ l=2u
X2 dh2 lo out dh2 sg13_lv_pmos w=1u l=0.65u
X3 dh1 lo n1 dh1 sg13_lv_pmos w=1u l=0.65u
X9 dl2 inn sl inn sg13_lv_pmos w=4u l=10u
X5 dl2 hi out dl2 sg13_lv_pmos w=1u l=0.65u
X6 n1 hi dl1 dl1 sg13_lv_pmos w=1u l=0.65u
.ends ota
}

# One listing block: devices, then the four currents for each, in amperes.
proc listing {devices currents} {
    set text " PSP103VA: A simulator independent device loaded with OSDI\n     device"
    foreach device $devices {
        append text " n.xdut.$device.nsg13_lv_p"
    }
    append text "\n"
    foreach parameter {ige ibe ide ise} index {0 1 2 3} {
        append text "        $parameter"
        foreach values $currents {
            append text "  [lindex $values $index]"
        }
        append text "\n"
    }
    return $text
}

# Writes run.log from the clean operating-point log and a list of cases,
# each {range blocks}, and cells.spice from a netlist.
proc pair_folder {name cells points {log op_clean.log}} {
    set path [folder $name $log {}]
    set handle [open [file join $path run.log] a]
    foreach {range blocks} $points {
        puts $handle "pair_off case range $range vcm 0.2 offset 0"
        puts $handle " Vsource: Independent voltage source\n     device                    vx\n        ige             ?????????"
        foreach block $blocks {
            puts $handle [listing {*}$block]
        }
    }
    close $handle
    if {$cells ne ""} {
        set handle [open [file join $path cells.spice] w]
        puts $handle $cells
        close $handle
    }
    return $path
}

# Schematic names: x device gate 1 pA and well 2 pA, XDH2 4 pA out of its
# drain on out, XDH1 5 pA into n1; in the high range 6 pA and 1 pA.
proc low_block {gate well switch inner} {
    list {xph2 xdh2 xdh1} [list [list $gate $well 0 0] [list 0 0 $switch 0] [list 0 0 $inner 0]]
}
proc high_block {gate well switch inner} {
    list {xpl2 xdl2 xdl1} [list [list $gate $well 0 0] [list 0 0 $switch 0] [list 0 0 $inner 0]]
}

test pair_off-1 {worst draw of each range in picoamps} -body {
    set points [list 0 [list [low_block 1e-12 2e-12 4e-12 5e-12]] 1 [list [high_block 2e-12 4e-12 -12e-12 1e-12]]]
    dict values [post pair_off [pair_folder pair1 $pair_cells $points]]
} -match near -result {{7 5 6 1 7} 1e-9}

test pair_off-2 {larger draw listed first} -body {
    set points [list 0 [list [low_block 5e-12 0 4e-12 0]] 0 [list [low_block 1e-12 0 0 0]] 1 [list [high_block 1e-12 0 0 0]]]
    dict get [post pair_off [pair_folder pair2 $pair_cells $points]] off_x_low_pa
} -match near -result {9 1e-9}

test pair_off-3 {larger draw listed last} -body {
    set points [list 0 [list [low_block 1e-12 0 0 0]] 0 [list [low_block 5e-12 0 4e-12 0]] 1 [list [high_block 1e-12 0 0 0]]]
    dict get [post pair_off [pair_folder pair3 $pair_cells $points]] off_x_low_pa
} -match near -result {9 1e-9}

test pair_off-4 {extracted fingers add, and a source on out counts} -body {
    set low [list {x7 x24 x2 x3} {{1e-12 0 0 0} {2e-12 1e-12 0 0} {0 0 0 3e-12} {0 0 0 4e-12}}]
    set high [list {x9 x5 x6} {{1e-12 0 0 0} {0 0 0 -9e-12} {0 0 2e-12 0}}]
    dict values [post pair_off [pair_folder pair4 $pair_extracted [list 0 [list $low] 1 [list $high]]]]
} -match near -result {{7 4 8 2 8} 1e-9}

test pair_off-5 {a range with no case fails} -body {
    post pair_off [pair_folder pair5 $pair_cells [list 0 [list [low_block 1e-12 0 0 0]]]]
} -returnCodes error -match glob -result {*no case in the high range*}

test pair_off-6 {garbled current fails} -body {
    set points [list 0 [list [low_block 1e-12 2.0.1e-12 0 0]] 1 [list [high_block 1e-12 0 0 0]]]
    post pair_off [pair_folder pair6 $pair_cells $points]
} -returnCodes error -match glob -result {*ibe of xph2*}

test pair_off-7 {a device with no listed currents fails} -body {
    set points [list 0 [list [list {xph2 xdh2} {{1e-12 0 0 0} {0 0 0 0}}]] 1 [list [high_block 1e-12 0 0 0]]]
    post pair_off [pair_folder pair7 $pair_cells $points]
} -returnCodes error -match glob -result {*no currents for xdh1*}

test pair_off-8 {missing netlist fails} -body {
    post pair_off [pair_folder pair8 "" [list 0 [list [low_block 1e-12 0 0 0]]]]
} -returnCodes error -match glob -result {*no such file*cells.spice*}

test pair_off-9 {transient operating point fails} -body {
    post pair_off [pair_folder pair9 $pair_cells {} op_fallback.log]
} -returnCodes error -match glob -result {*fell back to a transient*}

# OTA_TRANSFER

# Writes the operating-point tables of both ranges, {tail out diode} each.
proc transfer_folder {name low high} {
    set path [folder $name op_clean.log {}]
    foreach file {ota_transfer ota_transfer_high} values [list $low $high] {
        if {$values eq ""} {
            continue
        }
        set handle [open [file join $path $file.dat] w]
        puts $handle " vdd  tail  out  diode"
        puts $handle " 0.8  [join $values "  "]"
        close $handle
    }
    return $path
}

test ota_transfer-1 {offset in percent of each tail} -body {
    dict values [post ota_transfer [transfer_folder transfer1 {5e-9 5e-11 0.2} {5e-8 -1e-9 0.35}]]
} -match near -result {{5 1 200 50 -2 350} 1e-9}

test ota_transfer-2 {missing high-range table fails} -body {
    post ota_transfer [transfer_folder transfer2 {5e-9 5e-11 0.2} {}]
} -returnCodes error -match glob -result {*no such file*ota_transfer_high.dat*}

test ota_transfer-3 {garbled output fails} -body {
    post ota_transfer [transfer_folder transfer3 {5e-9 5e-11 0.2} {5e-8 1.0e-9e 0.35}]
} -returnCodes error -match glob -result {*non-numeric*}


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
