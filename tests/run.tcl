# Project tests

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}

# Run each test file and add up its counts
foreach file [lsort [glob -directory $here *_test.tcl]] {
    puts "== [file tail $file]"
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {(\d+) passed, (\d+) failed\s*$} $output -> file_passed file_failed]} {
        puts "no closing count from [file tail $file]"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
