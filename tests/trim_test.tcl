# Trim program tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. trim trim.tcl]

# Linear trims with a known crossing
proc rising {code} { expr {0.13e-3 * ($code - 64) - 2.345e-3} }
proc falling {code} { expr {-0.13e-3 * ($code - 64) + 4.1e-3} }
proc beyond {code} { expr {0.13e-3 * ($code - 64) + 9.0e-3} }
proc broken {code} { if {$code == 63} { error "no reading at code 63" }; rising $code }

puts "search on known trims"
expect "rising trim finds code 82" { lindex [trim::search rising] 0 } 82
expect "rising trim leaves -5 uV" { lindex [trim::search rising] 1 } -5e-6 1e-9
expect "falling trim finds code 96" { lindex [trim::search falling] 0 } 96
expect "falling trim leaves -60 uV" { lindex [trim::search falling] 1 } -6e-5 1e-9
expect "offset beyond reach stops at code 0" { lindex [trim::search beyond] 0 } 0
expect_error "a failed reading stops the search" { trim::search broken }

puts "search in batches around the line's crossing"
set batches {}
proc batch {trim codes} {
    lappend ::batches $codes
    lmap code $codes { $trim $code }
}
expect "rising trim finds code 82" { lindex [trim::search_secant {batch rising}] 0 } 82
expect "rising trim leaves -5 uV" { lindex [trim::search_secant {batch rising}] 1 } -5e-6 1e-9
expect "falling trim finds code 96" { lindex [trim::search_secant {batch falling}] 0 } 96
expect "falling trim leaves -60 uV" { lindex [trim::search_secant {batch falling}] 1 } -6e-5 1e-9
expect "offset beyond reach stops at code 0" { lindex [trim::search_secant {batch beyond}] 0 } 0
set batches {}
trim::search_secant {batch rising}
# rising crosses zero at 82.04: the ends, then 81, 82 and 83
expect "a straight trim takes the ends, then the three codes around the crossing" { set batches } {{0 127} {81 82 83}}
# Bowed trims: the line through the ends misses the crossing by several codes, in either direction
proc bowed_up {code} { expr {0.13e-3 * ($code - 64) - 2.345e-3 + 2.0e-3 * (($code - 64) / 64.0) ** 2} }
proc bowed_down {code} { expr {-0.13e-3 * ($code - 64) + 4.1e-3 - 2.0e-3 * (($code - 64) / 64.0) ** 2} }
proc kinked {code} { expr {$code < 70 ? 0.3e-3 * ($code - 70) : 0.05e-3 * ($code - 70) - 0.2e-4} }
foreach trim {rising falling beyond bowed_up bowed_down kinked} {
    expect "$trim: lands where bisection lands" {
        expr {[trim::search_secant [list batch $trim]] eq [trim::search $trim]}
    } 1
    expect "$trim: one code at a time lands there too" {
        expr {[trim::search_secant [list batch $trim] 1] eq [trim::search $trim]}
    } 1
}
set batches {}
trim::search_secant {batch bowed_up}
expect "a bowed trim takes more than two batches" { expr {[llength $batches] > 2} } 1
expect "no batch is wider than three" { tcl::mathfunc::max {*}[lmap b $batches {llength $b}] } 3
expect "no code read twice" {
    set all [concat {*}$batches]
    expr {[llength $all] == [llength [lsort -unique $all]]}
} 1
proc batch_broken {codes} {
    lmap code $codes { if {$code == 82} { error "no reading at code 82" }; rising $code }
}
proc batch_short {codes} { lrange [lmap code $codes { rising $code }] 1 end }
proc batch_garbled {codes} { lmap code $codes { format %gx [rising $code] } }
expect_error "a failed reading stops the search" { trim::search_secant batch_broken }
expect_error "a batch short of a reading stops the search" { trim::search_secant batch_short }
expect_error "a garbled reading stops the search" { trim::search_secant batch_garbled }
expect_error "a width of 0 fails" { trim::search_secant {batch rising} 0 }

