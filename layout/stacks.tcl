# Inner nodes of a series stack, named as circuit/stack.tcl names them
proc nodes {name first last} {
    set list {}
    for {set unit $first} {$unit <= $last} {incr unit} {
        lappend list ${name}_$unit
    }
    return $list
}

# Strips of a series stack from its top down, for a row's segments
proc strips {name top bottom units {first 1} {last ""}} {
    if {$last eq ""} {
        set last $units
    }
    set nets {}
    for {set unit $first} {$unit <= $last} {incr unit} {
        lappend nets [expr {$unit == 1 ? $top : "${name}_[expr {$unit - 1}]"}]
    }
    lappend nets [expr {$last == $units ? $bottom : "${name}_$last"}]
}
