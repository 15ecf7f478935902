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
proc with_fake {scenario script} {
    set trim::ngspice [open "|tclsh [file join $::here cases fake_ngspice.tcl] $scenario" r+]
    fconfigure $trim::ngspice -buffering line
    set trim::plot {}
    set trim::temperature 27
    set code [catch {uplevel 1 $script} result]
    catch {puts $trim::ngspice quit; close $trim::ngspice}
    return -code $code $result
}
expect "offset read through the pipe" { with_fake ok { trim::offset p } } 1.5e-4 1e-12
expect_error "missing reading fails" { with_fake missing { trim::offset p } }
expect_error "garbled reading fails" { with_fake garbled { trim::offset p } }
expect_error "simulator error fails" { with_fake error { trim::offset p } }
expect_error "wrong temperature fails" { with_fake wrongtemp { trim::offset p } }
expect_error "stale result fails" { with_fake stale { trim::offset p; trim::offset p } }

finish