puts "lockstep search on known trims"
set counted 0
proc all {trims codes} {
    incr ::counted
    set values {}
    foreach trim $trims code $codes {
        lappend values [$trim $code]
    }
    return $values
}
proc codes_of {found} { lmap pair $found { lindex $pair 0 } }
proc values_of {found} { lmap pair $found { lindex $pair 1 } }
expect "three trims find codes 82, 96 and 0" {
    codes_of [trim::search_lockstep {all {rising falling beyond}} 3]
} {82 96 0}
proc apart {values expected} {
    set largest 0.0
    foreach value $values want $expected {
        set largest [expr {max($largest, abs($value - $want))}]
    }
    return $largest
}
expect "three trims leave -5 uV, -60 uV and 680 uV" {
    apart [values_of [trim::search_lockstep {all {rising falling beyond}} 3]] {-5e-6 -6e-5 6.8e-4}
} 0 1e-12
expect "reversed order gives reversed codes" {
    codes_of [trim::search_lockstep {all {beyond falling rising}} 3]
} {0 96 82}
expect "lockstep agrees with single searches" {
    expr {[codes_of [trim::search_lockstep {all {falling rising}} 2]]
        eq [list [lindex [trim::search falling] 0] [lindex [trim::search rising] 0]]}
} 1
set counted 0
trim::search_lockstep {all {rising falling beyond}} 3
expect "lockstep takes nine readings" { set counted } 9
puts "lockstep search by the line's crossing"
set trims {rising falling beyond bowed_up bowed_down kinked}
expect "the secant rule lands where bisection lands on every trim" {
    codes_of [trim::search_lockstep [list all $trims] [llength $trims] secant]
} [lmap trim $trims { lindex [trim::search $trim] 0 }]
expect "and leaves the same offsets" {
    apart [values_of [trim::search_lockstep [list all $trims] [llength $trims] secant]] \
        [lmap trim $trims { lindex [trim::search $trim] 1 }]
} 0 1e-12
expect "reversed order gives reversed codes" {
    codes_of [trim::search_lockstep [list all [lreverse $trims]] [llength $trims] secant]
} [lreverse [lmap trim $trims { lindex [trim::search $trim] 0 }]]
set counted 0
trim::search_lockstep {all {rising falling beyond}} 3 secant
# rising crosses at 82.04 and falling at 95.54: the ends, then 82 and 96, then 83 and 95
expect "straight trims take four readings" { set counted } 4
set counted 0
trim::search_lockstep {all {bowed_up bowed_down}} 2 secant
# bowed_up reads 0, 127, 67, 79, 82, 81, 80; bowed_down 0, 127, 80, 91, 94, 92, 93
expect "bowed trims take seven readings" { set counted } 7
proc steep {code} { expr {$code < 126 ? -1e-3 : 1e-3 * ($code - 125)} }
set counted 0
expect "a trim that crosses at its last code lands there" {
    codes_of [trim::search_lockstep {all {steep}} 1 secant]
} [lindex [trim::search steep] 0]
expect "and takes no more than bisection's nine readings" { expr {$counted <= 9} } 1
expect_error "an unknown rule fails" { trim::search_lockstep {all {rising}} 1 middle }
proc broken_82 {code} { if {$code == 82} { error "no reading at code 82" }; rising $code }
expect_error "a failed reading stops the secant search" { trim::search_lockstep {all {falling broken_82}} 2 secant }

proc short {codes} { lrange [all {rising falling} $codes] 0 0 }
proc garbled {codes} { list [rising [lindex $codes 0]] 1.2e-3x }
proc blank {codes} { list [rising [lindex $codes 0]] {} }
expect_error "a missing reading stops the lockstep search" { trim::search_lockstep short 2 }
expect_error "a garbled reading stops the lockstep search" { trim::search_lockstep garbled 2 }
expect_error "an empty reading stops the lockstep search" { trim::search_lockstep blank 2 }
expect_error "a failed reading stops the lockstep search" { trim::search_lockstep {all {rising broken}} 2 }

