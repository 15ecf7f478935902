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
        return [nearer $low $at_low $high $at_high]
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
    return [nearer $low $at_low $high $at_high]
}

# Find the code whose offset is nearest zero in few rounds of readings, for a tester whose readings
# are slow but can be taken several at once: read both ends, then, until two neighbouring codes
# read on either side of zero, the codes around the crossing of the straight line through the
# nearest readings either side, `width` at a time. reader takes a list of codes and returns their
# offsets. Where the offset's sign changes once over the codes, this lands on the code that
# bisection lands on, since both end on the one neighbouring pair that the sign changes across.
proc trim::search_secant {reader {width 3}} {
    variable code_min
    variable code_max
    if {![string is integer -strict $width] || $width < 1} {
        error "width '$width' is not a positive count"
    }
    set low $code_min
    set high $code_max
    lassign [read_step $reader [list $low $high] 2] at_low at_high

    # Keep the nearer end when the range does not cross zero
    if {($at_low < 0) == ($at_high < 0)} {
        return [nearer $low $at_low $high $at_high]
    }

    while {$high - $low > 1} {
        # The line's crossing, and `width` codes around it strictly between low and high
        set crossing [expr {$low + double($at_low) / ($at_low - $at_high) * ($high - $low)}]
        set first [expr {int(round($crossing)) - ($width - 1) / 2}]
        set first [expr {max($low + 1, min($first, $high - $width))}]
        set codes {}
        for {set code $first} {$code < $first + $width && $code < $high} {incr code} {
            if {$code > $low} {
                lappend codes $code
            }
        }

        # Narrow the range from below, as bisection would on each code in turn
        set readings [read_step $reader $codes [llength $codes]]
        foreach code $codes at_code $readings {
            if {($at_code < 0) == ($at_low < 0)} {
                set low $code
                set at_low $at_code
            } else {
                set high $code
                set at_high $at_code
                break
            }
        }
    }
    return [nearer $low $at_low $high $at_high]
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

# Run several searches side by side: each reading sets every code and returns every offset.
# A trim that has settled holds its chosen code while the others go on. Each open trim's next
# code is its range's middle (rule bisect), or the crossing of the line through its range's two
# readings (rule secant), rounded into the range, with the Illinois rule: an end that has held
# through two readings in a row counts at half its reading, so that a bowed trim does not creep
# up on its crossing a code at a time. Where a trim's offset changes sign once over the codes,
# both rules end on the one neighbouring pair that it changes across, and so on the same code.
proc trim::search_lockstep {reader count {rule bisect}} {
    variable code_min
    variable code_max
    if {$rule ni {bisect secant}} {
        error "search rule '$rule' is not bisect or secant"
    }
    set lows [lrepeat $count $code_min]
    set highs [lrepeat $count $code_max]
    set at_lows [read_step $reader $lows $count]
    set at_highs [read_step $reader $highs $count]
    # the weights of the ends' readings in the line, and the end that moved last
    set weights [lrepeat $count {1.0 1.0}]
    set moved [lrepeat $count {}]

    # Settle the trims whose range does not cross zero
    set results [lrepeat $count {}]
    for {set k 0} {$k < $count} {incr k} {
        set at_low [lindex $at_lows $k]
        set at_high [lindex $at_highs $k]
        if {($at_low < 0) == ($at_high < 0)} {
            lset results $k [nearer $code_min $at_low $code_max $at_high]
        }
    }

    while {1} {
        # Choose each trim's next code, or settle it
        set codes {}
        set open {}
        for {set k 0} {$k < $count} {incr k} {
            set low [lindex $lows $k]
            set high [lindex $highs $k]
            if {[lindex $results $k] eq "" && $high - $low <= 1} {
                lset results $k [nearer $low [lindex $at_lows $k] $high [lindex $at_highs $k]]
            }
            if {[lindex $results $k] ne ""} {
                lappend codes [lindex $results $k 0]
            } elseif {$rule eq "bisect"} {
                lappend codes [expr {($low + $high) / 2}]
                lappend open $k
            } else {
                lassign [lindex $weights $k] weight_low weight_high
                set at_low [expr {$weight_low * [lindex $at_lows $k]}]
                set at_high [expr {$weight_high * [lindex $at_highs $k]}]
                set crossing [expr {$low + $at_low / ($at_low - $at_high) * ($high - $low)}]
                lappend codes [expr {max($low + 1, min($high - 1, int(round($crossing))))}]
                lappend open $k
            }
        }
        if {[llength $open] == 0} {
            return $results
        }

        # Narrow every open range on the sign of its reading
        set readings [read_step $reader $codes $count]
        foreach k $open {
            set middle [lindex $codes $k]
            set at_middle [lindex $readings $k]
            lassign [lindex $weights $k] weight_low weight_high
            if {($at_middle < 0) == ([lindex $at_lows $k] < 0)} {
                lset lows $k $middle
                lset at_lows $k $at_middle
                set weight_low 1.0
                if {[lindex $moved $k] eq "low"} {
                    set weight_high [expr {$weight_high / 2.0}]
                }
                lset moved $k low
            } else {
                lset highs $k $middle
                lset at_highs $k $at_middle
                set weight_high 1.0
                if {[lindex $moved $k] eq "high"} {
                    set weight_low [expr {$weight_low / 2.0}]
                }
                lset moved $k high
            }
            lset weights $k [list $weight_low $weight_high]
        }
    }
}

# Pick the end of a range whose reading is nearer zero, the lower one on a tie
proc trim::nearer {low at_low high at_high} {
    if {abs($at_low) <= abs($at_high)} {
        return [list $low $at_low]
    }
    return [list $high $at_high]
}

# Read every trim at the given codes and check the answer's shape
proc trim::read_step {reader codes count} {
    set readings [{*}$reader $codes]
    if {[llength $readings] != $count} {
        error "expected $count readings, got [llength $readings]: '$readings'"
    }
    foreach value $readings {
        if {![string is double -strict $value]} {
            error "reading is not a number: '$value'"
        }
    }
    return $readings
}
