# Project tests

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}

# Run each test file, print its lines as they come and add up its counts
foreach file [lsort [glob -directory $here *_test.tcl]] {
    set name [file tail $file]
    puts "== $name"
    set channel [open |[list tclsh $file 2>@1]]
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string match "FAIL *" $line]} {
            lappend misses "$name: [string range $line 5 end]"
        }
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set counted [regexp {^(\d+) passed, (\d+) failed\s*$} $last -> file_passed file_failed]
    if {[catch {close $channel} message]} {
        puts "$name stopped with an error: $message"
        lappend misses "$name: stopped with an error"
        incr failed
    } elseif {!$counted} {
        puts "no closing count from $name"
        lappend misses "$name: no closing count"
        incr failed
    }
    if {$counted} {
        incr passed $file_passed
        incr failed $file_failed
    }
}

# List every miss again at the end
if {[llength $misses] > 0} {
    puts "misses:"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
