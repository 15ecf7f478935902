# Bench measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here bench_runner.tcl]
set root [file dirname $here]
set work [file join $root build tests measure]
file mkdir $work
cd $work
set run_count 0

# Find where a response first or last crosses a level, by scanning and bisection
proc crossing {response level start stop direction pick} {
    set points [expr {int(400 * log10($stop / $start))}]
    set found {}
    set previous [expr {[{*}$response $start] - $level}]
    for {set index 1} {$index <= $points} {incr index} {
        set low [expr {$start * 10 ** (($index - 1) / 400.0)}]
        set high [expr {$start * 10 ** ($index / 400.0)}]
        set value [expr {[{*}$response $high] - $level}]
        if {($direction eq "rise" && $previous < 0 && $value >= 0) || ($direction eq "fall" && $previous > 0 && $value <= 0)} {
            lappend found [list $low $high]
        }
        set previous $value
    }
    if {[llength $found] == 0} {
        error "no $direction through $level"
    }
    lassign [lindex $found [expr {$pick eq "first" ? 0 : "end"}]] low high
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {$sign * ([{*}$response $middle] - $level) < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Return the loop stand-in's gain in dB
# The probe node divides by 3 kohm over 4 kohm, so the gain is 0.75 of the chain's.
proc loop_db {loop frequency} {
    set magnitude [expr {[dict get $loop gain] * 0.75}]
    foreach pole [dict get $loop poles] {
        set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
    }
    lassign [dict get $loop lead] zero pole
    set magnitude [expr {$magnitude * (hypot(1, $frequency / $zero) / hypot(1, $frequency / $pole)) ** 3}]
    return [expr {20 * log10($magnitude)}]
}

# Return its phase in degrees, unwrapped
proc loop_phase {loop frequency} {
    set phase 0
    foreach pole [dict get $loop poles] {
        set phase [expr {$phase - atan($frequency / $pole)}]
    }
    lassign [dict get $loop lead] zero pole
    set phase [expr {$phase + 3 * (atan($frequency / $zero) - atan($frequency / $pole))}]
    return [expr {$phase * 45 / atan(1)}]
}

# Fill in the unused poles and leads of a loop
proc loop_fill {loop} {
    set poles [dict get $loop poles]
    while {[llength $poles] < 5} {
        lappend poles 1e12
    }
    dict set loop poles $poles
    if {![dict exists $loop lead]} {
        dict set loop lead {1e12 1e13}
    }
    return $loop
}

# Return the last crossover and its margin
proc loop_answer {loop} {
    set crossover [crossing [list loop_db $loop] 0 10 1e9 fall last]
    return [list $crossover [expr {180 + [loop_phase $loop $crossover]}]]
}

# Set the stand-in's parameters for a normal and a reset loop
proc loop_params {normal reset} {
    set params {}
    foreach {prefix loop} [list "" $normal reset_ $reset] {
        dict set params ${prefix}gain [dict get $loop gain]
        set index 0
        foreach pole [dict get $loop poles] {
            dict set params ${prefix}pole_[incr index] $pole
        }
        lassign [dict get $loop lead] zero pole
        dict set params ${prefix}lead_zero $zero
        dict set params ${prefix}lead_pole $pole
    }
    return $params
}

# Check both loops of one run against their answers
proc check_loops {label normal reset} {
    set normal [loop_fill $normal]
    set reset [loop_fill $reset]
    lassign [loop_answer $normal] crossover margin
    lassign [loop_answer $reset] reset_crossover reset_margin
    puts [format "loop: %s (normal %.1f deg at %.4g Hz, reset %.1f deg at %.4g Hz)" \
        $label $margin $crossover $reset_margin $reset_crossover]
    set run [attempt loop {loop_chain.spice} [loop_params $normal $reset]]
    expect "$label: crossover" { figure $run fc } $crossover [expr {0.005 * $crossover}]
    expect "$label: margin" { figure $run pm_deg } $margin 0.5
    expect "$label: reset crossover" { figure $run fcr } $reset_crossover [expr {0.005 * $reset_crossover}]
    expect "$label: reset margin" { figure $run pm_reset_deg } $reset_margin 0.5
}

# Return the DC path stand-in's gain at one frequency
proc dcpath_gain {chain frequency} {
    set gain 1.0
    foreach corner [dict get $chain high_pass] {
        set ratio [expr {$frequency / $corner}]
        set gain [expr {$gain * $ratio / hypot(1, $ratio)}]
    }
    set gain [expr {$gain / hypot(1, $frequency / [dict get $chain low_pass])}]
    foreach {zero pole} [dict get $chain pairs] {
        set gain [expr {$gain * hypot(1, $frequency / $zero) / hypot(1, $frequency / $pole)}]
    }
    return $gain
}

# Return the first rise through 3 dB below the gain at 1 kHz
proc dcpath_answer {chain} {
    set target [expr {[dcpath_gain $chain 1e3] / sqrt(2)}]
    return [crossing [list dcpath_gain $chain] $target 1e-4 1e4 rise first]
}

# Set the stand-in's parameters for a chain
proc dcpath_params {chain} {
    lassign [dict get $chain high_pass] first second
    set params [dict create high_pass_1 $first low_pass [dict get $chain low_pass]]
    if {$second ne ""} {
        dict set params high_pass_2 $second
    }
    lassign [dict get $chain pairs] lag_zero lag_pole lead_zero lead_pole
    if {$lag_zero ne ""} {
        foreach name {lag_zero lag_pole lead_zero lead_pole} {
            dict set params $name [set $name]
        }
    }
    return $params
}

# Check one chain's corner against its answer
proc check_dcpath {label chain} {
    if {![dict exists $chain low_pass]} {
        dict set chain low_pass 1e12
    }
    if {![dict exists $chain pairs]} {
        dict set chain pairs {}
    }
    set corner [dcpath_answer $chain]
    puts [format "dcpath: %s (corner %.4g Hz)" $label $corner]
    set run [attempt dcpath {dcpath_chain.spice} [dcpath_params $chain]]
    expect "$label: corner" { figure $run corner_hz } $corner [expr {0.005 * $corner}]
}

puts "reading decks and figures"
expect "loop's control block is read from .control to .endc" {
    set control [lindex [bench_parts loop] 1]
    list [lindex $control 0] [lindex $control end]
} {.control .endc}
expect_error "deck without a control block fails" { bench_parts decoder }
expect_error "figure printed as nan fails" { figure {offset_lsb -NAN} offset_lsb }
expect_error "figure printed as inf fails" { figure {gain_lsb_per_fc INF} gain_lsb_per_fc }
expect_error "figure printed empty fails" { figure {settle_us {}} settle_us }
expect_error "figure not printed fails" { figure {pm_deg 60} pm_reset_deg }

puts "trimsweep: linear trim of 0.1 mV a code"
set trim {trim_codes.spice trim_unit_nets.spice}
set run [attempt trimsweep $trim {trim_step 0.1}]
expect "linear: reach below the middle" { figure $run reach_neg_mv } -6.4 1e-4
expect "linear: reach above the middle" { figure $run reach_pos_mv } 6.3 1e-4
expect "linear: largest step" { figure $run step_max_mv } 0.1 1e-4
expect "linear: smallest step" { figure $run step_min_mv } 0.1 1e-4
expect "linear: unit drains at rest" { figure $run unit_vsd_mv } 500 1e-3

puts "trimsweep: falling trim"
set run [attempt trimsweep $trim {trim_step -0.1}]
expect "falling: reach below the middle" { figure $run reach_neg_mv } 6.4 1e-4
expect "falling: reach above the middle" { figure $run reach_pos_mv } -6.3 1e-4
expect "falling: largest step keeps its magnitude" { figure $run step_max_mv } 0.1 1e-4
expect "falling: smallest step" { figure $run step_min_mv } -0.1 1e-4

puts "trimsweep: large step and lowest drain early"
set run [attempt trimsweep $trim {
    jump_code_1 5 jump_mv_1 0.08 jump_code_2 100 jump_mv_2 0.03
    dip_net_1 2 dip_code_1 3 dip_vsd_1 0.21 dip_net_2 10 dip_code_2 120 dip_vsd_2 0.26
}]
expect "early: largest step" { figure $run step_max_mv } 0.18 1e-4
expect "early: smallest step" { figure $run step_min_mv } 0.1 1e-4
expect "early: reach below the middle" { figure $run reach_neg_mv } -6.48 1e-4
expect "early: reach above the middle" { figure $run reach_pos_mv } 6.33 1e-4
expect "early: lowest unit drain" { figure $run unit_vsd_mv } 210 1e-3

puts "trimsweep: large step and lowest drain late"
set run [attempt trimsweep $trim {
    jump_code_1 5 jump_mv_1 0.03 jump_code_2 100 jump_mv_2 0.08
    dip_net_1 2 dip_code_1 3 dip_vsd_1 0.26 dip_net_2 10 dip_code_2 120 dip_vsd_2 0.21
}]
expect "late: largest step" { figure $run step_max_mv } 0.18 1e-4
expect "late: reach below the middle" { figure $run reach_neg_mv } -6.43 1e-4
expect "late: reach above the middle" { figure $run reach_pos_mv } 6.38 1e-4
expect "late: lowest unit drain" { figure $run unit_vsd_mv } 210 1e-3

puts "trimsweep: backward steps"
set run [attempt trimsweep $trim {jump_code_1 10 jump_mv_1 -0.25 jump_code_2 90 jump_mv_2 -0.15}]
expect "deeper backward step early" { figure $run step_min_mv } -0.15 1e-4
expect "backward step counts in the largest" { figure $run step_max_mv } 0.15 1e-4
set run [attempt trimsweep $trim {jump_code_1 10 jump_mv_1 -0.15 jump_code_2 90 jump_mv_2 -0.25}]
expect "deeper backward step late" { figure $run step_min_mv } -0.15 1e-4

puts "trimsweep: missing unit drain nets"
expect_error "sweep without the trim DAC's nets fails" { figure [measure trimsweep {trim_codes.spice}] unit_vsd_mv }

puts "trimsweep: trim bit stuck low"
expect_error "sweep whose codes miss the amplifier fails" { figure [measure trimsweep $trim {stuck_bit 6}] step_min_mv }

puts "sysoffset: own offset and half step from the plate at codes 64 and 63"
set run [attempt sysoffset {sysoffset_plate.spice}]
expect "own offset, the two codes' mean" { figure $run sys_offset_uv } 20 1e-6
expect "half step, half the two codes' difference" { figure $run half_step_uv } 65 1e-6
expect "load nodes' difference" { figure $run trim_diff_mv } 13 1e-6
set run [attempt sysoffset {sysoffset_plate.spice} {sys_uv -30 half_uv -60 trim_diff_mv -7}]
expect "negative own offset keeps its sign" { figure $run sys_offset_uv } -30 1e-6
expect "falling trim keeps the half step's sign" { figure $run half_step_uv } -60 1e-6
expect "negative load difference keeps its sign" { figure $run trim_diff_mv } -7 1e-6
expect_error "stand-in without the load nodes fails" { figure [measure sysoffset {sysoffset_no_loads.spice}] trim_diff_mv }

check_loops "two poles, normal above reset" {gain 1000 poles {100 3e5}} {gain 300 poles {100 1e5}}
check_loops "third pole, negative margin" {gain 1000 poles {100 1e4 1e4}} {gain 100 poles {100 3e5}}
check_loops "three crossings, lower margin at the first, then at the last" \
    {gain 200 poles {100 100 3e6 3e6} lead {1e4 1e9}} \
    {gain 200 poles {100 100 3e5 3e5 3e5} lead {3e3 1e9}}

puts "loop: broken loops"
expect_error "loop that never falls through 0 dB fails" {
    figure [measure loop {loop_chain.spice} {gain 0.5 reset_gain 300}] pm_deg
}
expect_error "reset loop that never falls through 0 dB fails" {
    figure [measure loop {loop_chain.spice} {reset_gain 0.5}] pm_deg
}

check_dcpath "one pole at 20 Hz" {high_pass {20}}
check_dcpath "one pole at 40 Hz" {high_pass {40}}
check_dcpath "two poles at 15 Hz" {high_pass {15 15}}
check_dcpath "20 Hz with a 2 kHz roll-off" {high_pass {20} low_pass 2e3}
check_dcpath "5 Hz, then a dip from 30 to 300 Hz" {high_pass {5} pairs {60 30 150 300}}

puts "dcpath: no corner in the sweep"
expect_error "flat response fails" { figure [measure dcpath {dcpath_chain.spice} {high_pass_1 1e-9}] corner_hz }

puts "startup: settle times"
set startup {startup_senses.spice startup_outputs.spice}
set run [attempt startup $startup {settle_p 50u settle_n 30u settle_out 20u}]
expect "SENSP last, at 50 us" { figure $run settle_us } 50 0.5
set run [attempt startup $startup {settle_p 20u settle_n 35u settle_out 80u}]
expect "outputs last, at 80 us" { figure $run settle_us } 80 0.5
set run [attempt startup $startup {settle_p 20u settle_n 60u settle_out 25u}]
expect "SENSN last, below its final level, at 60 us" { figure $run settle_us } 60 0.5
set run [attempt startup $startup {settle_p 20u settle_n 30u settle_out 25u glitch_start 100u glitch_width 40u glitch_height 2m}]
expect "glitch from 110 to 130 us ends the settling" { figure $run settle_us } 130 0.5
set run [attempt startup $startup {settle_p 20u settle_n 30u settle_out 25u glitch_start 100u glitch_width 40u glitch_height -0.9m}]
expect "glitch inside 1 mV is ignored" { figure $run settle_us } 30 0.5
set run [attempt startup $startup {kick_sense 0 kick_out 0 at_final 1 before_out 0}]
expect "settled at the release reads 0" { figure $run settle_us } 0 0.5
set run [attempt startup $startup {settle_out 450u}]
expect "outputs 21 mV apart at the end read the whole run" { figure $run settle_us } 400 1e-6

puts "startup: missing outputs"
expect_error "start-up without OUTP and OUTN fails" { figure [measure startup {startup_senses.spice}] settle_us }

puts "field: gain error from two codes"
set run [attempt field {channel_codes.spice} {code_first 266 code_second -254}]
expect "266 and -254 read 1.5625 %" { figure $run gain_err_pct } 1.5625 1e-4
set run [attempt field {channel_codes.spice} {code_first 242 code_second -250}]
expect "242 and -250 read 3.90625 %" { figure $run gain_err_pct } 3.90625 1e-4
set run [attempt field {channel_codes.spice} {code_first -250 code_second 242}]
expect "inverted channel reads 196.09 %" { figure $run gain_err_pct } 196.09375 1e-3
expect_error "one VALID pulse fails" {
    figure [measure field {channel_codes.spice} {valid_second_level 0}] gain_err_pct
}

puts "inject: gain from two codes"
set run [attempt inject {channel_codes.spice} {code_first 200 code_second -196}]
expect "200 and -196 over 2 fC read 99 LSB/fC" { figure $run gain_lsb_per_fc } 99 1e-4
set run [attempt inject {channel_codes.spice} {code_first 150 code_second -146}]
expect "150 and -146 read 74 LSB/fC" { figure $run gain_lsb_per_fc } 74 1e-4
set run [attempt inject {channel_codes.spice} {code_first -200 code_second 196}]
expect "inverted channel reads -99 LSB/fC" { figure $run gain_lsb_per_fc } -99 1e-4
expect_error "one VALID pulse fails" {
    figure [measure inject {channel_codes.spice} {valid_second_level 0}] gain_lsb_per_fc
}

puts "demodoff: held offset"
set run [attempt demodoff {demod_hold.spice} {plate_track 4m plate_held 0.7m plate_second 2m}]
expect "0.7 mV held reads 0.597 LSB" { figure $run offset_lsb } 0.597333 1e-5
set run [attempt demodoff {demod_hold.spice} {plate_track -5m plate_held -0.3m plate_second 3m}]
expect "-0.3 mV held reads 0.256 LSB" { figure $run offset_lsb } 0.256 1e-5
puts "overload: clip and return from three codes"
set run [attempt overload {channel_codes.spice} {code_first -254 code_second 511 code_third -253}]
expect "511 is at the positive end" { figure $run clip_codes } 0 1e-6
expect "-254 then -253 returns 1 code high" { figure $run back_err_codes } 1 1e-6
set run [attempt overload {channel_codes.spice} {code_first -253 code_second 505 code_third -256}]
expect "505 is 6 codes short of the end" { figure $run clip_codes } 6 1e-6
expect "-253 then -256 returns 3 codes low" { figure $run back_err_codes } -3 1e-6
set run [attempt overload {channel_codes.spice} {field_over -25600 code_first 254 code_second -512 code_third 254}]
expect "a negative overload at -512 is at its end" { figure $run clip_codes } 0 1e-6
set run [attempt overload {channel_codes.spice} {field_over -25600 code_first 254 code_second 511 code_third 254}]
expect "a negative overload read at 511 is 1023 codes from its end" { figure $run clip_codes } 1023 1e-6
expect "the stand-in outputs reach down to 590 mV" { figure $run out_min_mv } 590 0.01
expect_error "two VALID pulses fail" {
    figure [measure overload {channel_codes.spice} {valid_third_level 0}] back_err_codes
}

puts "channel_start: settled conversion and plate settling"
set start {channel_start_standin.spice}
set run [attempt channel_start $start]
expect "codes 0 5 9 10 10 9 settle at the third" { figure $run settled_conversion } 3 1e-6
expect "a 20 us decay is within 25 uV at the second DEMOD rise, 79.95 us after the release" { figure $run plate_settle_us } 79.948 0.01
expect "the plates hold still over the last period" { figure $run plate_move_uv } 0 0.01
set run [attempt channel_start $start {c1 -3 c2 -2 c3 -2 c4 -2 c5 -2 c6 -2}]
expect "codes within 1 of the last from the first settle at the first" { figure $run settled_conversion } 1 1e-6
set run [attempt channel_start $start {taun 30u}]
expect "N slower than P: the third rise, 146.61 us" { figure $run plate_settle_us } 146.615 0.01
set run [attempt channel_start $start {taup 30u}]
expect "P slower than N: the third rise, 146.61 us" { figure $run plate_settle_us } 146.615 0.01
expect_error "five VALID pulses fail" {
    figure [measure channel_start $start {five_valid 1}] settled_conversion
}

expect_error "switch that never opens fails" {
    figure [measure demodoff {demod_hold.spice} {buffer_low 1.8}] offset_lsb
}

finish
