# Stand-in for ngspice's pipe mode with three trimmed amplifiers

set scenario [lindex $argv 0]
set plot 0
set temperature 27
set reading_temperature 27
fconfigure stdout -buffering line

# Linear trims: p rises through zero near code 82, n falls near 96, l rises near 27
set slope {p 0.13e-3 n -0.13e-3 l 0.13e-3}
set intercept {p -2.345e-3 n 4.1e-3 l 4.8e-3}
foreach name {p n l} {
    dict set bits $name [lrepeat 7 0]
}

# Offset of one amplifier at its present code, 1 uV a degree away from 27 C
proc offset {name} {
    global bits slope intercept reading_temperature
    set code 0
    foreach bit [dict get $bits $name] {
        set code [expr {2 * $code + $bit}]
    }
    expr {[dict get $slope $name] * ($code - 64) + [dict get $intercept $name] + 1e-6 * ($reading_temperature - 27)}
}

# Answer each command the way ngspice would for this scenario
while {[gets stdin line] >= 0} {
    if {[regexp {^alter vt([pnl])([0-6]) dc = ([0-9.]+)$} $line -> name k volts]} {
        set word [dict get $bits $name]
        lset word [expr {6 - $k}] [expr {$volts > 0.9}]
        dict set bits $name $word
        continue
    }
    if {[regexp {^option temp=(.*)$} $line -> asked]} {
        if {$scenario ne "stucktemp"} {
            set temperature $asked
        }
        continue
    }
    switch -glob -- $line {
        op {
            puts "Doing analysis at TEMP = [format %f $temperature] and TNOM = 27.000000"
            set reading_temperature $temperature
            incr plot
        }
        "echo TRIMPLOT*" {
            puts "TRIMPLOT op$plot"
        }
        "echo TRIMREAD*" {
            set values {}
            foreach name [regexp -all -inline {offset_[pnl]} $line] {
                lappend values [format %.9g [offset [string index $name end]]]
            }
            switch -- $scenario {
                missing { set values [lrange $values 0 end-1] }
                garbled { lset values end "[lindex $values end]V" }
            }
            puts "TRIMREAD [join $values { }]"
        }
        "echo *" {
            puts [string range $line 5 end]
        }
        quit {
            exit 0
        }
    }
}
