# Offset trim at amplifier DC

source [file join [file dirname [info script]] search.tcl]

namespace eval trim {
    variable ngspice {}
    variable plot {}
    variable batch 0
    variable vdd 1.8
    variable large_offset 0.005
    variable temperature 27
}

# Write the deck: three sense amplifiers, one with 5 mV in series with its input
proc trim::write_deck {path header netlist root} {
    variable vdd
    variable large_offset
    set deck [open $path w]
    puts $deck "* trim search"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".temp 27"
    puts $deck ".include [file join $root spice sense_amp.spice]"
    puts $deck "vdd vdd 0 $vdd"
    puts $deck "vss vss 0 0"
    puts $deck "vcm vcm 0 0.3"
    puts $deck "vref vref 0 0.6"
    puts $deck "vlarge vcm_large vcm $large_offset"
    puts $deck "vrst rst 0 $vdd"
    puts $deck "vrstb rstb 0 0"
    puts $deck "voff injoff 0 0"
    puts $deck "vofb injoffb 0 $vdd"
    puts $deck "ibias vdd ibias 5u"
    puts $deck "ibiasl vdd ibiasl 5u"
    puts $deck "xbias vdd vss ibias ib_ampp ib_ampn ib_trimp ib_trimn ib_demod bias"
    puts $deck "xbiasl vdd vss ibiasl ib_ampl ib_sparea ib_triml ib_spareb ib_demodl bias"
    puts $deck "rdemod ib_demod 0 10k"
    puts $deck "rdemodl ib_demodl 0 10k"
    puts $deck "rsparea ib_sparea 0 10k"
    puts $deck "rspareb ib_spareb 0 10k"
    foreach {name vcm_node} {p vcm n vcm l vcm_large} {
        set pins {}
        for {set k 6} {$k >= 0} {incr k -1} {
            puts $deck "vt${name}$k t${name}$k 0 dc [bit_voltage 64 $k]"
            lappend pins t${name}$k
        }
        puts $deck "xamp$name vdd vss ib_amp$name ib_trim$name $vcm_node vref $vcm_node sens$name out$name\
            rst rstb injoff injoffb $pins sense_amp"
    }
    puts $deck ".end"
    close $deck
}

# The voltage of bit k of a trim code
proc trim::bit_voltage {code k} {
    variable vdd
    expr {(($code >> $k) & 1) ? $vdd : 0}
}

# The commands that set one amplifier's code: its bit sources are altered, with no reset, so the
# deck is expanded once and the mismatch sample stays the same for the whole search
proc trim::code_commands {name code} {
    set commands {}
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend commands "alter vt${name}$k dc = [bit_voltage $code $k]"
    }
    return $commands
}

# Send commands and collect ngspice's answer up to a marker
proc trim::exchange {commands} {
    variable ngspice
    variable batch
    incr batch
    set marker "TRIMBATCH$batch"
    foreach command $commands {
        puts $ngspice $command
    }
    puts $ngspice "echo $marker"
    flush $ngspice
    set lines {}
    while {1} {
        if {[gets $ngspice line] < 0} {
            error "ngspice ended before answering batch $batch"
        }
        if {[string trim $line] eq $marker} {
            break
        }
        lappend lines $line
    }
    return $lines
}

# Solve the operating point and read the amplifiers' offsets in volts, in the order given.
# The amplifiers are held in reset, each a follower driving its own plate, so the plate sits at
# VCM plus the amplifier's input offset, which is what the field sees. Out of reset the plate's
# only DC path is the pseudo-resistor: below 0 C it passes so little current that the operating
# point is set by junction leakage and gmin, and at ss_cold no method of ngspice's solves it.
proc trim::offsets {names} {
    variable plot
    set commands [list op "echo TRIMPLOT \$curplot"]
    set echo "echo TRIMREAD"
    foreach name $names {
        lappend commands "let offset_$name = v(sens$name) - v(vcm)"
        append echo " \$&offset_$name"
    }
    lappend commands $echo
    set lines [exchange $commands]
    set plot_lines [lsearch -all -inline $lines "TRIMPLOT *"]
    set current [lindex [split [lindex $plot_lines end]] 1]
    if {$current eq "" || $current eq $plot} {
        error "operating point of amplifiers $names gave no new result"
    }
    set plot $current

    # Check that the operating point was solved at the intended temperature
    variable temperature
    set solved {}
    foreach line $lines {
        if {[regexp {Doing analysis at TEMP = ([-0-9.eE+]+)} $line -> at]} {
            set solved $at
        }
    }
    if {$solved eq "" || abs($solved - $temperature) > 0.01} {
        error "operating point of amplifiers $names solved at '$solved' C, not $temperature C"
    }

    # Note a fallback from Newton's method, the slow part of a reading
    if {[lsearch -regexp $lines {Starting (dynamic gmin|true gmin|source) stepping}] >= 0} {
        puts "  operating point at $temperature C fell back to gmin or source stepping"
    }

    lassign [parse $lines TRIMREAD] values faults
    if {[llength $faults] > 0} {
        error "ngspice reported: [join $faults {; }]"
    }
    if {[llength $values] != [llength $names]} {
        error "expected [llength $names] offset readings for amplifiers $names, got [llength $values]"
    }
    return $values
}

