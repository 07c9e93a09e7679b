#!/usr/bin/env tclsh
# USAGE: records.tcl linearity|spectrum RUN_FOLDER OUT_FOLDER
# Long records on the real-number model, outside CI. RUN_FOLDER is a run of
# `signoff sim signoff/muldiv.toml model --corner ...`; the model takes the
# parameters that its bench printed at each corner found there.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

lassign $argv record folder out
if {$record ni {linearity spectrum} || $out eq ""} {
    error "usage: records.tcl linearity|spectrum RUN_FOLDER OUT_FOLDER"
}
set runs [lsort [glob -nocomplain -directory [file join $folder spec model] -type d *]]
if {![llength $runs]} {
    error "records: no model runs under $folder"
}
file mkdir $out

set names {gain_low gain_high feed1_low feed1_high feed2_low feed2_high offset_low
    offset_high pole_low_hz pole_high_hz out_min_low out_max_low out_min_high
    out_max_high ib1_low ib1_high step_s}

# MODEL PARAMETERS
proc parameters {log} {
    global names
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text - value] || ![measure::number $value]} {
            error "records: $log gives no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc build {figures image} {
    global root
    set options {}
    dict for {name value} $figures {
        lappend options -Pmuldiv_tb.$name=$value
    }
    exec iverilog -g2012 -s muldiv_tb {*}$options -o $image \
        [file join $root model muldiv.sv] [file join $root model muldiv_tb.sv]
}

# LINEARITY
# Both inputs from -2 to 2 times full scale in 81 steps each, so the map
# reaches the limits of I_in1/I_B1 and of the output. The error is judged
# inside full scale; outside it the map gives where clipping starts.
proc linearity {corner figures image out} {
    set path [file join $out linearity_$corner.txt]
    set handle [open $path w]
    foreach range {0 1} scale {4e-9 40e-9} {
        for {set i -40} {$i <= 40} {incr i} {
            for {set j -40} {$j <= 40} {incr j} {
                puts $handle "$range [expr {$i * $scale / 20}] [expr {$j * $scale / 20}]"
            }
        }
    }
    close $handle
    set pole [expr {min([dict get $figures pole_low_hz], [dict get $figures pole_high_hz])}]
    set data [file join $out linearity_$corner.dat]
    exec vvp -n $image +mode=points +points=$path +settle_s=[expr {20 / (2 * acos(-1) * $pole)}] +out=$data

    set table [measure::read_table $data]
    foreach name {range iin1 iin2 ib1 iout} {
        set $name [measure::column $table $name]
    }
    foreach selected {0 1} suffix {low high} scale {4e-9 40e-9} full_scale {3.2e-9 32e-9} {
        set inside_a {}
        set inside_b {}
        set inside_out {}
        set outputs {}
        set departures {}
        foreach r $range a $iin1 b $iin2 current $iout {
            if {$r != $selected} {
                continue
            }
            lappend outputs $current
            if {abs($a) <= $scale * 1.0001 && abs($b) <= $scale * 1.0001} {
                lappend inside_a $a
                lappend inside_b $b
                lappend inside_out $current
            }
            # Along I_in2 = FS/2 the output stays inside its own limits, so
            # a departure from the model's unclipped law there is the
            # divisor limit.
            set ratio [expr {$a / [dict get $figures ib1_$suffix]}]
            set linear [expr {[dict get $figures gain_$suffix] * $ratio * $b \
                + [dict get $figures feed1_$suffix] * $ratio \
                + [dict get $figures feed2_$suffix] * $b + [dict get $figures offset_$suffix]}]
            if {abs($b - $scale / 2) < 1e-3 * $scale && abs($current - $linear) > 1e-3 * $full_scale} {
                lappend departures [expr {abs($a)}]
            }
        }
        set worst [measure::grid_error $inside_a $inside_b $inside_out \
            [dict get $figures ib1_$suffix] $full_scale]
        puts "$corner $suffix: [llength $inside_out] points inside full scale,\
            worst error [format %.2f $worst] % of full scale"
        puts "$corner $suffix: output from [format %.4g [tcl::mathfunc::min {*}$outputs]]\
            to [format %.4g [tcl::mathfunc::max {*}$outputs]] A over the map"
        if {[llength $departures]} {
            puts "$corner $suffix: at I_in2 = FS/2 the output leaves the law from\
                |I_in1| = [format %.3g [tcl::mathfunc::min {*}$departures]] A"
        } else {
            puts "$corner $suffix: at I_in2 = FS/2 the output follows the law over the map"
        }
    }
}

# SPECTRUM
# The low-range modulator case for one second after 100 ms of settling,
# every 20 us, with every multiple of 50 Hz up to 5 kHz.
proc spectrum {corner figures image out} {
    set data [file join $out spectrum_$corner.dat]
    exec vvp -n $image +mode=sines +range=0 +amplitude1=3e-9 +frequency1=50 \
        +amplitude2=3e-9 +frequency2=1000 +duration_s=1.11 +record_s=0.1 \
        +sample_every=20 +out=$data
    set table [measure::read_table $data]
    set times [measure::column $table time]
    set values [measure::column $table iout]
    set start [lindex $times 0]
    set stop [expr {$start + 1.0}]

    set ideal [expr {3e-9 * 3e-9 / [dict get $figures ib1_low] / 2}]
    set spectrum [open [file join $out spectrum_$corner.txt] w]
    puts $spectrum "frequency_hz amplitude_a phase_deg"
    set largest 0.0
    set largest_at 0
    for {set k 1} {$k <= 100} {incr k} {
        set frequency [expr {50.0 * $k}]
        lassign [measure::phasor $times $values $frequency $start $stop] real imaginary
        set amplitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        puts $spectrum [format "%g %.6e %.3f" $frequency $amplitude $phase]
        if {$frequency in {950.0 1050.0}} {
            set sideband($k) [list $amplitude $phase]
        } elseif {$amplitude > $largest} {
            set largest $amplitude
            set largest_at $frequency
        }
    }
    close $spectrum

    # The 950 Hz line of the ideal product is a cosine, the 1050 Hz line
    # its negative.
    foreach k {19 21} reference {0 180} {
        lassign $sideband($k) amplitude phase
        set lag [expr {$reference - $phase}]
        set lag [expr {$lag - 360 * round($lag / 360)}]
        puts "$corner: [expr {50 * $k}] Hz sideband [format %.4g $amplitude] A,\
            [format %.2f [expr {($amplitude / $ideal - 1) * 100}]] % from the ideal [format %.4g $ideal] A,\
            lag [format %.2f $lag] deg"
    }
    puts "$corner: largest other line [format %.3g $largest] A at $largest_at Hz,\
        [format %.1f [expr {20 * log10($largest / $ideal)}]] dB from a sideband"
}

foreach run $runs {
    set corner [file tail $run]
    set figures [parameters [file join $run command.log]]
    set image [file join $out model_$corner.vvp]
    build $figures $image
    $record $corner $figures $image $out
}
