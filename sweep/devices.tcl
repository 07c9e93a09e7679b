#!/usr/bin/env tclsh

set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
set work [expr {[info exists env(SWEEP_DIR)] ? $env(SWEEP_DIR) : "build/sweep"}]
file mkdir $work
file copy -force $kit/.spiceinit $work/.spiceinit
set env(PDK) ihp-sg13g2

# CORNERS AND LENGTHS
set corners {typical tt 27 slow_cold ss 0 fast_hot ff 70}
set lengths {0.13 0.2 0.3 0.5 1 2 5 10}
set levels {1e-10 1e-9 1e-8 1e-7}

# DEVICES
# name, model, bulk node, polarity
set devices {
    nmos    sg13_lv_nmos 0    1
    pmos    sg13_lv_pmos 0    -1
    dtmos   sg13_lv_pmos g    -1
}

proc deck {kit process temp model bulk sign length} {
    set lines [list "* device sweep $model L=$length $process $temp" \
        ".lib $kit/models/cornerMOSlv.lib mos_$process" \
        ".temp $temp" \
        "vd d 0 [expr {0.2 * $sign}]" \
        "vg g 0 0" \
        "xm d g 0 $bulk $model w=1u l=${length}u" \
        ".control" "set num_threads=1"]
    if {$sign > 0} {
        lappend lines "dc vg -0.2 0.7 0.002" "let id = -i(vd)"
    } else {
        lappend lines "dc vg 0.2 -0.7 -0.002" "let id = i(vd)"
    }
    foreach level $::levels index {0 1 2 3} {
        lappend lines "meas dc v$index when id=$level"
    }
    lappend lines "meas dc izero find id at=0" ".endc" ".end"
    return [join $lines \n]
}

proc run {work name text} {
    set path $work/$name.sp
    set handle [open $path w]
    puts $handle $text
    close $handle
    return [exec ngspice -b $name.sp 2>@1]
}

set table {}
foreach {corner process temp} $corners {
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    foreach {name model bulk sign} $devices {
        foreach length $lengths {
            set text [deck $kit $process $temp $model $bulk $sign $length]
            set here [pwd]
            cd $work
            set log [run . ${name}_${length}_$corner $text]
            cd $here
            set row [list $corner $name $length]
            foreach index {0 1 2 3} {
                if {![regexp -line "^v$index\\s+=\\s+(\\S+)" $log -> value]} {
                    error "no V_GS at [lindex $levels $index] A for $name L=$length $corner"
                }
                lappend row [format %.0f [expr {$sign * $value * 1000}]]
                set vgs($index) [expr {$sign * $value}]
            }
            regexp -line {^izero\s+=\s+(\S+)} $log -> izero
            lappend row [format %.2f [expr {($vgs(2) - $vgs(1)) / ($ut * log(10))}]]
            lappend row [format %.3g [expr {abs($izero) * $length * 1e9}]]
            lappend table $row
        }
    }
}

# REPORT
puts [format "%-10s %-6s %5s %7s %7s %7s %7s %6s %12s" corner device L_um \
    "0.1nA" "1nA" "10nA" "100nA" n "I0_nA/sq"]
foreach row $table {
    puts [format "%-10s %-6s %5s %7s %7s %7s %7s %6s %12s" {*}$row]
}
