# Trim search

namespace eval trim {
    variable code_min 0
    variable code_max 127
}

# Find the code whose offset is nearest zero, by bisection on the sign
proc trim::search {reader} {
    variable code_min
    variable code_max
    set low $code_min
    set high $code_max
    set at_low [{*}$reader $low]
    set at_high [{*}$reader $high]

    # Keep the nearer end when the range does not cross zero
    if {($at_low < 0) == ($at_high < 0)} {
        if {abs($at_low) <= abs($at_high)} {
            return [list $low $at_low]
        }
        return [list $high $at_high]
    }

    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set at_middle [{*}$reader $middle]
        if {($at_middle < 0) == ($at_low < 0)} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
            set at_high $at_middle
        }
    }

    if {abs($at_low) <= abs($at_high)} {
        return [list $low $at_low]
    }
    return [list $high $at_high]
}

# Return the largest magnitude of a list of readings
proc trim::worst {values} {
    if {[llength $values] == 0} {
        error "no readings to compare"
    }
    set largest 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "reading is not a number: '$value'"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# Split ngspice's answer to one batch into readings and faults
proc trim::parse {lines tag} {
    set values {}
    set faults {}
    foreach line $lines {
        if {[regexp -nocase {error|singular matrix|timestep too small|transient op|no convergence|not found} $line]} {
            lappend faults $line
            continue
        }
        if {[string match "$tag *" $line]} {
            set fields [lrange [split [string trim $line]] 1 end]
            foreach field $fields {
                if {![string is double -strict $field]} {
                    lappend faults "garbled reading: $line"
                    break
                }
            }
            lappend values {*}$fields
        }
    }
    return [list $values $faults]
}
