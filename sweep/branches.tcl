#!/usr/bin/env tclsh
# USAGE: branches.tcl RUN_FOLDER CORNER
# Supply current of each branch with zero inputs. RUN_FOLDER is a run of
# `signoff sim signoff/muldiv.toml quiescent --corner CORNER --schematic`;
# its deck is rerun as one operating point that prints the drain current
# of every PMOS that draws from vdd, by branch, and the total rail current.
# Outside CI: it runs ngspice directly, and the device names are those of
# the schematics.

lassign $argv folder corner
if {$corner eq ""} {
    error "usage: branches.tcl RUN_FOLDER CORNER"
}
set source [file join $folder spec quiescent $corner]
set handle [open [file join $source run.sp]]
set deck [read $handle]
close $handle

set branches {
    "bias master" {xbias.xma xbias.xmb}
    "bias outputs I_B1 to I_B3" {xbias.xo1 xbias.xo2 xbias.xo3}
    "bias outputs I_S and I_S'" {xbias.xo4 xbias.xo5}
    "bias outputs I_0 and I_0'" {xbias.xo6 xbias.xo7}
    "vcm and vbl generators" {xbias.xv1 xbias.xv2}
    "input regulation" {xinput.xpr xinput.xpx}
    "tails regulation" {xtails.xpr1 xtails.xpr2 xtails.xpr3 xtails.xpc1 xtails.xpc2 xtails.xpc3}
    "tails PMOS diodes" {xtails.xpd1 xtails.xpd2 xtails.xpd3}
    "tail sources T1 to T3" {xtails.xpt1 xtails.xpt2 xtails.xpt3}
}
set control "op\n"
foreach {name devices} $branches {
    set terms [lmap device $devices {format "@n.xdut.%s.nsg13_lv_pmos\[ids\]" $device}]
    append control "let branch = 1e9 * ([join $terms +])\necho \"$name: \$&branch nA\"\n"
}
append control "let branch = -1e9 * i(vdd)\necho \"rail: \$&branch nA\"\n"
# A replacement reads & as the match, and the echo lines hold $&branch.
set replacement [string map {& \\& \\ \\\\} ".control\n$control.endc"]
if {![regsub {\.control\n.*\.endc} $deck $replacement deck]} {
    error "no control block in [file join $source run.sp]"
}

set work [file join $folder branches]
file mkdir $work
file copy -force [file join $folder spice .spiceinit] $work
file copy -force [file join $source cells.spice] $work
set handle [open [file join $work run.sp] w]
puts -nonewline $handle $deck
close $handle
set log [exec sh -c "cd $work && ngspice -b run.sp 2>&1"]
set found 0
foreach line [split $log \n] {
    if {[regexp {^([^:]+): (\S+) nA$} $line -> name value]} {
        puts [format "%-28s %7.2f nA" $name $value]
        incr found
    }
}
if {$found != [llength $branches] / 2 + 1} {
    error "expected [expr {[llength $branches] / 2 + 1}] branch currents, read $found"
}
