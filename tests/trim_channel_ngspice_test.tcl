# Tests of the channel trim's ngspice reader (trim/channel_ngspice.tcl): its replay of the
# program over readings run in rounds, and the pins and electrode of the deck it writes

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. trim channel_ngspice.tcl]

# A stand-in runner with known answers, whole codes as a single noiseless conversion gives: zero
# 3 codes, 150 codes per fC, offsets of OFFSET_P and OFFSET_N that move 0.13 mV a trim code
namespace eval standin {
    variable offset_p 1.0e-3
    variable offset_n -2.0e-3
    variable bow 0.0
    variable batches {}
}

proc standin::code {key} {
    variable offset_p
    variable offset_n
    variable bow
    lassign $key sel trimp trimn test vinj_mv
    if {$test} {
        return [expr {3.0 + 150.0 * 50e-15 * $vinj_mv * 1e-3 * 1e15}]
    }
    set vos 0.0
    if {$sel == 1} {
        set vos [expr {$offset_p + ($trimp - 64) * 0.13e-3 + $bow * (($trimp - 64) / 64.0) ** 2}]
    } elseif {$sel == 2} {
        set vos [expr {$offset_n + ($trimn - 64) * 0.13e-3 + $bow * (($trimn - 64) / 64.0) ** 2}]
    }
    return [expr {round(3.0 - $vos / 100e-6 * 150.0 / 133.0)}]
}

proc standin::run {keys} {
    variable batches
    lappend batches $keys
    set codes [dict create]
    foreach key $keys {
        dict set codes $key [code $key]
    }
    return $codes
}

proc standin_replay {offset_p offset_n} {
    set standin::offset_p $offset_p
    set standin::offset_n $offset_n
    set standin::batches {}
    channel::spice::replay standin::run
}

# The same program read directly, one reading at a time
proc standin_direct {offset_p offset_n} {
    set standin::offset_p $offset_p
    set standin::offset_n $offset_n
    channel::run {apply {{sel trimp trimn test vinj_mv n seed} {
        standin::code [channel::spice::key $sel $trimp $trimn $test $vinj_mv]
    }}}
}

puts "replay in rounds against the program read directly"
foreach {offset_p offset_n} {1.0e-3 -2.0e-3 -2.0e-3 1.0e-3} {
    set case "offsets [expr {$offset_p * 1e3}] mV (P) and [expr {$offset_n * 1e3}] mV (N)"
    set direct [standin_direct $offset_p $offset_n]
    set replayed [standin_replay $offset_p $offset_n]
    foreach name {zero gain code_p residual_p code_n residual_n} {
        expect "$case: $name as read directly" { dict get $replayed $name } [dict get $direct $name] 1e-9
    }
    # the zero, the gain readings and the four ends, then three codes an amplifier
    expect "$case: two rounds" { dict get $replayed rounds } 2
    expect "$case: 13 readings" { dict get $replayed readings } 13
    expect "$case: at most 7 readings a round" {
        tcl::mathfunc::max {*}[lmap batch $standin::batches {llength $batch}]
    } 7
    expect "$case: no reading run twice" {
        set all [concat {*}$standin::batches]
        expr {[llength $all] == [llength [lsort -unique $all]]}
    } 1
}
# P: 1.0 mV - (code - 64) 0.13 mV crosses zero at code 56.3, N: -2.0 mV at code 79.4
set replayed [standin_replay 1.0e-3 -2.0e-3]
expect "P lands on code 56" { dict get $replayed code_p } 56
expect "N lands on code 79" { dict get $replayed code_n } 79
expect "the first round is the zero, the two gain readings and each search's two ends" {
    lsort [lindex $standin::batches 0]
} [lsort [list {3 64 64 0 0.000} {0 64 64 1 40.000} {0 64 64 1 -40.000} \
    {1 0 64 0 0.000} {1 127 64 0 0.000} {2 64 0 0 0.000} {2 64 127 0 0.000}]]
# P's line through its ends crosses at 56.4, N's at 79.2
expect "the second round is the three codes around each line's crossing" {
    lsort [lindex $standin::batches 1]
} [lsort [list {1 55 64 0 0.000} {1 56 64 0 0.000} {1 57 64 0 0.000} \
    {2 64 78 0 0.000} {2 64 79 0 0.000} {2 64 80 0 0.000}]]

puts "a bowed trim, whose line through the ends misses the crossing"
# 1.5 mV more at both ends than at the middle: the lines cross some codes off the true crossing
set standin::bow 1.5e-3
set direct [standin_direct 1.0e-3 -2.0e-3]
set replayed [standin_replay 1.0e-3 -2.0e-3]
foreach name {code_p residual_p code_n residual_n} {
    expect "bowed: $name as read directly" { dict get $replayed $name } [dict get $direct $name] 1e-9
}
# P: 1.0 mV + 0.13 mV (code - 64) + 1.5 mV ((code - 64) / 64)^2 crosses zero at 56.1
expect "bowed: P lands on code 56" { dict get $replayed code_p } 56
expect "bowed: more than two rounds" { expr {[dict get $replayed rounds] > 2} } 1
expect "bowed: at most 7 readings a round" {
    tcl::mathfunc::max {*}[lmap batch $standin::batches {llength $batch}]
} 7
set standin::bow 0.0

