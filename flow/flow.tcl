#!/usr/bin/env tclsh
# Controller through the stock OpenROAD flow

set root   [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow config.mk]
set work   [file join $root build flow]
set steps  {synth floorplan place cts route finish}

proc say {message} {
    puts "flow: $message"
    flush stdout
}

proc fail {message} {
    puts "flow: FAILED: $message"
    flush stdout
    exit 1
}

proc read_text {path what} {
    if {![file isfile $path]} { fail "no $what ($path)" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Check the tools and the kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { fail "$name is not set to a folder" }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

# Let abc keep its temporary files in /tmp
set ::env(TMPDIR) /tmp

# Start from an empty work folder
file delete -force $work
file mkdir [file join $work hooks]

# Write the flow's hooks
write_text [file join $work hooks padding.tcl] {
# Keep conb_1 a site away from its neighbours, because beside some cells it breaks npc.2
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}

write_text [file join $work hooks post_cts.tcl] {
# Repair timing against the built tree, with port budgets counted from it
set ::clock_tree_built 1
source $::env(READOUT_SDC)
repair_timing_helper
source $::env(READOUT_HOOKS)/padding.tcl
detailed_placement
check_placement -verbose
}

write_text [file join $work hooks corner_slack.tcl] {
# Report each corner's worst setup and hold slack
# OpenSTA gives a latch that borrows time a slack of zero. Its setup slack is taken to the
# latch's closing edge instead, that is its window less the time it borrowed.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set setup {}
    set latches {}
    foreach end [find_timing_paths -path_delay max -scenes $corner -group_path_count 100000 -endpoint_path_count 1] {
        if {[$end is_latch_check] && [$end slack] >= 0} {
            lappend latches [$end pin]
        } else {
            lappend setup [sta::time_sta_ui [$end slack]]
        }
    }
    foreach pin $latches {
        sta::redirect_string_begin
        report_checks -to $pin -path_delay max -scenes $corner -digits 4
        set text [sta::redirect_string_end]
        if {![regexp {max time borrow\s+(\S+)} $text -> window]
            || ![regexp {actual time borrow\s+(\S+)} $text -> borrow]} {
            error "no time borrowing report for [get_full_name $pin]"
        }
        lappend setup [expr {$window - $borrow}]
        puts $report "latch $corner [get_full_name $pin] $borrow $window"
    }
    set hold {}
    foreach end [find_timing_paths -path_delay min -scenes $corner -group_path_count 100000 -endpoint_path_count 1] {
        lappend hold [sta::time_sta_ui [$end slack]]
    }
    if {![llength $setup] || ![llength $hold]} { error "no timed paths at $corner" }
    puts $report "setup $corner [tcl::mathfunc::min {*}$setup]"
    puts $report "hold $corner [tcl::mathfunc::min {*}$hold]"
}
close $report
}

# Run the flow step by step
set started [clock seconds]
foreach step $steps {
    say "running $step"
    set begun [clock seconds]
    set log [file join $work $step.log]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work $step >& $log}]} {
        set lines [split [string trimright [read_text $log "log of $step"]] "\n"]
        puts [join [lrange $lines end-20 end] "\n"]
        fail "$step stopped, see $log"
    }
    say "$step done in [expr {[clock seconds] - $begun}] s"
}
say "flow done in [expr {[clock seconds] - $started}] s"

set logs    [file join $work logs sky130hd readout_ctrl base]
set reports [file join $work reports sky130hd readout_ctrl base]

# Read each corner's slack from the final session
set setup {}
set hold {}
foreach line [split [read_text [file join $reports 6_corner_slack.rpt] "corner slack report"] "\n"] {
    if {[regexp {^(setup|hold) (\S+) (\S+)$} $line -> check corner slack]} {
        if {![string is double -strict $slack]} { fail "unreadable $check slack at $corner: $slack" }
        dict set $check $corner $slack
        say "$check slack at $corner: [format %.3f $slack] ns"
    } elseif {[regexp {^latch (\S+) (\S+) (\S+) (\S+)$} $line -> corner pin borrow window]} {
        say "latch $pin at $corner borrows $borrow ns of a $window ns window"
    } elseif {[string trim $line] ne ""} {
        fail "unread line in the corner slack report: $line"
    }
}
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![dict exists [set $check] $corner]} { fail "no $check slack at $corner" }
    }
}

# Check the corners against the flow's own worst hold slack
set metrics [read_text [file join $logs 6_report.json] "final metrics"]
if {![regexp {"finish__timing__hold__ws"\s*:\s*([-0-9.eE+]+)} $metrics -> flow_hold]} {
    fail "no finish__timing__hold__ws in the final metrics"
}
set hold_slack [tcl::mathfunc::min {*}[dict values $hold]]
if {abs($hold_slack - $flow_hold) > 0.001} {
    fail "worst hold slack of the corners ($hold_slack ns) differs from the flow's ($flow_hold ns)"
}

# Count routing and antenna violations after the last routing pass
set route [read_text [file join $logs 5_2_route.json] "routing metrics"]
foreach {name key} {drc detailedroute__route__drc_errors antenna detailedroute__antenna__violating__nets} {
    if {![regexp "\"$key\"\\s*:\\s*(\[0-9\]+)\[,\\s\}\]" $route -> count]} { fail "no $key in the routing metrics" }
    set $name $count
}
set drc_report [read_text [file join $reports 5_route_drc.rpt] "routing DRC report"]
set drc_listed [regexp -all -line {^\s*violation type:} $drc_report]
if {$drc_listed != $drc} { fail "the routing DRC report lists $drc_listed violations, the metrics $drc" }
read_text [file join $reports drt_antennas.log] "antenna report"
say "routing DRC violations: $drc, antenna violations: $antenna"

puts "setup_slack_ns = [format %.3f [dict get $setup slow]]"
puts "hold_slack_ns = [format %.3f $hold_slack]"
puts "violations = [expr {$drc + $antenna}]"
