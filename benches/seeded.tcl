# Runs a bench deck on the top from a seed: every node voltage of the top at
# zero input in each range the deck uses, solved at the run's own corner and
# sample, given to the deck as .nodeset lines in place of benches/nodeset.sp.
# A net of the deck that the top does not have can take the seed of one that
# it has (-alias xb=x).
#
# tclsh benches/seeded.tcl DECK ?-alias NET=NET ...? ?POST ARGUMENT ...?

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] seeds.tcl]

# RUN SET-UP
if {[llength $argv] < 1} {
    error "seeded: usage: seeded.tcl DECK ?POST ARGUMENT ...?"
}
set root [pwd]
set deck_path [file normalize [lindex $argv 0]]
set post [lrange $argv 1 end]
set aliases {}
while {[lindex $post 0] eq "-alias"} {
    if {![regexp {^([^=\s]+)=([^=\s]+)$} [lindex $post 1] -> alias net]} {
        error "seeded: -alias takes NET=NET, not \"[lindex $post 1]\""
    }
    lappend aliases $alias $net
    set post [lrange $post 2 end]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "seeded: $name is not set"
    }
}
foreach path [list $deck_path [file join $root benches seed.sp] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file isfile $path]} {
        error "seeded: no file $path"
    }
}
set nodeset_line ".include [file join $root benches nodeset.sp]"
cd $env(SIGNOFF_DIR)

# DECKS

proc body {path} {
    global root
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string map [list {$ROOT} $root] $text]
}

# Writes NAME.sp: the title line of TEXT, the corner and the cells, then
# TEXT without its .end and, unless KEEP is set, without its .control
# section, then LINES.
proc write_deck {name text lines {keep 0}} {
    global env
    set all [split $text \n]
    set out [list [lindex $all 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set control 0
    foreach line [lrange $all 1 end] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".control"} {
            set control 1
        }
        if {($keep || !$control) && $word ne ".end"} {
            lappend out $line
        }
        if {$word eq ".endc"} {
            set control 0
        }
    }
    set handle [open $name.sp w]
    puts $handle [join [concat $out $lines [list .end]] \n]
    close $handle
}

# Runs NAME.sp into NAME.log and tells how its operating point was
# reached: dc, fallback (a transient) or failed, which includes any error.
proc simulate {name} {
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    if {$status && [lindex $::errorCode 0] ne "CHILDSTATUS"} {
        error "seeded: ngspice did not run on $name.sp: $message"
    }
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    set pattern {^\s*error|aborted|doanalyses|too small|could not|trouble with}
    if {$status || [regexp -line -nocase "^.*($pattern).*\$" $text]} {
        return failed
    }
    if {[measure::transient_fallback $name.log]} {
        return fallback
    }
    return dc
}

proc require {name outcomes} {
    set outcome [simulate $name]
    if {$outcome ni $outcomes} {
        error "seeded: $name.sp ended $outcome (see $name.log)"
    }
}

# RANGES OF THE DECK
set text [body $deck_path]
if {[regexp -line {^\s*alterparam\s+range\s*=} $text]} {
    set ranges {0 1}
} elseif {[regexp -line {^\.param\s+range=([01])\M} $text -> range]} {
    set ranges [list $range]
} else {
    error "seeded: [file tail $deck_path] sets no range"
}
if {[string first $nodeset_line $text] < 0} {
    error "seeded: [file tail $deck_path] does not include the node guesses"
}

# LOW-RANGE SEED
# A plain operating point where it converges; otherwise the transient from
# the fallback point, with a 1 us step, which settles the 24 pF master node by
# about 1.6 ms at slow_cold. Larger steps stopped at the pins' start-up.
set seed_text [body [file join $root benches seed.sp]]
set seeds [dict create]
write_deck seed_low_op $seed_text {.control {set num_threads=1} op {wrnodev seed_low.ic} .endc}
if {[simulate seed_low_op] ne "dc"} {
    write_deck seed_low_settle $seed_text {.control {set num_threads=1} {tran 1u 2m 0 1u} {wrnodev seed_low.ic} .endc}
    require seed_low_settle {dc fallback}
}
dict set seeds 0 [seeds::read seed_low.ic]

# HIGH-RANGE SEED
# The high-range operating point from the low-range seed, with the range
# inverter's output and the off master units' drain moved to their
# high-range levels. Where even that fails, a transient from the low-range
# seed with the range pin ramped up settles it.
if {1 in $ranges} {
    if {![info exists env(SIGNOFF_VDD)] || ![measure::number $env(SIGNOFF_VDD)]} {
        error "seeded: SIGNOFF_VDD is not a number"
    }
    set low [dict get $seeds 0]
    set high_text [regsub -line {^\.param range=0$} $seed_text {.param range=1}]
    set high_text [regsub -line {^\.include .*/benches/nodeset\.sp$} $high_text {}]
    set moved [dict remove $low xdut.xbias.hs]
    dict set moved xdut.lo 0
    dict set moved xdut.xbias.nsw $env(SIGNOFF_VDD)
    write_deck seed_high_op $high_text [concat [seeds::nodesets [dict create 0 $moved] {}] \
        {.control {set num_threads=1} op {wrnodev seed_high.ic} .endc}]
    if {[simulate seed_high_op] ne "dc"} {
        set ramp "alter @vrange\[pwl\] = \[ 0 0 20u 0 70u $env(SIGNOFF_VDD) \]"
        set ramp_text [regsub -line {^\.include .*/benches/nodeset\.sp$} $seed_text {}]
        write_deck seed_high_ramp $ramp_text [concat [seeds::nodesets [dict create 0 $low] {}] \
            [list .control "set num_threads=1" $ramp "tran 1u 1m 0 1u" "wrnodev seed_high.ic" .endc]]
        require seed_high_ramp dc
    }
    dict set seeds 1 [seeds::read seed_high.ic]
}
if {$ranges eq {1}} {
    set seeds [dict create 1 [dict get $seeds 1]]
} elseif {$ranges eq {0}} {
    set seeds [dict create 0 [dict get $seeds 0]]
}

# BENCH
set prefix [expr {[regexp -line -nocase {^xdut\s} $text] ? {} : {xdut.}}]
foreach {alias net} $aliases {
    dict for {range voltages} $seeds {
        if {![dict exists $voltages $prefix$net]} {
            error "seeded: no seed for $net, which $alias takes"
        }
        dict set seeds $range $prefix$alias [dict get $voltages $prefix$net]
    }
}
set handle [open seed.sp w]
puts $handle [join [seeds::nodesets $seeds $prefix] \n]
close $handle
set bench_text [string map [list $nodeset_line ".include seed.sp"] $text]
write_deck run $bench_text {} 1
require run dc

# Figures that the deck prints itself
set handle [open run.log]
foreach line [split [read $handle] \n] {
    if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value] && [measure::number $value]} {
        measure::report $name $value
    }
}
close $handle

# POST
if {[llength $post]} {
    cd $root
    puts -nonewline [exec {*}$post]
}
