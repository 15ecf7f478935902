# Whole-channel cases outside CI

# Usage: tclsh tools/cases.tcl SET ?JOBS? ?CASE ...?
# SET is field-range (R29: the field bench stepping from -12.8 to +12.8 kV/m, and the overload
# bench both ways) or channel-start (R30: the whole channel from a supply ramp). Each case is a
# `signoff sim` run of benches/channel_cases.toml in its own folder below build/cases/SET, up to
# JOBS at once (default 7), each with one ngspice thread. Naming cases runs only those. The
# script then prints each case's figures and the project's own judgement of them, and writes the
# table to build/cases/SET/summary.txt. A run that fails, or prints no figures or not the
# figures that its judgement reads, makes the script fail; a missed judgement is printed as
# missed and does not.

namespace eval cases {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config benches/channel_cases.toml
}

# Each set's cases: name, bench, corner and the --at setting
set cases::sets {
    field-range {
        {step_tt field tt field=-12800}
        {step_ss_cold field ss_cold field=-12800}
        {step_ff_hot field ff_hot field=-12800}
        {overload_tt overload tt {}}
        {overload_ss_cold overload ss_cold {}}
        {overload_ff_hot overload ff_hot {}}
        {overload_negative_tt overload tt field_over=-25600}
    }
    channel-start {
        {start_tt channel_start tt {}}
        {start_ss_cold channel_start ss_cold {}}
        {start_ff_hot channel_start ff_hot {}}
    }
}

# Return the judgement of one case's figures, as a list of {text met} pairs
proc cases::judge {bench corner figures} {
    set out {}
    switch -- $bench {
        field {
            # The field rows' limits, applied to the full-scale step, and the tia's design point:
            # its second stage stays saturated with OUT down to 0.25 V
            # A code at an end of the range is clipped, and its gain error measures nothing
            set ends 0
            foreach key {code_pos code_neg} {
                set code [dict get $figures $key]
                if {$code <= -512 || $code >= 511} {
                    incr ends
                }
            }
            lappend out [list "both codes inside the range (clipped: $ends)" [expr {$ends == 0}]]
            set limit [expr {$corner eq "tt" ? 5.0 : 20.0}]
            set error [dict get $figures gain_err_pct]
            lappend out [list "gain error $error % <= $limit %" [expr {$error <= $limit}]]
            set low [dict get $figures out_min_mv]
            lappend out [list "out_min_mv $low >= 250" [expr {$low >= 250.0}]]
        }
        overload {
            set clip [dict get $figures clip_codes]
            # The decoder's weighted sum leaves a code some 1e-13 off its whole number
            lappend out [list "overload clips at its end ($clip codes from it)" [expr {abs($clip) < 0.5}]]
            set back [dict get $figures back_err_codes]
            lappend out [list "return within 1 code of the first conversion ($back)" [expr {abs($back) <= 1}]]
        }
        channel_start {
            # The tester discards three conversions after RST_N; the start-up row's 200 us; half
            # an LSB at a plate
            set settled [dict get $figures settled_conversion]
            lappend out [list "settled by conversion 4 ($settled)" [expr {$settled <= 4}]]
            set time [dict get $figures plate_settle_us]
            lappend out [list "plates within 25 uV by 200 us ($time us)" [expr {$time <= 200.0}]]
            set move [dict get $figures plate_move_uv]
            lappend out [list "plates move 25 uV or less over the last period ($move uV)" [expr {$move <= 25.0}]]
        }
        default {
            error "no judgement for bench $bench"
        }
    }
    return $out
}

# Return the lines in which signoff sim reports a row missed
proc cases::missed_rows {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^row [A-Za-z_0-9]+, missed} $line]} {
            lappend rows $line
        }
    }
    return $rows
}

# Read the figures that signoff sim printed for the bench at the corner: "BENCH CORNER...: k=v, k=v"
proc cases::figures {log bench corner} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "$bench $corner*: *=*" $line]} {
            set figures {}
            set list [string range $line [expr {[string first ": " $line] + 2}] end]
            foreach pair [split $list ,] {
                set pair [string trim $pair]
                if {![regexp {^([A-Za-z_0-9]+)=(\S+)$} $pair -> key value] || ![string is double -strict $value]} {
                    error "$log: unread figure '$pair'"
                }
                dict set figures $key $value
            }
            return $figures
        }
    }
    error "$log: no figures of $bench at $corner"
}

proc cases::finished {name channel log} {
    variable running
    variable status
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    close $log
    dict set status $name $code
    dict unset running $name
}
# Run the set when this file is the script, not when a test sources it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Arguments
    if {[llength $argv] < 1 || ![dict exists $cases::sets [lindex $argv 0]]} {
        puts stderr "usage: tclsh tools/cases.tcl [join [dict keys $cases::sets] |] ?JOBS? ?CASE ...?"
        exit 1
    }
    set set [lindex $argv 0]
    set jobs 7
    if {[llength $argv] > 1} {
        set jobs [lindex $argv 1]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "cases: JOBS must be a positive whole number, not '$jobs'"
            exit 1
        }
    }
    set cases [dict get $cases::sets $set]
    if {[llength $argv] > 2} {
        set chosen {}
        foreach name [lrange $argv 2 end] {
            set found [lsearch -inline -index 0 $cases $name]
            if {$found eq ""} {
                puts stderr "cases: no case $name in $set"
                exit 1
            }
            lappend chosen $found
        }
        set cases $chosen
    }
    cd $cases::root
    set folder [file join build cases $set]
    file mkdir $folder

    # Start the runs, up to JOBS at once, and wait for them
    set queue $cases
    set cases::running {}
    set cases::status {}
    while {[llength $queue] > 0 || [dict size $cases::running] > 0} {
        while {[llength $queue] > 0 && [dict size $cases::running] < $jobs} {
            lassign [lindex $queue 0] name bench corner at
            set queue [lrange $queue 1 end]
            set command [list signoff sim $cases::config $bench --corner $corner --out [file join $folder $name]]
            if {$at ne ""} {
                lappend command --at $at
            }
            puts "cases: $name: [join $command]"
            set log [open [file join $folder $name.log] w]
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list cases::finished $name $channel $log]
            dict set cases::running $name $channel
        }
        vwait cases::status
    }

    # Read and judge each case
    set table {}
    set failed 0
    set missed 0
    foreach case $cases {
        lassign $case name bench corner at
        set log [file join $folder $name.log]
        # signoff sim also ends with an error where a row of the bench is missed at the corner;
        # such a run is read, and any other failure is a failed run
        set rows [cases::missed_rows $log]
        if {[dict get $cases::status $name] != 0 && [llength $rows] == 0} {
            lappend table "$name: the run failed (see $log)"
            incr failed
            continue
        }
        if {[catch {
            set figures [cases::figures $log $bench $corner]
            set judgement [cases::judge $bench $corner $figures]
        } message]} {
            lappend table "$name: $message"
            incr failed
            continue
        }
        set line "$name ($bench, $corner[expr {$at ne "" ? ", $at" : ""}]):"
        dict for {key value} $figures {
            append line " $key=$value"
        }
        lappend table $line
        foreach row $rows {
            lappend table "    signoff sim: $row"
        }
        foreach item $judgement {
            lassign $item text met
            lappend table "    [expr {$met ? "met" : "missed"}]: $text"
            if {!$met} {
                incr missed
            }
        }
    }
    lappend table "[llength $cases] cases, $failed failed to run or read, $missed judgements missed"
    set channel [open [file join $folder summary.txt] w]
    puts $channel [join $table \n]
    close $channel
    puts [join $table \n]
    exit [expr {$failed > 0}]
}
