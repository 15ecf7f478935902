# Bench control blocks on stand-in circuits

# Return a bench's .param and .csparam lines and its control block
proc bench_parts {bench} {
    set channel [open [file join $::root benches $bench.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set params {}
    set control {}
    set inside 0
    set continued 0
    foreach line $lines {
        if {!$inside && [regexp -nocase {^\s*\.control\M} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
            if {[regexp -nocase {^\s*\.endc\M} $line]} {
                set inside 0
            }
            continue
        }
        if {[regexp -nocase {^\s*\.(cs)?param\M} $line] || ($continued && [string match +* $line])} {
            lappend params $line
            set continued 1
        } else {
            set continued 0
        }
    }
    if {[llength $control] == 0 || $inside} {
        error "benches/$bench.spice has no whole .control block"
    }
    return [list $params $control]
}

# Run stand-in circuits under a bench's own control block and return what it printed
# Any error, warning or failed measure in the log voids the run, as does a failed operating point.
proc measure {bench cases {overrides {}}} {
    lassign [bench_parts $bench] params control
    # Give the supply that signoff's header gives a real run
    set deck [list "measure test: $bench on [join $cases {, }]" ".param vdd=1.8" {*}$params]
    foreach case $cases {
        set path [file join $::here cases $case]
        if {![file exists $path]} {
            error "no case tests/cases/$case"
        }
        lappend deck ".include $path"
    }
    dict for {name value} $overrides {
        lappend deck ".param $name=$value"
    }
    lappend deck {*}$control .end

    incr ::run_count
    set stem [file join $::work [format "%02d_%s" $::run_count $bench]]
    set channel [open $stem.spice w]
    puts $channel [join $deck \n]
    close $channel

    set status [catch {exec ngspice -b $stem.spice 2>@1} output options]
    set channel [open $stem.log w]
    puts $channel $output
    close $channel
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: $output"
    }
    if {$status} {
        error "ngspice exited with an error, see [file tail $stem].log"
    }

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp -nocase {error|warning|failed|aborted|too small|gmin stepping|source stepping|transient op} $line]} {
            error "void run ([file tail $stem].log): [string trim $line]"
        }
    }
    return $figures
}

# Run a case, keeping its error for the checks that read it
proc attempt {bench cases {overrides {}}} {
    if {[catch {measure $bench $cases $overrides} figures]} {
        return [dict create error $figures]
    }
    return $figures
}

# Return one printed figure, which must be a finite number
proc figure {figures name} {
    if {[dict exists $figures error]} {
        error [dict get $figures error]
    }
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "garbled figure $name = '$value'"
    }
    return $value
}
