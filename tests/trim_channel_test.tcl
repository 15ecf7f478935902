# Tests of the trim program's channel mode (trim/channel.tcl)

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. trim channel.tcl]

# A stand-in channel with known answers: zero 3 codes, 150 codes per fC, and offsets that move
# 0.13 mV a trim code; a code reads -Vos / (100 uV) * gain / 133 with one amplifier in
namespace eval standin {
    variable offset_p 1.0e-3
    variable offset_n -2.0e-3
    variable flip_at {}
    variable calls 0
}

proc standin::read {sel trimp trimn test vinj_mv n seed} {
    variable offset_p
    variable offset_n
    variable flip_at
    variable calls
    incr calls
    set zero 3.0
    set gain 150.0
    if {$test} {
        return [expr {$zero + $gain * 50e-15 * $vinj_mv * 1e-3 * 1e15}]
    }
    set vos 0.0
    if {$sel == 1} {
        set vos [expr {$offset_p + ($trimp - 64) * 0.13e-3}]
    } elseif {$sel == 2} {
        set vos [expr {$offset_n + ($trimn - 64) * 0.13e-3}]
    }
    set code [expr {$zero - $vos / 100e-6 * $gain / 133.0}]
    # A reading that comes back with the wrong sign once, as noise might make it
    if {$flip_at ne {} && $calls == $flip_at} {
        set code [expr {2 * $zero - $code}]
    }
    return $code
}

proc standin::garbled {args} { return "abc" }
proc standin::silent {args} { error "the model printed 0 means, not one" }

proc standin_run {offset_p offset_n {flip {}}} {
    set standin::offset_p $offset_p
    set standin::offset_n $offset_n
    set standin::flip_at $flip
    set standin::calls 0
    channel::run standin::read
}

puts "zero and gain from known readings"
set result [standin_run 1.0e-3 -2.0e-3]
expect "zero is the SEL = 11 mean" { dict get $result zero } 3.0 1e-9
expect "gain is 150 codes per fC" { dict get $result gain } 150.0 1e-9
expect "scale is 100 uV x 133 / 150" { dict get $result scale } [expr {100.0 * 133 / 150}] 1e-9

puts "search on known offsets"
# P: 1.0 mV - (code - 64) 0.13 mV crosses zero at code 56.3: code 56 leaves 40 uV
expect "P lands on code 56" { dict get $result code_p } 56
expect "P reads -40 uV" { dict get $result residual_p } -40.0 1e-6
# N: -2.0 mV crosses at code 79.4: code 79 leaves -50 uV
expect "N lands on code 79" { dict get $result code_n } 79
expect "N reads -50 uV" { dict get $result residual_n } -50.0 1e-6
# Zero, two gain readings, then 5 codes an amplifier read twice each: the two ends, then the line
# through them crosses at the true code, so the three codes around it bracket the zero at once
expect "23 readings in all" { expr {$standin::calls} } 23
# The opposite signs swap the codes' sides of the middle
set result [standin_run -2.0e-3 1.0e-3]
expect "swapped offsets: P lands on code 79" { dict get $result code_p } 79
expect "swapped offsets: N lands on code 56" { dict get $result code_n } 56

puts "two agreeing readings"
# The fourth call is P's first reading at code 0 (zero, two gain readings before it)
set result [standin_run 1.0e-3 -2.0e-3 4]
expect "a reading of the wrong sign is outvoted" { dict get $result code_p } 56
expect "a third reading was taken where two disagreed" { expr {$standin::calls} } 24

puts "broken readings"
expect_error "a garbled reading fails" { channel::run standin::garbled }
expect_error "a reading that prints no mean fails" { channel::run standin::silent }
expect_error "a channel that does not convert fails" {
    channel::run {apply {{sel trimp trimn test vinj_mv n seed} { return 0.0 }}}
}

puts "the model with its noise on (tests/cases/model_params_tt.svh)"
# The true residual comes from the parameter file: offset + planted + (code - 64) x TRIM_STEP
proc param {name} {
    set file [open [file join $::here cases model_params_tt.svh]]
    set text [read $file]
    close $file
    if {![regexp "localparam real $name = (\\S+);" $text -> value]} {
        error "no $name in the parameter file"
    }
    return $value
}

foreach {planted_p planted_n} {1.234e-3 -2.345e-3 -3.1e-3 0.77e-3} {
    set case "planted [format %.3f [expr {$planted_p * 1e3}]] mV (P) and [format %.3f [expr {$planted_n * 1e3}]] mV (N)"
    if {[catch {
        set reader [channel::model_backend [file join $here cases model_params_tt.svh] $planted_p $planted_n]
        set result [channel::run $reader]
    } message]} {
        expect_error "$case: the model's search runs (expected to run)" { error $message }
        continue
    }
    foreach amp {p n} planted [list $planted_p $planted_n] {
        set true_uv [expr {([param OFFSET_[string toupper $amp]] + $planted
                            + ([dict get $result code_$amp] - 64) * [param TRIM_STEP]) * 1e6}]
        puts "  $case: amplifier $amp code [dict get $result code_$amp], true residual [format %.1f $true_uv] uV,\
            read [format %.1f [dict get $result residual_$amp]] uV"
        expect "$case: amplifier $amp lands within 150 uV" { expr {abs($true_uv) <= 150.0} } 1
    }
}

finish
