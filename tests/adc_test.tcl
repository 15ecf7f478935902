# ADC bench counting tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here bench_runner.tcl]
set root [file dirname $here]
set work [file join $root build tests adc]
file mkdir $work
cd $work
set run_count 0

# Run the stand-in under the ADC bench's control block
proc run_case {label case {overrides {}}} {
    puts "running $label"
    return [measure adc [list $case] $overrides]
}

puts "clean staircase"
set run [run_case "clean staircase" adc_standin.spice]
expect "no wrong decision" { figure $run wrong_decisions } 0
expect "no step down" { figure $run nonmonotone_steps } 0
expect "no window missed" { figure $run windows_missed } 0
expect "decision 6.5 ns after CLKC" { figure $run decision_ns } 6.5 0.02
expect "settled 7.3 ns after CLKC" { figure $run settle_ns } 7.3 0.02
expect "ADC supply 100 uA" { figure $run idd_ua } 100 0.1
expect "reference 10 uA" { figure $run iref_ua } 10 0.01
expect "top-plate parasitic 2 %" { figure $run parasitic_pct } 2 0.001

puts "offsets and steps"
set run [run_case "offset of 0.25 LSB" adc_standin.spice {offset 0.25}]
expect "offset of 0.25 LSB" { figure $run sweep_offset_lsb } 0.25 0.01
set run [run_case "offset of -0.5 LSB" adc_standin.spice {offset -0.5}]
expect "offset of -0.5 LSB" { figure $run sweep_offset_lsb } -0.5 0.01
expect "negative offset: no wrong decision" { figure $run wrong_decisions } 0
set run [run_case "inverted staircase" adc_standin.spice {gain -1}]
expect "inverted staircase steps down 6 times" { figure $run nonmonotone_steps } 6
set run [run_case "code 2 low at 0.625 LSB" adc_standin.spice {glitch -2 glitch_at 15}]
expect "low code is wrong" { figure $run wrong_decisions } 1
expect "low code steps down once" { figure $run nonmonotone_steps } 1
set run [run_case "code 1 high at 0.625 LSB" adc_standin.spice {glitch 1 glitch_at 15}]
expect "code 1 high is within the sweep's tolerance" { figure $run wrong_decisions } 0
expect "code 1 high steps down after it" { figure $run nonmonotone_steps } 1

puts "memory after large codes"
set run [run_case "repeat 1 high after +200" adc_standin.spice {glitch 1 glitch_at 27}]
expect "repeat unlike the sweep is wrong" { figure $run wrong_decisions } 1
expect "repeat is not a sweep step" { figure $run nonmonotone_steps } 0
set run [run_case "gain 8 % high" adc_standin.spice {gain 1.08}]
expect "six large codes beyond 5 % are wrong" { figure $run wrong_decisions } 6

puts "windows"
set run [run_case "windows 3 ns long" adc_standin.spice {window 3n}]
expect "every settling outside a window is missed" { figure $run windows_missed } 592
set run [run_case "windows 2 ns late" adc_standin.spice {window_lead -2n}]
expect "every edge outside a window is missed" { figure $run windows_missed } 592

puts "missing inputs"
set run [run_case "first VALID missing" adc_standin.spice {valid_skip 1}]
expect "a conversion without VALID is wrong" { figure $run wrong_decisions } 1
set run [run_case "latch that never parts" adc_standin.spice {swing 0}]
expect "every settling is missed" { figure $run windows_missed } 592
expect_error "no decision time without decisions" { figure $run decision_ns }
expect_error "no case fails" { run_case "no case" adc_missing.spice }

finish
