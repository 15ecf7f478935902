# Datasheet curves: small PNGs from the benches' outputs in one sign-off run
#
# Usage: tclsh tools/curves.tcl SPEC_DIR RUN_NAME
# SPEC_DIR is a sign-off run's spec folder (build/signoff/readout/spec), where each bench keeps a
# folder a corner and sample. Every curve is drawn from the run at tt with no mismatch, except
# the trim transfer and the ADC's DNL, which are drawn from tt mismatch sample 1 (the trim sweep
# runs only at mismatch samples). A missing or unreadable input stops
# the script with an error; gnuplot draws the PNGs into doc/.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/curves.tcl SPEC_DIR RUN_NAME"
    exit 2
}
lassign $argv spec run_name
set work [file join $root build curves]
file mkdir $work

# Numeric rows of a whitespace table, skipping its header and comment lines
proc table {path columns} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set rows {}
    while {[gets $handle line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"
                || ![string is double -strict [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < $columns} {
            error "short line in $path: $line"
        }
        foreach word [lrange $words 0 [expr {$columns - 1}]] {
            if {![string is double -strict $word]} {
                error "unreadable line in $path: $line"
            }
        }
        lappend rows [lrange $words 0 [expr {$columns - 1}]]
    }
    close $handle
    if {[llength $rows] < 2} {
        error "fewer than two rows in $path"
    }
    return $rows
}

# The trim sweep's curve lines from its log
proc trim_curve {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^curve (\S+) (\S+)\s*$} $line -> code value]} {
            if {![string is double -strict $code] || ![string is double -strict $value]} {
                error "unreadable curve line in $path: $line"
            }
            lappend rows [list $code $value]
        }
    }
    close $handle
    if {[llength $rows] != 128} {
        error "[llength $rows] curve lines in $path, not 128"
    }
    return $rows
}

proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Draw one PNG with gnuplot from a list of commands
proc draw {name title commands} {
    global root work run_name
    set png [file join $root doc datasheet_$name.png]
    set script [file join $work $name.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 560,340 font ',9'"
    puts $handle "set output '$png'"
    puts $handle "set title '$title'"
    puts $handle "set grid"
    puts $handle "set key top right"
    puts $handle [join $commands \n]
    close $handle
    if {[string first ' $title] >= 0} {
        error "a title must not hold a single quote: $title"
    }
    if {[catch {exec gnuplot $script 2>@1} message]} {
        file delete -force $png
        error "gnuplot on $name: $message"
    }
    puts "progress: drew [file tail $png]"
}

if {[catch {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian's package gnuplot-nox)"
    }

    # Trim transfer: input-referred offset against code
    set rows [trim_curve [file join $spec trimsweep tt_sample_1 run.log]]
    write_rows [file join $work trim.dat] $rows
    draw trim "Trim transfer, sense amplifier extracted, tt sample 1 ($run_name)" [list \
        "set xlabel 'trim code'" "set ylabel 'offset at the plate (mV)'" "set xrange \[0:127\]" \
        "plot '[file join $work trim.dat]' using 1:2 with linespoints pt 7 ps 0.4 title 'offset against VCM'"]

    # Input noise spectrum at the middle code
    set rows [table [file join $spec noise tt noise_curve.txt] 2]
    write_rows [file join $work noise.dat] $rows
    draw noise "Input noise, 4.2 pF source, middle trim code, tt ($run_name)" [list \
        "set logscale xy" "set xlabel 'frequency (Hz)'" "set ylabel 'input noise (nV/rtHz)'" \
        "set format x '10^{%L}'" \
        "plot '[file join $work noise.dat]' using 1:2 with lines lw 2 title 'input-referred'"]

    # Sense loop gain and phase
    set rows [table [file join $spec loop tt loop_curve.txt] 3]
    write_rows [file join $work loop.dat] $rows
    draw loop "Sense loop gain and phase, tt ($run_name)" [list \
        "set logscale x" "set xlabel 'frequency (Hz)'" "set ylabel 'loop gain (dB)'" \
        "set y2label 'phase (deg)'" "set y2tics" "set ytics nomirror" "set format x '10^{%L}'" \
        "plot '[file join $work loop.dat]' using 1:2 with lines lw 2 title 'gain', '' using 1:3 axes x1y2 with lines lw 2 title 'phase'"]

    # Field transfer and its INL, from the model
    set rows [table [file join $spec model tt model_transfer.txt] 3]
    set inl {}
    foreach row $rows {
        lassign $row level code line
        lappend inl [list $level $code [expr {$code - $line}]]
    }
    write_rows [file join $work transfer.dat] $inl
    draw transfer "Injected transfer and INL, model from block runs at tt ($run_name)" [list \
        "set xlabel 'injection step about VCM (mV)'" "set ylabel 'code'" "set y2label 'INL (LSB)'" \
        "set y2tics" "set ytics nomirror" "set key top left" \
        "plot '[file join $work transfer.dat]' using 1:2 with linespoints pt 7 title 'code', '' using 1:3 axes x1y2 with linespoints pt 5 title 'distance from the line'"]

    # ADC DNL under capacitor mismatch, from the model
    set rows [table [file join $spec model tt_sample_1 model_dnl.txt] 2]
    write_rows [file join $work dnl.dat] $rows
    draw dnl "ADC DNL, model with the kit MIM mismatch, tt sample 1 ($run_name)" [list \
        "set xlabel 'code'" "set ylabel 'DNL (LSB)'" "set xrange \[-512:512\]" \
        "plot '[file join $work dnl.dat]' using 1:2 with impulses title 'code width - 1'"]
} message]} {
    puts stderr "curves: $message"
    exit 1
}