puts "broken runs"
expect_error "a runner that leaves out a reading fails" {
    channel::spice::replay {apply {{keys} { dict create }}}
}
expect_error "a runner that returns a garbled code fails" {
    channel::spice::replay {apply {{keys} {
        set codes [dict create]
        foreach key $keys { dict set codes $key "nan?" }
        return $codes
    }}}
}
expect_error "a runner that fails fails the replay" {
    channel::spice::replay {apply {{keys} { error "ngspice exited with an error" }}}
}

puts "the deck of one reading"
set channel::spice::header /tmp/header.spice
set channel::spice::netlist /tmp/netlist.spice
set channel::spice::vdd 1.8
set channel::spice::planted {p 1.234e-3 n -2.345e-3}
# SEL = 10 (N), trim P 64, trim N 83 = 1010011
set text [channel::spice::deck {2 64 83 0 0.000}]
proc pin {text name} {
    if {![regexp -line "^vpin_$name $name 0 (\\S+)$" $text -> value]} {
        error "no source on pin $name"
    }
    return $value
}
expect "SEL1 high for SEL = 10" { pin $text sel1 } 1.8 1e-12
expect "SEL0 low for SEL = 10" { pin $text sel0 } 0.0 1e-12
foreach k {6 5 4 3 2 1 0} bit {1 0 1 0 0 1 1} {
    expect "trim N bit $k of 83" { pin $text tn$k } [expr {$bit * 1.8}] 1e-12
}
expect "trim P bit 6 of 64" { pin $text tp6 } 1.8 1e-12
expect "trim P bit 0 of 64" { pin $text tp0 } 0.0 1e-12
expect "the electrode at VCM + 2.345 mV plants -2.345 mV on N" {
    regexp -line {^\.param field=0 gap=2u vf=(\S+)$} $text -> vf
    set vf
} 2.345e-3 1e-12
expect "the channel bench is inlined, with no include left but the header and netlist" {
    llength [regexp -all -inline -line {^\s*\.include\s} $text]
} 2
expect "the fourth conversion is the reading" { regexp -line {^meas tran reading find v\(code\) when v\(valid\)=0.9 rise=4$} $text } 1
set text [channel::spice::deck {0 64 64 1 -40.000}]
expect "an injected reading at -40 mV sets vinj_step" {
    regexp -line {^\.param vinj_step=(\S+) test=1$} $text -> step
    set step
} -0.04 1e-12
expect "no offset planted outside SEL = 01 and 10" {
    regexp -line {^\.param field=0 gap=2u vf=(\S+)$} $text -> vf
    set vf
} 0.0 1e-12
expect_error "a deck of a missing bench file fails" { channel::spice::flatten benches/nofile.spice }

puts "the cache of finished readings"
set work [file join [file dirname $here] build tests trim_channel_cache]
file delete -force $work
file mkdir $work
proc put {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}
foreach name {header_a header_b netlist} text {{.lib tt} {.lib tt} {.subckt demod}} {
    put [file join $work $name.spice] $text
}
put [file join $work header_c.spice] {.lib ff}
set channel::spice::netlist [file join $work netlist.spice]
proc id_with {header key} {
    set channel::spice::header [file join $::work $header.spice]
    channel::spice::cache_id [channel::spice::deck $key]
}
set id [id_with header_a {2 64 83 0 0.000}]
expect "a deck's name is 40 hexadecimal digits" { regexp {^[0-9a-f]{40}$} $id } 1
expect "the same deck has the same name" { id_with header_a {2 64 83 0 0.000} } $id
expect "a header of the same text at another path has the same name" { id_with header_b {2 64 83 0 0.000} } $id
expect "another header text gives another name" { expr {[id_with header_c {2 64 83 0 0.000}] ne $id} } 1
expect "another trim code gives another name" { expr {[id_with header_a {2 64 84 0 0.000}] ne $id} } 1
expect "the deck names the controller's build through \$ROOT/" {
    regexp {\$ROOT/build/rtl/readout_ctrl\.vvp} [channel::spice::deck {2 64 83 0 0.000}]
} 1
expect_error "a deck that reads a missing project file has no name" {
    channel::spice::cache_id "* deck\n.model c d_cosim sim_args=\[\"\$ROOT/build/nofile.vvp\"\]\n"
}
set channel::spice::cache {}
expect "no cache, no cached reading" { channel::spice::cached $id } {}
set channel::spice::cache [file join $work cache]
expect "a reading not kept is not cached" { channel::spice::cached $id } {}
set folder [file join $work reading01]
file mkdir $folder
put [file join $folder reading.sp] "* deck\n"
put [file join $folder reading.log] "READING -7\n"
channel::spice::keep $id $folder -7
expect "a kept reading comes back" { channel::spice::cached $id } -7
expect "its deck and log are kept beside it" {
    llength [glob -nocomplain -directory [file join $work cache $id] reading.sp reading.log]
} 2
put [file join $work cache $id code] "-7x\n"
expect_error "a garbled cached code fails" { channel::spice::cached $id }
put [file join $work cache $id code] ""
expect_error "an empty cached code fails" { channel::spice::cached $id }
set channel::spice::cache {}

finish
