# The trim program's channel mode on the transistors in ngspice
#
# The command of bench trim_channel in trim/channel.toml: signoff runs it at a corner with
# $SIGNOFF_HEADER (models and temperature) and $SIGNOFF_NETLIST (the cells), in $SIGNOFF_DIR.
# The program is trim/channel.tcl's, unchanged; only its reader is new here.
#
# A reading is one whole-channel transient: benches/channel.spice with the reading's SEL, TEST,
# injection level and trim codes on its pins, RST_N low for 20 CLK, the amplifiers released at a
# DEMOD edge, the first three conversions discarded and the fourth read. The transient has no noise, so
# a reading is that single conversion: the program's 256-conversion mean and its second reading of
# a code would come back equal, and are taken from the store of finished readings.
#
# An offset is planted on each amplifier as the field electrode's voltage during that amplifier's
# readings (SEL = 01 for P, 10 for N): the shutter's modulated charge is cm (v(FLD) - v(SENS)),
# so an electrode at VCM - Vos reads exactly as an offset Vos of that amplifier's input.
#
# Readings run in parallel, each in its own folder with one ngspice thread. The program is
# replayed over the finished readings; where it stops on a batch of readings not run yet, that
# batch is run, with the batches after it that do not wait on its values (the zero and gain
# readings only scale the offsets, so each search's two ends run beside them). Each amplifier's
# search is replayed on its own, so the two run side by side: the first round takes the zero, the
# two gain readings and the four ends, the next the three codes around each line's crossing.
#
# Usage: tclsh trim/channel_ngspice.tcl [PLANTED_P_V PLANTED_N_V [JOBS]]

source [file join [file dirname [info script]] channel.tcl]

namespace eval channel::spice {
    variable store [dict create]
    variable guess [dict create]
    variable planted {p 0.0 n 0.0}
    variable jobs 7
    variable depth 1
    variable count 0
    variable dir {}
    variable header {}
    variable netlist {}
    variable vdd 1.8
    # Read the fourth VALID, and stop 21 CLK after the DEMOD rise that starts its conversion
    variable reading_valid 4
    variable stop_tclk [expr {20 + 25.5 + 4 * 128 + 21}]
    # Finished readings by their deck, so that a run stopped part-way or a later run of the same
    # decks reads them again instead of simulating them again; empty for none
    variable cache {}
}

# A reading's key: SEL, the two trim codes, TEST and the injection level
proc channel::spice::key {sel trimp trimn test vinj_mv} {
    list $sel $trimp $trimn $test [format %.3f $vinj_mv]
}

# The program's reader: a finished reading, else a guess while exploring, else a miss
proc channel::spice::reading {sel trimp trimn test vinj_mv n seed} {
    variable store
    variable guess
    set key [key $sel $trimp $trimn $test $vinj_mv]
    if {[dict exists $store $key]} {
        return [dict get $store $key]
    }
    if {[dict exists $guess $key]} {
        return [dict get $guess $key]
    }
    return -code error -errorcode [list CHANNEL MISSING $key] "reading $key has not run"
}

# Values to suppose for a missing reading: an offset reading may read either side of the zero, and
# so branches the search; the zero and the injected readings only scale it, so one value serves
proc channel::spice::suppose {key} {
    variable store
    variable guess
    lassign $key sel trimp trimn test vinj_mv
    if {$sel == 3} {
        return 0.0
    }
    if {$test} {
        # the nominal gain's codes for the injected charge, with the level's sign
        return [expr {$channel::nominal_gain * $channel::cinj_f * $vinj_mv * 1e-3 * 1e15}]
    }
    set zero_key [key 3 64 64 0 0.0]
    set zero 0.0
    if {[dict exists $store $zero_key]} {
        set zero [dict get $store $zero_key]
    } elseif {[dict exists $guess $zero_key]} {
        set zero [dict get $guess $zero_key]
    }
    return [list [expr {$zero - 10.0}] [expr {$zero + 10.0}]]
}

