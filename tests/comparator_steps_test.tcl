# Comparator step generator tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root [file dirname $here]
set work [file join $root build tests comparator_steps]
file mkdir $work
set tool [file join $root tools comparator_steps.tcl]

# Run the generator and return the corners of its source as {time value} pairs
proc generate {output window spacing reset} {
    exec tclsh $::tool $window $spacing $reset $output 2>@1
    set channel [open $output]
    set text [read $channel]
    close $channel
    if {![regexp {pwl\((.*)\)\s+r=0} $text -> body]} {
        error "no PWL source in $output"
    }
    set body [string map {"\n+" " "} $body]
    return [regexp -all -inline {\{[^\}]*\} [01]|0 0|\{tperiod\} 0} $body]
}

# Return the value of every corner of the window that starts at the given CLK
proc window {corners edge} {
    set values {}
    foreach corner $corners {
        if {[regexp "^\\{$edge \\* tclk (\[-+\]) (\\S+)e-9\\} (\[01\])$" $corner -> sign offset value]} {
            lappend values [list $sign$offset $value]
        }
    }
    return $values
}

puts "comparator_steps: committed include"
set channel [open [file join $root benches comparator_steps.spice]]
set committed [read $channel]
close $channel
regexp {\(([0-9.]+) and ([0-9.]+) ns windows, ([0-9.]+) ns apart\)} $committed -> window reset spacing
set fresh [file join $work committed.spice]
expect "benches/comparator_steps.spice is the generator's output at the values in its title" {
    generate $fresh $window $spacing $reset
    set channel [open $fresh]
    set made [read $channel]
    close $channel
    expr {$committed eq $made}
} 1

puts "comparator_steps: a 10 ns window 1 ns apart with 2 ns resets"
set corners [generate [file join $work small.spice] 10 1 2]
set first [window $corners 105]
expect "first evaluation window starts 1.5 ns before CLK 105 of the period" { lindex $first 0 0 } -1.5 1e-9
expect "and ends 10.5 ns after it" { lindex $first end 0 } 10.5 1e-9
expect "with 13 corners" { llength $first } 13
expect "its ends at 0 and its inside at 1" { lmap corner $first {lindex $corner 1} } {0 1 1 1 1 1 1 1 1 1 1 1 0}
expect "the reset window after it lasts 2 ns" { lindex [window $corners 105.5] end 0 } 2.5 1e-9
expect "the last SAR evaluation, 12 CLK after DEMOD, sits at CLK 120 of the period" { llength [window $corners 120] } 13
expect "sixteen evaluation windows a period" {
    set count 0
    for {set edge 0} {$edge < 128} {incr edge} {
        if {[llength [window $corners $edge]] > 0} {incr count}
    }
    set count
} 16

puts "comparator_steps: bad arguments"
expect_error "a negative window fails" { generate [file join $work bad.spice] -10 1 2 }
expect_error "a spacing wider than the reset window fails" { generate [file join $work bad.spice] 10 3 2 }
expect_error "a window that is not a number fails" { generate [file join $work bad.spice] ten 1 2 }

finish
