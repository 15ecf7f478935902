# Logic bench in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $work

# Give the DAC's binary capacitors of equal 1.7 um units, as the schematic draws them
proc caps_parameter {unit} {
    set hex ""
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        binary scan [binary format Q [expr {$unit * (1 << $bit)}]] H* word
        append hex $word
    }
    return "576'h$hex"
}

set sources {rtl/readout_ctrl.sv model/readout_model.sv benches/logic_checks.sv benches/logic_tb.sv}
foreach source $sources {
    if {![file exists $source]} {
        puts stderr "logic: $source is missing"
        exit 1
    }
}

# Compile the controller, the model and the bench
set image [file join $work logic_tb.vvp]
puts "progress: compiling [join $sources]"
if {[catch {exec iverilog -g2012 -Wall -s logic_tb -Plogic_tb.CAPS=[caps_parameter 6.845e-15] \
        -o $image {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed: $message"
    exit 1
}

# Run it and pass on its two figures
puts "progress: running the bench"
if {[catch {exec vvp -n $image 2>@1} log]} {
    puts stderr "logic: vvp failed: $log"
    exit 1
}
puts $log
foreach figure {failures unknown_outputs} {
    set lines [regexp -all -inline -line "^$figure = (\[0-9\]+)\$" $log]
    if {[llength $lines] != 2} {
        puts stderr "logic: the bench printed [expr {[llength $lines] / 2}] lines of $figure, expected one"
        exit 1
    }
}
