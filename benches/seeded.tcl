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

# RANGES OF THE DECK
set text [seeds::text $deck_path $root]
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

# SEEDS
set seeds [seeds::solve $root $ranges]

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
seeds::write_deck run $bench_text {} 1
seeds::require run dc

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