puts "worst of readings"
expect "worst, small first" { trim::worst {1e-6 -3e-6} } 3e-6 1e-12
expect "worst, large first" { trim::worst {-3e-6 1e-6} } 3e-6 1e-12
expect "worst keeps magnitude" { trim::worst {2e-6 -1e-6 1.5e-6} } 2e-6 1e-12
expect_error "worst of nothing fails" { trim::worst {} }
expect_error "worst of a garbled reading fails" { trim::worst {1e-6 abc} }

puts "parsing ngspice's answers"
proc read_case {name} {
    set channel [open [file join $::here cases $name]]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}
expect "reading from a good answer" { lindex [trim::parse [read_case ngspice_op_ok.txt] TRIMREAD] 0 } -0.000123456
expect "good answer has no fault" { llength [lindex [trim::parse [read_case ngspice_op_ok.txt] TRIMREAD] 1] } 0
expect "transient op counts as a fault" { expr {[llength [lindex [trim::parse [read_case ngspice_op_fail.txt] TRIMREAD] 1]] > 0} } 1
expect "garbled reading is a fault" { llength [lindex [trim::parse {"TRIMREAD 1.2e-3x"} TRIMREAD] 1] } 1

puts "driver against a stand-in simulator"
proc with_fake {scenario script {fake fake_ngspice.tcl}} {
    set trim::ngspice [open "|tclsh [file join $::here cases $fake] $scenario" r+]
    fconfigure $trim::ngspice -buffering line
    set trim::plot {}
    set trim::temperature 27
    set code [catch {uplevel 1 $script} result]
    catch {puts $trim::ngspice quit; close $trim::ngspice}
    return -code $code $result
}
expect "offset read through the pipe" { with_fake ok { trim::offsets p } } 1.5e-4 1e-12
expect_error "missing reading fails" { with_fake missing { trim::offsets p } }
expect_error "garbled reading fails" { with_fake garbled { trim::offsets p } }
expect_error "simulator error fails" { with_fake error { trim::offsets p } }
expect_error "wrong temperature fails" { with_fake wrongtemp { trim::offsets p } }
expect_error "stale result fails" { with_fake stale { trim::offsets p; trim::offsets p } }

puts "lockstep driver against a stand-in simulator"
proc lockstep {} { trim::search_lockstep {trim::offsets_at {p n l}} 3 }
expect "lockstep search through the pipe" {
    with_fake ok { codes_of [lockstep] } fake_ngspice_trim.tcl
} {82 96 27}
expect "lockstep search by the line's crossing through the pipe" {
    with_fake ok { codes_of [trim::search_lockstep {trim::offsets_at {p n l}} 3 secant] } fake_ngspice_trim.tcl
} {82 96 27}
expect "offsets read in the order asked" {
    with_fake ok { trim::offsets_at {l p} {27 82} } fake_ngspice_trim.tcl
} {-1e-05 -5e-06}
expect "offsets at -40 C keep the codes" {
    with_fake ok {
        trim::offsets_at {p n l} {82 96 27}
        trim::offsets_at_temperature {p n l} -40
    } fake_ngspice_trim.tcl
} {-7.2e-05 -0.000127 -7.7e-05}
expect "offsets at 85 C keep the codes" {
    with_fake ok {
        trim::offsets_at {p n l} {82 96 27}
        lindex [trim::offsets_at_temperature {p n l} 85] 0
    } fake_ngspice_trim.tcl
} 5.3e-05 1e-12
expect_error "a reading left at 27 C fails" {
    with_fake stucktemp {
        trim::offsets_at {p n l} {82 96 27}
        trim::offsets_at_temperature {p n l} -40
    } fake_ngspice_trim.tcl
}
expect_error "one reading short fails" { with_fake missing { lockstep } fake_ngspice_trim.tcl }
expect_error "a garbled third reading fails" { with_fake garbled { lockstep } fake_ngspice_trim.tcl }

finish
