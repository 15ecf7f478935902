# Test helpers

fconfigure stdout -buffering line

set test_passed 0
set test_failed 0

# Check that a script returns the expected value
proc expect {name script expected {tolerance 0}} {
    global test_passed test_failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: raised '$result'"
        incr test_failed
        return
    }
    if {$tolerance > 0 ? abs($result - $expected) <= $tolerance : $result eq $expected} {
        puts "ok   $name"
        incr test_passed
    } else {
        puts "FAIL $name: got '$result', expected '$expected'"
        incr test_failed
    }
}

# Check that a script raises an error
proc expect_error {name script} {
    global test_passed test_failed
    if {[catch {uplevel 1 $script} result]} {
        puts "ok   $name (raised: $result)"
        incr test_passed
    } else {
        puts "FAIL $name: returned '$result' instead of failing"
        incr test_failed
    }
}

proc finish {} {
    global test_passed test_failed
    puts "$test_passed passed, $test_failed failed"
}
