# ADC bench counting tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root [file dirname $here]
set work [file join $root build tests adc]
file mkdir $work
cd $work
set run_count 0

# Return the bench's .param and .csparam lines and its control block
proc bench_parts {} {
    set channel [open [file join $::root benches adc.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set params {}
    set control {}
    set inside 0
    set continued 0
    foreach line $lines {
        if {!$inside && [regexp -nocase {^\s*\.control\M} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
            if {[regexp -nocase {^\s*\.endc\M} $line]} {
                set inside 0
            }
            continue
        }
        if {[regexp -nocase {^\s*\.(cs)?param\M} $line] || ($continued && [string match +* $line])} {
            lappend params $line
            set continued 1
        } else {
            set continued 0
        }
    }
    if {[llength $control] == 0 || $inside} {
        error "benches/adc.spice has no whole .control block"
    }
    return [list $params $control]
}

# Run a stand-in under the bench's control block and return what it printed
# An error or warning in the log voids the run.
proc measure {label case {overrides {}}} {
    lassign [bench_parts] params control
    set path [file join $::here cases $case]
    if {![file exists $path]} {
        error "no case tests/cases/$case"
    }
    # Give the supply that signoff's header gives a real run
    set deck [list "adc test: $label" ".param vdd=1.8" {*}$params ".include $path"]
    dict for {name value} $overrides {
        lappend deck ".param $name=$value"
    }
    lappend deck {*}$control .end

    incr ::run_count
    set stem [file join $::work [format "%02d_adc" $::run_count]]
    set channel [open $stem.spice w]
    puts $channel [join $deck \n]
    close $channel
    puts "running $label"
    set status [catch {exec ngspice -b $stem.spice 2>@1} output options]
    set channel [open $stem.log w]
    puts $channel $output
    close $channel
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: $output"
    }
    if {$status} {
        error "ngspice exited with an error, see [file tail $stem].log"
    }

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp -nocase {error|warning|failed|aborted|too small} $line]} {
            error "void run ([file tail $stem].log): [string trim $line]"
        }
    }
    return $figures
}

# Return one printed figure, which must be a finite number
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "garbled figure $name = '$value'"
    }
    return $value
}

puts "clean staircase"
set run [measure "clean staircase" adc_standin.spice]
expect "no wrong decision" { figure $run wrong_decisions } 0
expect "no step down" { figure $run nonmonotone_steps } 0
expect "no window missed" { figure $run windows_missed } 0
expect "decision 6.5 ns after CLKC" { figure $run decision_ns } 6.5 0.02
expect "settled 7.3 ns after CLKC" { figure $run settle_ns } 7.3 0.02
expect "ADC supply 100 uA" { figure $run idd_ua } 100 0.1
expect "reference 10 uA" { figure $run iref_ua } 10 0.01
expect "top-plate parasitic 2 %" { figure $run parasitic_pct } 2 0.001

puts "offsets and steps"
set run [measure "offset of 0.25 LSB" adc_standin.spice {offset 0.25}]
expect "offset of 0.25 LSB" { figure $run sweep_offset_lsb } 0.25 0.01
set run [measure "offset of -0.5 LSB" adc_standin.spice {offset -0.5}]
expect "offset of -0.5 LSB" { figure $run sweep_offset_lsb } -0.5 0.01
expect "negative offset: no wrong decision" { figure $run wrong_decisions } 0
set run [measure "inverted staircase" adc_standin.spice {gain -1}]
expect "inverted staircase steps down 6 times" { figure $run nonmonotone_steps } 6
set run [measure "code 2 low at 0.625 LSB" adc_standin.spice {glitch -2 glitch_at 15}]
expect "low code is wrong" { figure $run wrong_decisions } 1
expect "low code steps down once" { figure $run nonmonotone_steps } 1
set run [measure "code 1 high at 0.625 LSB" adc_standin.spice {glitch 1 glitch_at 15}]
expect "code 1 high is within the sweep's tolerance" { figure $run wrong_decisions } 0
expect "code 1 high steps down after it" { figure $run nonmonotone_steps } 1

puts "memory after large codes"
set run [measure "repeat 1 high after +200" adc_standin.spice {glitch 1 glitch_at 27}]
expect "repeat unlike the sweep is wrong" { figure $run wrong_decisions } 1
expect "repeat is not a sweep step" { figure $run nonmonotone_steps } 0
set run [measure "gain 8 % high" adc_standin.spice {gain 1.08}]
expect "six large codes beyond 5 % are wrong" { figure $run wrong_decisions } 6

puts "windows"
set run [measure "windows 3 ns long" adc_standin.spice {window 3n}]
expect "every settling outside a window is missed" { figure $run windows_missed } 592
set run [measure "windows 2 ns late" adc_standin.spice {window_lead -2n}]
expect "every edge outside a window is missed" { figure $run windows_missed } 592

puts "missing inputs"
set run [measure "first VALID missing" adc_standin.spice {valid_skip 1}]
expect "a conversion without VALID is wrong" { figure $run wrong_decisions } 1
set run [measure "latch that never parts" adc_standin.spice {swing 0}]
expect "every settling is missed" { figure $run windows_missed } 592
expect_error "no decision time without decisions" { figure $run decision_ns }
expect_error "no case fails" { measure "no case" adc_missing.spice }

finish
