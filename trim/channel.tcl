# Offset trim through the channel, as the production tester runs it
#
# SEL picks one amplifier (01 P, 10 N) with the injection off; SEL = 11 takes both amplifiers
# out and its mean code is the zero that every reading subtracts. The channel's gain comes from
# injection (TEST = 1, VINJ = VCM +- 40 mV, 2 fC a step), and scales a code to the amplifier's
# offset: 100 uV a code with one amplifier at the nominal 133 LSB/fC. After every code or SEL
# change the reader pulses RST_N, waits out the start-up and discards one conversion (the reader
# backend does this); an offset reading is the mean of 256 conversions, and a sign is taken from
# two readings that agree (a third decides when they do not).
#
# Usage: tclsh trim/channel.tcl model PARAMS.svh [PLANTED_P_V PLANTED_N_V]
# runs the search on the real-number model with its noise on (model/trim_bench.sv); the
# parameter file is one that the model bench writes (model_params.svh of a run at a corner).

source [file join [file dirname [info script]] search.tcl]

namespace eval channel {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable conversions 256
    variable gain_conversions 16
    variable inj_mv 40.0
    variable cinj_f 50e-15
    variable nominal_gain 133.0
    variable uv_per_code 100.0
    variable backend {}
    variable seed 0
    variable log {}
    variable quiet 0
}

# One reading: the mean code of n conversions after a reset, with a fresh noise draw
proc channel::read_mean {sel trimp trimn test vinj_mv n} {
    variable backend
    variable seed
    incr seed
    set mean [{*}$backend $sel $trimp $trimn $test $vinj_mv $n $seed]
    if {![string is double -strict $mean]} {
        error "reading at SEL $sel, codes $trimp/$trimn is not a number: '$mean'"
    }
    return $mean
}

# The zero: both amplifiers taken out (SEL = 11)
proc channel::zero {} {
    variable conversions
    return [read_mean 3 64 64 0 0.0 $conversions]
}

# Codes per fC from two injected readings of opposite sign
proc channel::gain {} {
    variable gain_conversions
    variable inj_mv
    variable cinj_f
    set up [read_mean 0 64 64 1 $inj_mv $gain_conversions]
    set down [read_mean 0 64 64 1 [expr {-$inj_mv}] $gain_conversions]
    set charge_fc [expr {$cinj_f * $inj_mv * 1e-3 * 1e15}]
    set gain [expr {($up - $down) / (2.0 * $charge_fc)}]
    if {$gain <= 0} {
        error "injection gives [format %.3f $gain] codes per fC: the channel does not convert"
    }
    return $gain
}

# An amplifier's offset in uV at a trim code, from readings that agree in sign; the channel reads
# an amplifier's offset as a field of the opposite sign, so the code's sign is turned
proc channel::offset_uv {amp code zero scale} {
    variable conversions
    set sel [expr {$amp eq "p" ? 1 : 2}]
    set trimp [expr {$amp eq "p" ? $code : 64}]
    set trimn [expr {$amp eq "n" ? $code : 64}]
    set readings {}
    foreach k {1 2} {
        lappend readings [expr {($zero - [read_mean $sel $trimp $trimn 0 0.0 $conversions]) * $scale}]
    }
    if {([lindex $readings 0] < 0) != ([lindex $readings 1] < 0)} {
        lappend readings [expr {($zero - [read_mean $sel $trimp $trimn 0 0.0 $conversions]) * $scale}]
        set value [lindex [lsort -real $readings] 1]
    } else {
        set value [expr {([lindex $readings 0] + [lindex $readings 1]) / 2.0}]
    }
    log "  amplifier $amp code $code reads [format %.1f $value] uV ([join [lmap r $readings {format %.1f $r}] {, }])"
    return $value
}

proc channel::log {line} {
    variable log
    variable quiet
    if {$quiet} {
        return
    }
    lappend log $line
    puts $line
    flush stdout
}

# Zero and gain, which every amplifier's search reads against; returns a dict of them
proc channel::calibrate {} {
    variable nominal_gain
    variable uv_per_code
    set zero [zero]
    log "zero (SEL = 11): [format %.3f $zero] codes"
    set gain [gain]
    set scale [expr {$uv_per_code * $nominal_gain / $gain}]
    log "injection gain: [format %.2f $gain] codes per fC, so [format %.2f $scale] uV a code with one amplifier"
    return [dict create zero $zero gain $gain scale $scale]
}

# One amplifier's search against the zero and scale of calibrate; returns its code and residual
proc channel::trim_amp {amp calibration} {
    lassign [trim::search [list channel::offset_at $amp [dict get $calibration zero] [dict get $calibration scale]]] \
        code residual
    log "amplifier $amp: code $code, reads [format %.1f $residual] uV"
    return [list $code $residual]
}

# The whole program: zero, gain, then each amplifier's search; returns a dict of results
proc channel::run {reader} {
    variable backend
    variable seed
    set backend $reader
    set seed 0
    set results [calibrate]
    foreach amp {p n} {
        lassign [trim_amp $amp $results] code residual
        dict set results code_$amp $code
        dict set results residual_$amp $residual
    }
    return $results
}

# Backend: the real-number model in Icarus, compiled once for a parameter file and planted offsets
proc channel::model_backend {params planted_p planted_n} {
    variable root
    set dir [file join $root build trim_channel]
    file mkdir $dir
    file copy -force $params [file join $dir model_params.svh]
    set vvp [file join $dir trim_bench.vvp]
    if {[catch {exec iverilog -g2012 -DPLANTED_P=$planted_p -DPLANTED_N=$planted_n -o $vvp -I $dir -I [file join $root model] \
            [file join $root rtl readout_ctrl.sv] [file join $root model readout_model.sv] \
            [file join $root model trim_bench.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    return [list channel::model_read $vvp]
}

proc channel::model_read {vvp sel trimp trimn test vinj_mv n seed} {
    if {[catch {exec vvp -n $vvp +sel=$sel +trimp=$trimp +trimn=$trimn +test=$test +vinj_mv=$vinj_mv \
            +conversions=$n +seed=$seed 2>@1} output]} {
        error "vvp: $output"
    }
    set means [regexp -all -inline -line {^mean (\S+)$} $output]
    if {[llength $means] != 2} {
        error "the model printed [expr {[llength $means] / 2}] means, not one"
    }
    return [lindex $means 1]
}

# The search reader passes the code last; put it in its place
proc channel::offset_at {amp zero scale code} {
    offset_uv $amp $code $zero $scale
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [lindex $argv 0] ne "model"} {
        puts stderr "usage: tclsh trim/channel.tcl model PARAMS.svh \[PLANTED_P_V PLANTED_N_V\]"
        exit 2
    }
    lassign $argv mode params planted_p planted_n
    if {$planted_p eq {}} {set planted_p 0.0}
    if {$planted_n eq {}} {set planted_n 0.0}
    if {[catch {channel::run [channel::model_backend $params $planted_p $planted_n]} message]} {
        puts stderr "trim channel: $message"
        exit 1
    }
}
