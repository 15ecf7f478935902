# Code decoder tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
cd [file join $here ..]

# Run a deck and return the numbers after CODES, or an error if there are none
proc codes {deck} {
    catch {exec ngspice -b [file join tests cases $deck] 2>@1} output
    foreach line [split $output \n] {
        if {[string match "CODES *" $line]} {
            set values [lrange [split [string trim $line]] 1 end]
            if {[llength $values] == 0} {
                error "the deck printed no code"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "no code in '$line'"
                }
            }
            return [lmap value $values {expr {round($value)}}]
        }
    }
    error "the deck printed no codes"
}

puts "decoding known codes"
set decoded [codes decoder_codes.spice]
expect "+300 decodes" { lindex $decoded 0 } 300
expect "-77 decodes" { lindex $decoded 1 } -77
expect "-512 decodes" { lindex $decoded 2 } -512
expect "+511 decodes" { lindex $decoded 3 } 511

puts "missing VALID"
expect_error "no VALID pulse gives no code" { codes decoder_no_valid.spice }

finish
