source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) thd.dat]]
set time [measure::column $table time]
set output [measure::column $table iout]

# Two whole periods after 10 ms of settling, harmonics up to the ninth.
measure::report thd_pct [measure::thd $time $output 100 10e-3 30e-3 9]
