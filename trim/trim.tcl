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

# Solve the operating point and read an amplifier's offset in volts.
# The amplifiers are held in reset, each a follower driving its own plate, so the plate sits at
# VCM plus the amplifier's input offset, which is what the field sees. Out of reset the plate's
# only DC path is the pseudo-resistor: below 0 C it passes so little current that the operating
# point is set by junction leakage and gmin, and at ss_cold no method of ngspice's solves it.
proc trim::offset {name} {
    variable plot
    set lines [exchange [list op "echo TRIMPLOT \$curplot" \
        "let offset = v(sens$name) - v(vcm)" "echo TRIMREAD \$&offset"]]
    lassign [parse $lines TRIMPLOT] plots faults
    set plot_lines [lsearch -all -inline $lines "TRIMPLOT *"]
    set current [lindex [split [lindex $plot_lines end]] 1]
    if {$current eq "" || $current eq $plot} {
        error "operating point of amplifier $name gave no new result"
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
        error "operating point of amplifier $name solved at '$solved' C, not $temperature C"
    }

    lassign [parse $lines TRIMREAD] values faults
    if {[llength $faults] > 0} {
        error "ngspice reported: [join $faults {; }]"
    }
    if {[llength $values] != 1} {
        error "expected one offset reading for amplifier $name, got [llength $values]"
    }
    return [lindex $values 0]
}

# Set one amplifier's code and read its offset at 27 C
proc trim::offset_at {name code} {
    exchange [code_commands $name $code]
    puts "  amplifier $name code $code"
    set value [offset $name]
    puts "  amplifier $name code $code offset [format %.1f [expr {$value * 1e6}]] uV"
    return $value
}

# Read an amplifier's offset at another temperature, code kept
proc trim::offset_at_temperature {name temperature} {
    set trim::temperature $temperature
    exchange [list "option temp=$temperature"]
    set value [offset $name]
    puts "  amplifier $name at $temperature C offset [format %.1f [expr {$value * 1e6}]] uV"
    return $value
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

    # Search each amplifier at 27 C
    set codes {}
    set at_27 {}
    foreach name {p n l} {
        puts "searching amplifier $name"
        lassign [search [list trim::offset_at $name]] code value
        exchange [code_commands $name $code]
        dict set codes $name $code
        puts "amplifier $name trimmed to code $code"
    }
    foreach name {p n l} {
        set value [offset $name]
        puts "  amplifier $name at 27 C offset [format %.1f [expr {$value * 1e6}]] uV"
        lappend at_27 $value
    }

    # Read the offsets over temperature with the codes kept
    set over_temperature {}
    set large {}
    foreach temperature {-40 85} {
        foreach name {p n} {
            lappend over_temperature [offset_at_temperature $name $temperature]
        }
        lappend large [offset_at_temperature l $temperature]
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
