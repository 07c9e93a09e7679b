namespace eval netlist {
    variable kit {sg13_lv_nmos sg13_lv_pmos cparasitic}
}

proc netlist::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)$} $text -> number suffix]} {
        error "not a value: $text"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {$number * $factor}]
}

# CELL RULES

# Returns a list of problems, each "file:line: text". Width and length
# limits are the PSP model's valid range in the kit.
proc netlist::check {path own} {
    variable kit
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set problems {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set where "[file tail $path]:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside 1
                continue
            }
            .ends {
                set inside 0
                continue
            }
            .* {
                continue
            }
        }
        if {!$inside} {
            lappend problems "$where: element outside a subcircuit"
            continue
        }
        if {[string index [lindex $words 0] 0] ne "x"} {
            lappend problems "$where: [lindex $words 0] is not a subcircuit instance"
            continue
        }

        set parameters {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key setting]} {
                dict set parameters $key $setting
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        if {$model in $own} {
            if {[dict exists $parameters m]} {
                lappend problems "$where: m= on our own cell $model"
            }
            continue
        }
        if {$model ni $kit} {
            lappend problems "$where: $model is neither a kit device nor one of our cells"
            continue
        }
        if {$model eq "cparasitic"} {
            continue
        }

        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                lappend problems "$where: $model without $key"
            }
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            continue
        }
        set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
        set width [expr {[value [dict get $parameters w]] / $fingers}]
        set length [value [dict get $parameters l]]
        if {$width < 0.15e-6 - 1e-12 || $width > 10e-6 + 1e-12} {
            lappend problems "$where: finger width [format %.3g [expr {$width * 1e6}]] um outside 0.15 to 10 um"
        }
        if {$length < 0.13e-6 - 1e-12 || $length > 10e-6 + 1e-12} {
            lappend problems "$where: length [format %.3g [expr {$length * 1e6}]] um outside 0.13 to 10 um"
        }
    }
    if {$inside} {
        lappend problems "[file tail $path]: .subckt without .ends"
    }
    return $problems
}

# BENCH RULES
# The supply from {vdd}, no .temp of its own.
proc netlist::check_bench {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set problems {}
    if {![regexp -line {^\s*v\S*\s+vdd\s+0\s.*\{vdd\}} [string tolower $text]]} {
        lappend problems "[file tail $path]: vdd is not fed from {vdd}"
    }
    if {[regexp -line -nocase {^\s*\.temp\M} $text]} {
        lappend problems "[file tail $path]: sets its own .temp"
    }
    return $problems
}
