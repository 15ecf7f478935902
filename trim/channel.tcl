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
# A tester takes readings several at once, so the program asks for them in batches: the zero with
# the two gain readings, then each amplifier's two end codes, then three codes at a time around
# the crossing of the straight line through the nearest readings either side of zero
# (trim::search_secant). A backend that has not got a reading yet may answer with the error code
# {CHANNEL MISSING key}; a batch gathers those into one error naming every missing reading.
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

# Readings of a list of {sel trimp trimn test vinj_mv n}, in that order; where the backend has not
# got some of them yet, one error names them all
proc channel::read_batch {specs} {
    set values {}
    set missing {}
    foreach spec $specs {
        if {[catch {read_mean {*}$spec} value options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] ne {CHANNEL MISSING}} {
                return -options $options $value
            }
            lappend missing {*}[lrange $code 2 end]
            lappend values {}
            continue
        }
        lappend values $value
    }
    if {[llength $missing] > 0} {
        return -code error -errorcode [list CHANNEL MISSING {*}$missing] \
            "[llength $missing] readings have not run: [join $missing {, }]"
    }
    return $values
}

# The zero, both amplifiers taken out (SEL = 11), and the gain in codes per fC from two injected
# readings of opposite sign; returns the two
proc channel::zero_and_gain {} {
    variable conversions
    variable gain_conversions
    variable inj_mv
    variable cinj_f
    lassign [read_batch [list [list 3 64 64 0 0.0 $conversions] \
        [list 0 64 64 1 $inj_mv $gain_conversions] \
        [list 0 64 64 1 [expr {-$inj_mv}] $gain_conversions]]] zero up down
    set charge_fc [expr {$cinj_f * $inj_mv * 1e-3 * 1e15}]
    set gain [expr {($up - $down) / (2.0 * $charge_fc)}]
    if {$gain <= 0} {
        error "injection gives [format %.3f $gain] codes per fC: the channel does not convert"
    }
    return [list $zero $gain]
}

# An amplifier's offsets in uV at a list of trim codes, each from readings that agree in sign; the
# channel reads an amplifier's offset as a field of the opposite sign, so the code's sign is turned
proc channel::offsets_uv {amp codes zero scale} {
    variable conversions
    set sel [expr {$amp eq "p" ? 1 : 2}]
    set specs {}
    foreach code $codes {
        set trimp [expr {$amp eq "p" ? $code : 64}]
        set trimn [expr {$amp eq "n" ? $code : 64}]
        lappend specs [list $sel $trimp $trimn 0 0.0 $conversions]
    }
    set first [read_batch $specs]
    set second [read_batch $specs]
    set readings {}
    set disputed {}
    foreach code $codes spec $specs one $first two $second {
        set pair [list [expr {($zero - $one) * $scale}] [expr {($zero - $two) * $scale}]]
        lappend readings $pair
        if {([lindex $pair 0] < 0) != ([lindex $pair 1] < 0)} {
            lappend disputed $spec
        }
    }
    set third [read_batch $disputed]
    set values {}
    foreach code $codes spec $specs pair $readings {
        set at [lsearch -exact $disputed $spec]
        if {$at >= 0} {
            lappend pair [expr {($zero - [lindex $third $at]) * $scale}]
            set value [lindex [lsort -real $pair] 1]
        } else {
            set value [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
        }
        log "  amplifier $amp code $code reads [format %.1f $value] uV ([join [lmap r $pair {format %.1f $r}] {, }])"
        lappend values $value
    }
    return $values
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
    lassign [zero_and_gain] zero gain
    log "zero (SEL = 11): [format %.3f $zero] codes"
    set scale [expr {$uv_per_code * $nominal_gain / $gain}]
    log "injection gain: [format %.2f $gain] codes per fC, so [format %.2f $scale] uV a code with one amplifier"
    return [dict create zero $zero gain $gain scale $scale]
}

# One amplifier's search against the zero and scale of calibrate; returns its code and residual
proc channel::trim_amp {amp calibration} {
    lassign [trim::search_secant [list channel::offsets_at $amp [dict get $calibration zero] [dict get $calibration scale]]] \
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

# The search reader passes the codes last; put them in their place
proc channel::offsets_at {amp zero scale codes} {
    offsets_uv $amp $codes $zero $scale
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