# Replay a part of the program over the store and the guesses, and return the readings it needs:
# the first missing batch, then what the part asks for next under supposed values, down to depth
# batches that may branch the search. A batch of offset readings branches it; its readings are
# supposed all below the zero, then all above
proc channel::spice::explore {script depth} {
    variable guess
    if {![catch {uplevel #0 $script} message options]} {
        return {}
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] ne {CHANNEL MISSING}} {
        return -options $options $message
    }
    set missing [lrange $code 2 end]
    set needed $missing
    set branches 1
    foreach key $missing {
        set branches [expr {max($branches, [llength [suppose $key]])}]
    }
    if {$branches > 1} {
        incr depth -1
    }
    if {$depth > 0} {
        for {set branch 0} {$branch < $branches} {incr branch} {
            set saved $guess
            foreach key $missing {
                set values [suppose $key]
                dict set guess $key [lindex $values [expr {min($branch, [llength $values] - 1)}]]
            }
            lappend needed {*}[explore $script $depth]
            set guess $saved
        }
    }
    return $needed
}

# Include files inline, from the project's root, as signoff does for its own decks
proc channel::spice::flatten {path} {
    set file [open [file join $channel::root $path]]
    set text [read $file]
    close $file
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            lappend lines "* $line" [flatten $included]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The deck of one reading
proc channel::spice::deck {key} {
    variable header
    variable netlist
    variable planted
    variable vdd
    variable reading_valid
    variable stop_tclk
    lassign $key sel trimp trimn test vinj_mv
    set amp [dict get {0 {} 1 p 2 n 3 {}} $sel]
    set vos [expr {$amp eq {} ? 0.0 : [dict get $planted $amp]}]
    set text "* channel reading: SEL $sel, trim codes $trimp (P) and $trimn (N), TEST $test, VINJ VCM + $vinj_mv mV\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".param vdd=$vdd vcm=0.3 vref=0.6\n"
    append text "* the electrode stands at VCM - Vos for the planted offset Vos of the amplifier in the reading\n"
    append text ".param field=0 gap=2u vf=[expr {-$vos}]\n"
    append text ".param vinj_step=[expr {$vinj_mv * 1e-3}] test=$test\n"
    append text ".param tclk=520.8333n trst=\{20 * tclk\} tdemod=\{trst + 25.5 * tclk\} tperiod=\{128 * tclk\}\n"
    append text "* the electrode and the injection level hold through both conversions\n"
    append text ".param tswap=1\n"
    append text [flatten benches/channel.spice]\n
    append text "* the reading's pins, over the bench's static levels\n"
    foreach {pin bit} [list sel1 [expr {$sel >> 1 & 1}] sel0 [expr {$sel & 1}]] {
        append text "vpin_$pin $pin 0 [expr {$bit * $vdd}]\n"
    }
    foreach {side code} [list p $trimp n $trimn] {
        for {set k 6} {$k >= 0} {incr k -1} {
            append text "vpin_t$side$k t$side$k 0 [expr {($code >> $k & 1) * $vdd}]\n"
        }
    }
    append text ".control\nsave v(valid) v(code)\ntran 20n [format %.1fu [expr {$stop_tclk * 520.8333e-3}]] 0 200n\n"
    append text "meas tran reading find v(code) when v(valid)=0.9 rise=$reading_valid\n"
    append text "echo \"READING \$&reading\"\n.endc\n.end\n"
    return $text
}

# A reading's name in the cache: the SHA-1 of its deck with the header and the netlist, whose paths
# change from run to run, and every project file that it reads by $ROOT/ (the controller's build)
# replaced by their contents' SHA-1
proc channel::spice::cache_id {text} {
    variable header
    variable netlist
    package require sha1
    set map {}
    foreach path [list $header $netlist] {
        lappend map "\"$path\"" "sha1:[sha1::sha1 -hex -file $path]"
    }
    foreach {match path} [regexp -all -inline {\$ROOT/([^"\s]+)} $text] {
        set file [file join $channel::root $path]
        if {![file exists $file]} {
            error "the deck reads $path, which is missing"
        }
        lappend map $match "sha1:[sha1::sha1 -hex -file $file]"
    }
    return [sha1::sha1 -hex [string map $map $text]]
}

# A reading's code from the cache, or an empty string
proc channel::spice::cached {id} {
    variable cache
    if {$cache eq {}} {
        return {}
    }
    set path [file join $cache $id code]
    if {![file exists $path]} {
        return {}
    }
    set file [open $path]
    set code [string trim [read $file]]
    close $file
    if {![string is double -strict $code]} {
        error "cached reading $id holds '$code', not a code"
    }
    return $code
}

proc channel::spice::keep {id folder code} {
    variable cache
    if {$cache eq {}} {
        return
    }
    set place [file join $cache $id]
    file mkdir $place
    file copy -force [file join $folder reading.sp] [file join $folder reading.log] $place
    set file [open [file join $place code] w]
    puts $file $code
    close $file
}

# Run readings side by side, each in its own folder; returns their codes by key
proc channel::spice::run_batch {keys} {
    variable count
    variable dir
    set running {}
    set codes [dict create]
    foreach key $keys {
        set text [deck $key]
        set id [cache_id $text]
        set code [cached $id]
        if {$code ne {}} {
            dict set codes $key $code
            channel::log "  reading $key: code $code, from the cache ($id)"
            continue
        }
        incr count
        set folder [file join $dir [format reading%02d $count]]
        file mkdir $folder
        set file [open [file join $folder reading.sp] w]
        puts $file [string map [list {$ROOT/} ./root/] $text]
        close $file
        file delete [file join $folder root]
        file link -symbolic [file join $folder root] $channel::root
        set file [open [file join $folder .spiceinit] w]
        puts $file "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $file
        set pipe [open |[list sh -c "cd '$folder' && exec ngspice -b reading.sp > reading.log 2>&1"] r]
        lappend running $pipe $key $folder $id
        channel::log "  reading [format %02d $count] started: $key"
    }
    foreach {pipe key folder id} $running {
        read $pipe
        set failed [catch {close $pipe}]
        set file [open [file join $folder reading.log]]
        set output [read $file]
        close $file
        foreach line [split $output \n] {
            if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|Timestep too small|simulation\(s\) aborted|no such command|Undefined parameter|Unable to open|failed!} $line]} {
                error "reading $key: ngspice reported '[string trim $line]' (see $folder/reading.log)"
            }
        }
        if {$failed} {
            error "reading $key: ngspice exited with an error (see $folder/reading.log)"
        }
        set found [regexp -all -inline -line {^READING (\S+)$} $output]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "reading $key printed no code (see $folder/reading.log)"
        }
        dict set codes $key [lindex $found 1]
        keep $id $folder [lindex $found 1]
        channel::log "  reading $key: code [lindex $found 1]"
    }
    return $codes
}

# Replay the program's parts until every reading it asks for has run, then run it whole; runner
# takes a list of readings' keys and returns their codes by key. Returns the program's results
# with the count of readings and of rounds
proc channel::spice::replay {runner} {
    variable store
    variable guess
    variable jobs
    variable depth
    set store [dict create]
    set guess [dict create]
    set parts [list {channel::calibrate}]
    foreach amp {p n} {
        lappend parts "channel::trim_amp $amp \[channel::calibrate\]"
    }
    set channel::backend channel::spice::reading
    set round 0
    while 1 {
        set channel::quiet 1
        set needed {}
        set failed [catch {
            foreach part $parts {
                foreach key [explore $part $depth] {
                    if {$key ni $needed} {
                        lappend needed $key
                    }
                }
            }
        } message options]
        set channel::quiet 0
        if {$failed} {
            return -options $options $message
        }
        if {[llength $needed] == 0} {
            break
        }
        incr round
        set needed [lrange $needed 0 [expr {$jobs - 1}]]
        channel::log "round $round: [llength $needed] readings"
        set codes [{*}$runner $needed]
        foreach key $needed {
            if {![dict exists $codes $key] || ![string is double -strict [dict get $codes $key]]} {
                error "reading $key came back without a code"
            }
            dict set store $key [dict get $codes $key]
        }
    }
    channel::log "the program, replayed over [dict size $store] readings in $round rounds:"
    set results [channel::run channel::spice::reading]
    dict set results readings [dict size $store]
    dict set results rounds $round
    return $results
}

# The bench: the corner from signoff, the program replayed over ngspice runs, its figures printed
proc channel::spice::main {} {
    variable cache
    variable dir
    variable header
    variable netlist
    variable vdd
    variable planted
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    if {[info exists ::env(TRIM_CHANNEL_CACHE)] && $::env(TRIM_CHANNEL_CACHE) ne {}} {
        set cache [file normalize $::env(TRIM_CHANNEL_CACHE)]
    }
    if {![file exists [file join $channel::root build rtl readout_ctrl.vvp]]} {
        error "build/rtl/readout_ctrl.vvp is missing: run make rtl"
    }
    set results [replay channel::spice::run_batch]
    foreach amp {p n} {
        puts "planted_${amp}_uv = [format %.1f [expr {[dict get $planted $amp] * 1e6}]]"
        puts "code_$amp = [dict get $results code_$amp]"
        puts "residual_${amp}_uv = [format %.1f [dict get $results residual_$amp]]"
    }
    puts "zero_codes = [format %.3f [dict get $results zero]]"
    puts "gain_codes_per_fc = [format %.3f [dict get $results gain]]"
    puts "readings = [dict get $results readings]"
    puts "rounds = [dict get $results rounds]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {0 2 3}} {
        puts stderr "usage: tclsh trim/channel_ngspice.tcl \[PLANTED_P_V PLANTED_N_V \[JOBS\]\]"
        exit 2
    }
    lassign $argv planted_p planted_n jobs
    if {$planted_p ne {}} {
        foreach value [list $planted_p $planted_n] {
            if {![string is double -strict $value]} {
                puts stderr "trim channel: planted offset '$value' is not a number"
                exit 2
            }
        }
        set channel::spice::planted [list p $planted_p n $planted_n]
    }
    if {$jobs ne {}} {
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "trim channel: jobs '$jobs' is not a positive count"
            exit 2
        }
        set channel::spice::jobs $jobs
    }
    if {[catch {channel::spice::main} message]} {
        puts stderr "trim channel: $message"
        exit 1
    }
}
