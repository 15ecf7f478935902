# Whole-channel cases' reading and judgement tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. tools cases.tcl]

set work [file join [file dirname $here] build tests cases]
file mkdir $work

# Write a log with the given text and return its path
proc log_of {name text} {
    global work
    set path [file join $work $name.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

puts "cases: figures read from signoff sim's line"
set log [log_of known "overload tt: code_ref=-262, code_over=511, code_back=-263, clip_codes=0, back_err_codes=-1, out_min_mv=120.5\nrow x, met"]
set figures [cases::figures $log overload tt]
expect "code_over is 511" { dict get $figures code_over } 511
expect "back_err_codes keeps its sign" { dict get $figures back_err_codes } -1
expect "out_min_mv is 120.5" { dict get $figures out_min_mv } 120.5 1e-12
set log [log_of at "field ss_cold field=-12800: code_pos=-500, code_neg=496, gain_err_pct=2.5, out_min_mv=190"]
expect "a line with --at is read" { dict get [cases::figures $log field ss_cold] gain_err_pct } 2.5 1e-12
expect_error "a garbled figure fails" { cases::figures [log_of garbled "overload tt: code_ref=-262, code_over=x5, clip_codes=0"] overload tt }
expect_error "a line without figures fails" { cases::figures [log_of empty "overload tt: nothing here"] overload tt }
expect_error "another corner's line is not read" { cases::figures [log_of corner "overload ff_hot: clip_codes=0"] overload tt }
expect_error "a missing log fails" { cases::figures [file join $work none.log] overload tt }

# Return the met flags of a judgement, in order
proc flags {bench corner figures} {
    set out {}
    foreach item [cases::judge $bench $corner $figures] {
        lappend out [lindex $item 1]
    }
    return $out
}

puts "cases: judgements on either side"
expect "step at tt within 5 % and at 250 mV" { flags field tt {code_pos -506 code_neg 498 gain_err_pct 4.9 out_min_mv 250} } {1 1 1}
expect "step at tt past 5 %, out at 202 mV" { flags field tt {code_pos -506 code_neg 498 gain_err_pct 5.1 out_min_mv 202.35} } {1 0 0}
expect "step at ss_cold holds 20 %" { flags field ss_cold {code_pos -441 code_neg 434 gain_err_pct 10 out_min_mv 260} } {1 1 1}
expect "step clipped at the low end" { flags field ff_hot {code_pos -512 code_neg 498 gain_err_pct 1 out_min_mv 260} } {0 1 1}
expect "step clipped at the high end" { flags field ff_hot {code_pos -506 code_neg 511 gain_err_pct 1 out_min_mv 260} } {0 1 1}
expect "overload 6e-14 codes from its end is clipped" { flags overload tt {clip_codes 5.6843e-14 back_err_codes 0} } {1 1}
expect "missed rows are read" { cases::missed_rows [log_of rows "field ss_cold: gain_err_pct=14.5\nrow field_tt, missed on the schematic: 14.5 % (at most 5)\nrow idd, met: 0.4 mA"] } {{row field_tt, missed on the schematic: 14.5 % (at most 5)}}
expect "no missed row in a crashed run" { llength [cases::missed_rows [log_of crash "Traceback: error"]] } 0
expect "overload clipped and back by one code" { flags overload tt {clip_codes 0 back_err_codes -1} } {1 1}
expect "overload short of its end, back by two codes" { flags overload tt {clip_codes 3 back_err_codes 2} } {0 0}
expect "overload back by minus two codes" { flags overload tt {clip_codes 0 back_err_codes -2} } {1 0}
expect "start settled by 4, 150 us, 20 uV" { flags channel_start tt {settled_conversion 4 plate_settle_us 150 plate_move_uv 20} } {1 1 1}
expect "start settled at 5, 250 us, 30 uV" { flags channel_start tt {settled_conversion 5 plate_settle_us 250 plate_move_uv 30} } {0 0 0}
expect_error "a figure missing from the run fails" { cases::judge overload tt {clip_codes 0} }
expect_error "a bench with no judgement fails" { cases::judge nobench tt {x 1} }

finish
