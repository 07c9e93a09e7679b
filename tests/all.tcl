package require tcltest 2

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

proc tally {file pass fail} {
    incr ::passed $pass
    incr ::failed $fail
}

# RUN EACH FILE

# Each file gets its own interpreter. cleanupTests zeroes the counters once
# it has printed them, so the hook passes them up just before that; counts
# still held afterwards belong to a file that never called cleanupTests.
foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $path]
    set child [interp create]
    interp alias $child tally {} tally $name
    interp eval $child [list set argv $argv]
    interp eval $child {
        package require tcltest 2
        tcltest::configure {*}$argv
        proc ::tcltest::cleanupTestsHook {} {
            variable numTests
            tally $numTests(Passed) $numTests(Failed)
        }
    }

    if {[catch {interp eval $child [list source $path]} message]} {
        puts "$name: aborted: $message"
        incr failed
    }
    interp eval $child {
        tally $tcltest::numTests(Passed) $tcltest::numTests(Failed)
    }
    interp delete $child
}

# TOTALS

if {$passed + $failed == 0} {
    puts "no tests ran in $directory"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed + $failed == 0}]
