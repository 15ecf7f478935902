# Run minutes by bench

# A run folder holds the command line that signoff wrote when it started the run (*.log.cmd) and
# the log that the run wrote last (*.log). The run's time is taken from the two files' times, so it
# includes time spent waiting for memory or a core only where the tool itself waited.

namespace eval minutes {}

# Find every run folder below a sign-off output folder, with its bench and its minutes
proc minutes::runs {folder} {
    if {![file isdirectory [file join $folder spec]]} {
        error "no spec folder in $folder"
    }
    set runs {}
    foreach command [lsort [minutes::find [file join $folder spec] *.log.cmd]] {
        set log [file rootname $command]
        if {![file exists $log]} {
            error "run [file dirname $command] has no log [file tail $log]"
        }
        set start [file mtime $command]
        set end [file mtime $log]
        if {$end < $start} {
            error "run [file dirname $command] ended before it started"
        }
        set relative [lrange [file split [file dirname $command]] [llength [file split [file join $folder spec]]] end]
        lappend runs [list [lindex $relative 0] [join [lrange $relative 1 end] /] [expr {($end - $start) / 60.0}]]
    }
    if {[llength $runs] == 0} {
        error "no runs below [file join $folder spec]"
    }
    return $runs
}

# Walk a folder tree for files matching a pattern
proc minutes::find {folder pattern} {
    set found [glob -nocomplain -types f -directory $folder $pattern]
    foreach sub [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[minutes::find $sub $pattern]
    }
    return $found
}

# Add up runs by bench: count, longest run and core-minutes, largest total first
proc minutes::table {runs} {
    set benches [dict create]
    foreach run $runs {
        lassign $run bench where minutes
        if {![dict exists $benches $bench]} {
            dict set benches $bench [list 0 0.0 0.0]
        }
        lassign [dict get $benches $bench] count longest total
        dict set benches $bench [list [incr count] [expr {max($longest, $minutes)}] [expr {$total + $minutes}]]
    }
    set rows {}
    dict for {bench figures} $benches {
        lappend rows [list $bench {*}$figures]
    }
    return [lsort -real -decreasing -index 3 $rows]
}

# Print the table in Markdown for the README
proc minutes::main {folders} {
    puts "| configuration | bench | runs | longest run, minutes | core-minutes |"
    puts "|---|---|---|---|---|"
    set sum 0.0
    foreach folder $folders {
        foreach row [minutes::table [minutes::runs $folder]] {
            lassign $row bench count longest total
            puts [format "| %s | %s | %d | %.1f | %.1f |" [file tail $folder] $bench $count $longest $total]
            set sum [expr {$sum + $total}]
        }
    }
    puts [format "core-minutes in all: %.1f" $sum]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tools/minutes.tcl SIGNOFF_FOLDER ..."
        exit 2
    }
    if {[catch {minutes::main $argv} message]} {
        puts stderr "minutes: $message"
        exit 1
    }
}