# Set every amplifier's code and read all offsets at 27 C
proc trim::offsets_at {names codes} {
    set commands {}
    foreach name $names code $codes {
        lappend commands {*}[code_commands $name $code]
    }
    exchange $commands
    puts "  codes [join $codes { }]"
    set values [offsets $names]
    set shown {}
    foreach name $names code $codes value $values {
        lappend shown "$name $code [format %.1f [expr {$value * 1e6}]] uV"
    }
    puts "  offsets [join $shown {, }]"
    return $values
}

# Read the offsets at another temperature, codes kept.
# One fresh operating point serves all three amplifiers. At -40 C it falls back to gmin stepping
# (about 1200 iterations, 25 s at tt), which is still faster than walking the temperature down by
# a DC sweep, whose steps fail Newton's method and then fall back to gmin stepping all the same.
proc trim::offsets_at_temperature {names temperature} {
    set trim::temperature $temperature
    exchange [list "option temp=$temperature"]
    set values [offsets $names]
    foreach name $names value $values {
        puts "  amplifier $name at $temperature C offset [format %.1f [expr {$value * 1e6}]] uV"
    }
    return $values
}

proc trim::main {} {
    variable ngspice
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {[info exists ::env(SIGNOFF_VDD)]} {
        set trim::vdd $::env(SIGNOFF_VDD)
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set deck [file join $::env(SIGNOFF_DIR) trim.sp]
    write_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root

    # Start one ngspice for the whole search so that the mismatch sample is kept
    set ngspice [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $ngspice -buffering line
    # Converge to a few microvolts: at the default reltol Newton may stop up to 0.3 mV from the
    # solution at the plate, and at 1e-6 this deck no longer converges
    exchange [list "set num_threads=1" "option temp=27" "option reltol=1e-4"]

    # Search the three amplifiers at 27 C in lockstep, each by the crossing of the line through its
    # range's readings: on the trim sweeps of the CI run of 0b1b51f (18 sweeps at three corners,
    # 41 offsets each from -7.5 to 7.5 mV) it took at most 4 operating points against bisection's
    # 9, and landed on bisection's code in every case
    set names {p n l}
    puts "searching amplifiers [join $names {, }] in lockstep"
    set found [search_lockstep [list trim::offsets_at $names] [llength $names] secant]
    set codes {}
    foreach name $names pair $found {
        dict set codes $name [lindex $pair 0]
        puts "amplifier $name trimmed to code [lindex $pair 0]"
    }
    set commands {}
    foreach name $names {
        lappend commands {*}[code_commands $name [dict get $codes $name]]
    }
    exchange $commands
    set at_27 [offsets $names]
    foreach name $names value $at_27 {
        puts "  amplifier $name at 27 C offset [format %.1f [expr {$value * 1e6}]] uV"
    }

    # Read the offsets over temperature with the codes kept
    set over_temperature {}
    set large {}
    foreach temperature {-40 85} {
        set values [offsets_at_temperature $names $temperature]
        lappend over_temperature {*}[lrange $values 0 1]
        lappend large [lindex $values 2]
    }
    puts $ngspice quit
    flush $ngspice
    catch {close $ngspice}

    puts "codes: [dict get $codes p] (P) [dict get $codes n] (N) [dict get $codes l] (5 mV case)"
    puts "offset_27c_uv = [format %.3f [expr {[worst [lrange $at_27 0 1]] * 1e6}]]"
    puts "offset_temp_uv = [format %.3f [expr {[worst $over_temperature] * 1e6}]]"
    puts "offset_temp_large_uv = [format %.3f [expr {[worst $large] * 1e6}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
