# Model bench: block runs at the corner, then the model in Icarus
#
# At each corner's nominal run it simulates, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: the DAC's
# capacitors bit by bit and each top plate's total (AC), the comparator's offset (a slow ramp),
# both sense amplifiers (offset in reset, field and injection gains and loop gain at 15 kHz, output
# noise by .noise), the demodulator amplifier's DC gain and the demodulator's transfer through one
# period of its phases. It writes model_params.svh and runs model/model_bench.sv with
# rtl/readout_ctrl.sv in Icarus, which prints gain_lsb_per_fc (two injected conversions), inl_lsb
# (17 injection levels), resolution_vm (an estimate from .noise: the noise is drawn as seeded
# samples) and dnl_lsb (the ADC's code edges). At a mismatch sample only the DAC and the
# comparator are simulated, with the kit's draw for the sample, and the model's ADC alone is run,
# since model_dnl is the one model row judged over samples.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable dir {}
    variable header {}
    variable netlist {}
    variable vdd 1.8
    variable tclk [expr {1.0 / (128 * 15e3)}]
}

# Run one ngspice deck and return the MODEL lines it echoed as a dict
proc model::simulate {name text} {
    variable dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set file [open $deck w]
    puts $file $text
    close $file
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log}]} {
        # ngspice returns non-zero after errors, which the log scan below names
        set failed 1
    } else {
        set failed 0
    }
    set file [open $log]
    set output [read $file]
    close $file
    set bad {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|Timestep too small|simulation\(s\) aborted|no such command|Undefined parameter|Unable to open|failed!} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad] > 0} {
        error "$name: ngspice reported [lindex $bad 0] (see $log)"
    }
    if {$failed} {
        error "$name: ngspice exited with an error (see $log)"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^MODEL (\w+) (\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name: $key is '$value', not a number (see $log)"
            }
            dict set values $key $value
        }
    }
    puts "progress: $name ran in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $values
}

# Take the named values of a run, failing on any that is missing
proc model::need {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value of $name was echoed"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# The lines of each subcircuit in the netlist, continuation lines joined
proc model::subcircuits {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    set cells {}
    set current {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set cells $current {}
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$current ne {} && [string index $first 0] ne "*"} {
            dict lappend cells $current $words
        }
    }
    return $cells
}

# The MIM capacitors of a cell: {node node width length copies} each
proc model::mim_caps {cells cell} {
    if {![dict exists $cells $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set caps {}
    foreach words [dict get $cells $cell] {
        if {[string tolower [lindex $words 3]] ne "sky130_fd_pr__cap_mim_m3_1"} {
            continue
        }
        set width {}
        set length {}
        set copies 1
        foreach word [lrange $words 4 end] {
            if {[regexp -nocase {^(w|l|mf|m|mult)=([0-9.eE+-]+)$} $word -> key value]} {
                switch -- [string tolower $key] {
                    w {set width $value}
                    l {set length $value}
                    default {set copies [expr {$copies * $value}]}
                }
            }
        }
        if {$width eq {} || $length eq {}} {
            error "a MIM capacitor of $cell has no W or L: [join $words]"
        }
        lappend caps [list [string toupper [lindex $words 1]] [string toupper [lindex $words 2]] $width $length $copies]
    }
    return $caps
}

# The capacitors of a cell between two nets, in either order
proc model::between {caps a b} {
    set found {}
    foreach cap $caps {
        lassign $cap one two
        if {($one eq $a && $two eq $b) || ($one eq $b && $two eq $a)} {
            lappend found $cap
        }
    }
    return $found
}

# Units of one size in a list of capacitors
proc model::units {caps} {
    set count 0
    set sizes {}
    foreach cap $caps {
        lassign $cap one two width length copies
        set count [expr {$count + $copies}]
        dict set sizes "$width $length" 1
    }
    if {[dict size $sizes] != 1} {
        error "expected one unit size, found [dict keys $sizes]"
    }
    return [list $count {*}[lindex [dict keys $sizes] 0]]
}

# A PWL source text from intervals where the signal is high
proc model::pulses {name node intervals high low} {
    set edge 1e-9
    set points [list 0 $low]
    foreach interval $intervals {
        lassign $interval start stop
        lappend points [expr {$start + $edge}] $low [expr {$start + 2 * $edge}] $high
        lappend points [expr {$stop + $edge}] $high [expr {$stop + 2 * $edge}] $low
    }
    set words {}
    foreach value $points {
        lappend words [format %.6g $value]
    }
    return "$name $node 0 pwl($words)"
}

# A real as the hex literal of its bits
proc model::bits {value} {
    binary scan [binary format Q $value] H* hex
    return "64'h$hex"
}

proc model::deck_head {title} {
    variable header
    variable netlist
    return "* $title\n.include \"$header\"\n.include \"$netlist\""
}

# The bench's supplies and the bias block, with loads on the outputs that a deck leaves unused
proc model::bias_lines {deck} {
    set lines "vdd vdd 0 {vdd}\nvcm vcm 0 0.3\nvref vref 0 0.6\nibias vdd ibias 5u\n"
    append lines "xbias vdd 0 ibias ib_ampp ib_ampn ib_trimp ib_trimn ib_demod bias"
    if {$deck eq "demod"} {
        foreach output {ampp ampn trimp trimn} {
            append lines "\nr$output vdd ib_$output 100k"
        }
    }
    return "$lines\n"
}

# Sense amplifiers P and N: offset in reset, gains and loop at 15 kHz, noise
proc model::sense_runs {} {
    variable root
    variable vdd
    set text [deck_head "model: sense amplifiers"]
    append text "
.include \"$root/spice/sense_amp.spice\"
[bias_lines sense]rdemod ib_demod 0 10k
vrst rst 0 $vdd
vrstb rstb 0 0
vinjon injon 0 $vdd
vinjonb injonb 0 0
vinj vinj 0 dc 0.3 ac 0
vhigh high 0 $vdd
"
    foreach side {p n} {
        append text "
vsrc$side src$side 0 dc 0 ac 0
cp$side src$side sens$side 4.2p
vfld$side fld$side src$side dc 0.3 ac 0
c0$side fld$side sens$side 200f
vprobe$side gate$side sens$side dc 0 ac 0
xamp$side vdd 0 ib_amp$side ib_trim$side vcm vref vinj sens$side gate$side out$side rst rstb injon injonb
+ high 0 0 0 0 0 0 sense_amp_open
cload$side out$side 0 300f
"
    }
    append text {
.control
op
let offset_p = v(sensp) - v(vcm)
let offset_n = v(sensn) - v(vcm)
echo "MODEL offset_p $&offset_p"
echo "MODEL offset_n $&offset_n"
}
    append text "alter vrst dc = 0\nalter vrstb dc = $vdd\n"
    append text {op
echo "MODEL outdc_p $&v(outp)"
echo "MODEL outdc_n $&v(outn)"
alter vinj acmag = 1
ac lin 1 15k 15k
let hinj_p = mag(v(outp))
let hinj_n = mag(v(outn))
echo "MODEL hinj_p $&hinj_p"
echo "MODEL hinj_n $&hinj_n"
alter vinj acmag = 0
alter vfldp acmag = 1
alter vfldn acmag = 1
ac lin 1 15k 15k
let hfld_p = mag(v(outp))
let hfld_n = mag(v(outn))
echo "MODEL hfld_p $&hfld_p"
echo "MODEL hfld_n $&hfld_n"
alter vfldp acmag = 0
alter vfldn acmag = 0
alter vprobep acmag = 1
alter vproben acmag = 1
ac lin 1 15k 15k
let tp = -v(sensp) / v(gatep)
let tn = -v(sensn) / v(gaten)
let loop_p = mag(tp)
let loop_n = mag(tn)
let phase_p = 180 / pi * cph(tp)
let phase_n = 180 / pi * cph(tn)
let closed_p = mag(tp / (1 + tp))
let closed_n = mag(tn / (1 + tn))
alter vprobep acmag = 0
alter vproben acmag = 0
echo "MODEL loop_p $&loop_p"
echo "MODEL loop_n $&loop_n"
echo "MODEL phase_p $&phase_p"
echo "MODEL phase_n $&phase_n"
echo "MODEL closed_p $&closed_p"
echo "MODEL closed_n $&closed_n"
noise v(outp) vsrcp dec 10 7.5k 100meg 1
echo "MODEL onoise_p $&onoise_total"
noise v(outp) vsrcp lin 3 14e3 16e3 1
setplot previous
let en = inoise_spectrum[1]
echo "MODEL en_p $&en"
noise v(outn) vsrcn dec 10 7.5k 100meg 1
echo "MODEL onoise_n $&onoise_total"
noise v(outn) vsrcn lin 3 14e3 16e3 1
setplot previous
let en = inoise_spectrum[1]
echo "MODEL en_n $&en"
.endc
.end}
    return [simulate sense $text]
}

# Demodulator OTA: differential gain at DC with the loop closed through 1 Gohm across Ci
proc model::ota_run {} {
    variable root
    variable vdd
    set text [deck_head "model: demodulator amplifier gain"]
    append text "
.include \"$root/spice/demod.spice\"
[bias_lines demod]vhigh high 0 $vdd
rinp vcm inp 1k
rinn vcm inn 1k
xdut vdd 0 ib_demod vcm inp inn outp outn 0 high high 0 high 0 0 high high 0 high 0 vref ampp ampn demod_open
vprobep outp ampp dc 0
vproben outn ampn dc 0
cadcp outp 0 4p
cadcn outn 0 4p
rdcp outp xdut.xcore.xp 1G
rdcn outn xdut.xcore.xn 1G
idcp 0 xdut.xcore.xp dc 0 ac 1
idcn 0 xdut.xcore.xn dc 0 ac 1 180
"
    append text {
.control
op
ac lin 1 1m 1m
let gain = mag((v(outp) - v(outn)) / (v(xdut.xcore.xp) - v(xdut.xcore.xn)))
echo "MODEL ota_gain $&gain"
.endc
.end}
    return [simulate ota $text]
}

# Demodulator through one period of the controller's phases, square input of +vd then -vd
proc model::demod_runs {} {
    variable root
    variable vdd
    variable tclk
    set start [expr {4 * $tclk}]
    set half [expr {64 * $tclk}]
    set s1 {}
    set s2 {}
    foreach offset [list 0 $half] {
        for {set slot 0} {$slot < 13} {incr slot} {
            set at [expr {$start + $offset + (6 + 4 * $slot) * $tclk}]
            lappend s1 [list $at [expr {$at + $tclk}]]
            lappend s2 [list [expr {$at + 2 * $tclk}] [expr {$at + 3 * $tclk}]]
        }
    }
    set edge [expr {$start + 2 * $half}]
    set stop [expr {$edge + 2 * $tclk}]
    set dump [list [list -1e-9 [expr {$start + 2 * $tclk}]] [list $edge [expr {$stop + 1e-6}]]]
    set chop [list [list -1e-9 [expr {$start + $half}]] [list $edge [expr {$stop + 1e-6}]]]
    set sample [list [list [expr {$start + $half + 58 * $tclk}] $edge]]
    set flip [expr {$start + $half - 2.5 * $tclk}]
    set text [deck_head "model: demodulator transfer"]
    append text "
.include \"$root/spice/demod.spice\"
.param vd=20m
[bias_lines demod]vhigh high 0 $vdd
vinp inp_src 0 pwl(0 {0.3 + vd / 2} $flip {0.3 + vd / 2} [expr {$flip + 2e-9}] {0.3 - vd / 2})
vinn inn_src 0 pwl(0 {0.3 - vd / 2} $flip {0.3 - vd / 2} [expr {$flip + 2e-9}] {0.3 + vd / 2})
rinp inp_src inp 1k
rinn inn_src inn 1k
[pulses vs1 s1_src $s1 $vdd 0]
[pulses vs1b s1b_src $s1 0 $vdd]
[pulses vs2 s2_src $s2 $vdd 0]
[pulses vs2b s2b_src $s2 0 $vdd]
[pulses vchop chop_src $chop $vdd 0]
[pulses vchopb chopb_src $chop 0 $vdd]
[pulses vdump dump_src $dump $vdd 0]
[pulses vdumpb dumpb_src $dump 0 $vdd]
[pulses vsample sample_src $sample $vdd 0]
[pulses vsampleb sampleb_src $sample 0 $vdd]
"
    foreach signal {s1 s1b s2 s2b chop chopb dump dumpb sample sampleb} {
        append text "r$signal ${signal}_src $signal 100\n"
    }
    append text "
xdut vdd 0 ib_demod vcm inp inn outp outn s1 s1b s2 s2b chop chopb dump dumpb high 0 high 0 vref demod
xswpn outp sample topp 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswpp outp sampleb topp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswnn outn sample topn 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnp outn sampleb topn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdacp topp 0 4p
cdacn topn 0 4p
"
    set held_at [format %.6g [expr {$edge - 1e-9}]]
    set half_at [format %.6g [expr {$start + $half - 4 * $tclk}]]
    append text "
.control
save v(outp) v(outn)
tran 20n [format %.6g $stop] 0 50n
let diff = v(outp) - v(outn)
meas tran held_pos find diff at=$held_at
meas tran half_pos find diff at=$half_at
echo \"MODEL held_pos \$&held_pos\"
echo \"MODEL half_pos \$&half_pos\"
alterparam vd=-20m
reset
tran 20n [format %.6g $stop] 0 50n
let diff = v(outp) - v(outn)
meas tran held_neg find diff at=$held_at
echo \"MODEL held_neg \$&held_neg\"
.endc
.end"
    return [simulate demod $text]
}

# Comparator: the differential input where its decisions turn, on a slow ramp
# The ramp moves 0.125 mV a clock across +-12 mV; each decision is read at the end of its clock's
# high half, the input offset is where the count of low decisions puts the turn, and decisions
# that disagree with the ramp must lie near the turn. The ramp runs at each common mode that the
# SAR's decisions see: the top plates sample at 0.6 V and rise toward 0.9 V as bottom plates are
# raised. The model takes the offset at 0.9 V, where the last and finest decisions are made.
proc model::comparator_run {} {
    variable vdd
    variable tclk
    variable dir
    set span 12e-3
    set cycles 192
    set commons {0.6 0.75 0.9}
    set stop [expr {$cycles * $tclk}]

    # Place breakpoints 0.25 ns apart over 30 ns of each evaluation
    # With steps of 1 ns ngspice makes wrong decisions on inputs of a few mV, because the latch
    # regenerates in well under a nanosecond. The corners stay off the clock's own breakpoints.
    set corners [list 0 0]
    for {set k 0} {$k <= 125} {incr k} {
        lappend corners [format %.9g [expr {$tclk / 2 - 1.125e-9 + $k * 0.25e-9}]] 0
    }
    lappend corners [format %.9g $tclk] 0

    set text [deck_head "model: comparator offset"]
    append text "
.param common=0.6
vsteps steps 0 pwl([join $corners]) r=0
rsteps steps 0 1meg
vdd vdd 0 {vdd}
vinp inp 0 pwl(0 {common - [expr {$span / 2}]} $stop {common + [expr {$span / 2}]})
vinn inn 0 pwl(0 {common + [expr {$span / 2}]} $stop {common - [expr {$span / 2}]})
vclk clk_src 0 pulse(0 $vdd [expr {$tclk / 2}] 1n 1n [expr {$tclk / 2 - 1e-9}] $tclk)
rclk clk_src clk 100
xcmp vdd 0 inp inn clk outp outn comparator
coutp outp 0 5f
coutn outn 0 5f
.control
save v(outp)
"
    foreach common $commons {
        append text "alterparam common=$common
reset
tran 0.1n [format %.6g $stop] 0 1n
wrdata [file join $dir comparator_$common.txt] v(outp)
destroy all
"
    }
    append text "echo \"MODEL done 1\"
.endc
.end"
    simulate comparator $text

    set offsets {}
    set zone 0.0
    foreach common $commons {
        lassign [comparator_turn [file join $dir comparator_$common.txt] $common $span $cycles] offset width
        puts "comparator_offset_mv_[string map {. p} $common] = [format %.3f [expr {$offset * 1e3}]]"
        lappend offsets $offset
        set zone [expr {max($zone, $width)}]
    }
    puts "comparator_zone_mv = [format %.3f [expr {$zone * 1e3}]]"
    set worst 0.0
    foreach offset $offsets {
        set worst [expr {max($worst, abs($offset))}]
    }
    puts "cmp_offset_mv_worst = [format %.3f [expr {$worst * 1e3}]]"
    puts "cmp_offset_mv_spread = [format %.3f [expr {([tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]) * 1e3}]]"
    return [lindex $offsets end]
}

# Read one ramp's decisions and return the input offset and the width of the zone of disagreement
proc model::comparator_turn {data common span cycles} {
    variable vdd
    variable tclk
    if {![file exists $data]} {
        error "comparator: ngspice wrote no $data"
    }
    set file [open $data]
    set lines [split [string trim [read $file]] \n]
    close $file
    set decisions {}
    set next 0
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            continue
        }
        if {$next < $cycles && $time >= ($next + 0.97) * $tclk} {
            lappend decisions [expr {$value > $vdd / 2 ? 1 : 0}]
            incr next
        }
    }
    if {[llength $decisions] != $cycles} {
        error "comparator: read [llength $decisions] decisions of $cycles at $common V"
    }
    set low [llength [lsearch -all $decisions 0]]
    if {$low == 0 || $low == $cycles} {
        error "comparator: every decision is [lindex $decisions 0] across +-[expr {$span / 2 * 1e3}] mV at $common V"
    }
    # Decisions near the turn may disagree with the ramp (the latch's memory of the last decision);
    # those further than 8 clocks (1 mV) from it mean a comparator that does not follow its input
    set far 0
    set zone 0
    foreach decision $decisions index [lsearch -all $decisions *] {
        if {($index < $low) != ($decision == 0)} {
            set distance [expr {abs($index - $low + 0.5)}]
            set zone [expr {max($zone, $distance)}]
            if {$distance > 8} {
                incr far
            }
        }
    }
    if {$far > 0} {
        error "comparator: $far of $cycles decisions disagree with the ramp more than 1 mV from its turn at $common V"
    }
    # Cycle k decides at its clock rise, (k + 1/2) T, where the input is -span + 2 span (k + 1/2) / cycles
    set turn [expr {-$span + 2.0 * $span * $low / $cycles}]
    return [list [expr {-$turn}] [expr {2.0 * $span * $zone / $cycles}]]
}

# DAC: each bit's capacitance and each top plate's total, as the run's kit draws them
# One AC run a case: VREF carries 1 V AC onto the raised bottom plates, and the top plates are
# held by 0 V sources whose currents give the capacitance; the last run drives the top plates.
proc model::dac_runs {} {
    variable vdd
    set text [deck_head "model: DAC capacitors"]
    append text "\nvref vref 0 dc 0.6 ac 0\nvheld held 0 0.6\nvtopp vtopp 0 dc 0.6 ac 0\nvtopn vtopn 0 dc 0.6 ac 0\n"
    set pins {}
    foreach side {p n} {
        foreach kind {buf b} {
            for {set bit 8} {$bit >= 0} {incr bit -1} {
                set level [expr {$kind eq "buf" ? 0 : $vdd}]
                append text "v$side${bit}_$kind $side${bit}_$kind 0 $level\n"
                lappend pins $side${bit}_$kind
            }
        }
    }
    append text "vhigh high 0 $vdd\n"
    append text "xdac high 0 vref held held 0 high [join $pins] topp topn sar_dac\n"
    append text "vsensp vtopp topp 0\nvsensn vtopn topn 0\n"
    append text "xcmp high 0 topp topn 0 outp outn comparator\ncoutp outp 0 5f\ncoutn outn 0 5f\n"
    append text ".control\noption reltol=1e-6\nop\nalter vref acmag = 1\n"
    foreach side {p n} {
        for {set bit 0} {$bit <= 8} {incr bit} {
            append text "alter v$side${bit}_buf dc = $vdd\nalter v$side${bit}_b dc = 0\n"
            append text "ac lin 1 100k 100k\n"
            append text "let cap = mag(i(vsens$side)) / (2 * pi * 100k)\n"
            append text "echo \"MODEL cap_$side$bit \$&cap\"\n"
            append text "alter v$side${bit}_buf dc = 0\nalter v$side${bit}_b dc = $vdd\n"
        }
    }
    append text "alter vref acmag = 0\nalter vtopp acmag = 1\nalter vtopn acmag = 1\nac lin 1 100k 100k\n"
    append text "let total = mag(i(vtopp)) / (2 * pi * 100k)\necho \"MODEL total_p \$&total\"\n"
    append text "let total = mag(i(vtopn)) / (2 * pi * 100k)\necho \"MODEL total_n \$&total\"\n"
    append text ".endc\n.end"
    return [simulate dac $text]
}

# Write one localparam a line
proc model::write_params {path title names} {
    set file [open $path w]
    puts $file "// Model parameters at $title, written by model/model.tcl"
    foreach {type name value} $names {
        puts $file "localparam $type $name = $value;"
    }
    close $file
}

# Run the model bench in Icarus, echo its lines and return the figures it printed
proc model::run_model {defines} {
    variable root
    variable dir
    set vvp [file join $dir model.vvp]
    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    if {[catch {exec iverilog -g2012 {*}$flags -o $vvp -I $dir -I [file join $root model] [file join $root rtl readout_ctrl.sv] \
            [file join $root model readout_model.sv] [file join $root model model_bench.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    puts "progress: running the model in Icarus"
    set pipe [open "|vvp -n $vvp +curves=$dir 2>@1" r]
    set finished 0
    set figures {}
    while {[gets $pipe line] >= 0} {
        if {[regexp {\$finish called} $line]} {
            set finished 1
            continue
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "the model printed $name = $value"
            }
            lappend figures $name
        }
        puts $line
        flush stdout
    }
    if {[catch {close $pipe} message]} {
        error "vvp: $message"
    }
    if {!$finished} {
        error "the model ended without finishing its bench"
    }
    return $figures
}

proc model::main {} {
    variable root
    variable dir
    variable header
    variable netlist
    variable vdd
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]
    set title $::env(SIGNOFF_CORNER)
    if {$seed ne {}} {
        append title ", mismatch sample $seed"
    }
    puts "progress: model bench at $title"

    # Count the capacitor units that the netlist gives each ratio
    set cells [subcircuits $netlist]
    set dac [mim_caps $cells sar_dac]
    foreach side {P N} {
        for {set bit 0} {$bit <= 8} {incr bit} {
            set found [between $dac TOP$side BOT$side$bit]
            if {[llength $found] == 0} {
                error "sar_dac has no capacitor from TOP$side to BOT$side$bit"
            }
            dict set units $side $bit [lindex [units $found] 0]
        }
    }
    set demod [mim_caps $cells demod_core]
    set sampling [units [between $demod LP RP]]
    set integrating [units [between $demod CXP OUTP]]
    set feedback [units [between [mim_caps $cells tia] SENS OUT]]
    set injection [units [between [mim_caps $cells inject] SENS PLATE]]
    puts "progress: netlist: DAC bits 8 to 0 of [join [lreverse [dict values [dict get $units P]]] /] units (P)\
        and [join [lreverse [dict values [dict get $units N]]] /] (N), Cs [lindex $sampling 0] and Ci [lindex $integrating 0] units,\
        Cf [lindex $feedback 0], Cinj [lindex $injection 0]"

    # The DAC's capacitors and the comparator's offset, with the run's mismatch
    puts "progress: DAC capacitors"
    set dac_values [dac_runs]
    foreach side {p n} {
        set caps {}
        set sum 0.0
        for {set bit 0} {$bit <= 8} {incr bit} {
            lassign [need $dac_values cap_$side$bit] cap
            set sum [expr {$sum + $cap}]
            set caps [linsert $caps 0 [bits $cap]]
            dict set adc $side cap$bit $cap
        }
        lassign [need $dac_values total_$side] total
        if {$total <= $sum} {
            error "the top plate of side $side reads [expr {$total * 1e15}] fF, less than its bits' [expr {$sum * 1e15}] fF"
        }
        dict set adc $side caps [join $caps ", "]
        dict set adc $side fixed [expr {$total - $sum}]
        dict set adc $side total $total
    }
    puts "progress: comparator"
    set comparator_offset [comparator_run]

    # Sampled noise of the DAC stands in for the comparator's, which ngspice cannot show
    set kelvin [expr {$temp + 273.15}]
    set cmp_noise [expr {sqrt(1.380649e-23 * $kelvin * (1.0 / [dict get $adc p total] + 1.0 / [dict get $adc n total]))}]

    set params [list real VREF 0.6 real F0 15e3 real CMP_OFFSET $comparator_offset real CMP_NOISE $cmp_noise \
        integer SEED [expr {$seed eq {} ? 1 : $seed}]]
    foreach side {p n} {
        set upper [string toupper $side]
        lappend params "logic \[64*9-1:0\]" CAPS_$upper "{[dict get $adc $side caps]}" \
            real DUMMY_$upper 0.0 real PARASITIC_$upper [dict get $adc $side fixed]
    }

    foreach side {p n} {
        puts "dac_msb_ff_$side = [format %.3f [expr {[dict get $adc $side cap8] * 1e15}]]"
        puts "dac_fixed_pct_$side = [format %.3f [expr {100 * [dict get $adc $side fixed] / ([dict get $adc $side total] - [dict get $adc $side fixed])}]]"
    }
    puts "comparator_offset_mv = [format %.3f [expr {$comparator_offset * 1e3}]]"

    # At a mismatch sample only the ADC is run: model_dnl is the one row judged over samples
    if {$seed ne {}} {
        write_params [file join $dir model_params.svh] $title $params
        set figures [run_model ADC_ONLY]
        if {"dnl_lsb" ni $figures} {
            error "the model printed no dnl_lsb"
        }
        puts "progress: at a mismatch sample the model runs its ADC alone, with the DAC capacitors and the\
            comparator offset that the kit draws for this sample"
        return
    }

    # Run the channel's blocks
    puts "progress: sense amplifiers"
    set sense [sense_runs]
    puts "progress: demodulator amplifier"
    lassign [need [ota_run] ota_gain] ota_gain
    puts "progress: demodulator transfer"
    lassign [need [demod_runs] {held_pos held_neg half_pos}] held_pos held_neg half_pos

    # Sense amplifiers: effective Cf and Cinj from the field and injection gains
    set c0 200e-15
    set cp 4.2e-12
    set trim_step 0.13e-3
    foreach side {p n} {
        lassign [need $sense "hinj_$side hfld_$side loop_$side phase_$side closed_$side onoise_$side en_$side offset_$side"] \
            hinj hfld loop phase closed onoise en offset
        set cf [expr {$c0 * $closed / $hfld}]
        dict set amp $side cf $cf
        dict set amp $side cinj [expr {$c0 * $hinj / $hfld}]
        dict set amp $side loop $loop
        dict set amp $side phase $phase
        dict set amp $side offset $offset
        dict set amp $side noise [expr {$onoise * $cf / ($closed * ($cp + $c0))}]
        dict set amp $side en $en
        set code [expr {64 - round($offset / $trim_step)}]
        dict set amp $side trim [expr {max(0, min(127, $code))}]
    }

    # Demodulator: the Cs/Ci that gives the transient's held output with the amplifier's gain
    set vd 20e-3
    set target [expr {($held_pos - $held_neg) / (2 * $vd)}]
    set residual [expr {($held_pos + $held_neg) / 2}]
    set ratio 0.6
    for {set pass 0} {$pass < 30} {incr pass} {
        set keep [expr {(1 + 1.0 / $ota_gain) / (1 + 1.0 / $ota_gain + $ratio / $ota_gain)}]
        set pass_share [expr {$ratio / (1 + (1 + $ratio) / $ota_gain)}]
        set sum 0.0
        for {set slot 0} {$slot < 26} {incr slot} {
            set sum [expr {$sum + $pass_share * pow($keep, 25 - $slot)}]
        }
        set ratio [expr {$ratio * $target / $sum}]
    }
    set cs_ci_netlist [expr {double([lindex $sampling 0]) * [lindex $sampling 1] * [lindex $sampling 2] /
                            ([lindex $integrating 0] * [lindex $integrating 1] * [lindex $integrating 2])}]

    lappend params real VDD $vdd real VCM 0.3 real C0 $c0 real CM 100e-15 real CP $cp real TRIM_STEP $trim_step \
        real CS_OVER_CI $ratio real OTA_GAIN $ota_gain real RESIDUAL $residual
    foreach side {p n} {
        set upper [string toupper $side]
        lappend params real CF_$upper [dict get $amp $side cf] real CINJ_$upper [dict get $amp $side cinj] \
            real LOOP_GAIN_$upper [dict get $amp $side loop] real LOOP_PHASE_$upper [dict get $amp $side phase] \
            real OFFSET_$upper [dict get $amp $side offset] real NOISE_$upper [dict get $amp $side noise] \
            int TRIM${upper}_CODE [dict get $amp $side trim]
    }
    write_params [file join $dir model_params.svh] $title $params

    # Report the block figures
    foreach side {p n} {
        puts "cf_eff_ff_$side = [format %.3f [expr {[dict get $amp $side cf] * 1e15}]]"
        puts "cinj_eff_ff_$side = [format %.3f [expr {[dict get $amp $side cinj] * 1e15}]]"
        puts "loop_gain_$side = [format %.3f [dict get $amp $side loop]]"
        puts "offset_uv_$side = [format %.2f [expr {[dict get $amp $side offset] * 1e6}]]"
        puts "en_nv_$side = [format %.3f [expr {[dict get $amp $side en] * 1e9}]]"
        puts "noise_sampled_uv_$side = [format %.3f [expr {[dict get $amp $side noise] * 1e6}]]"
    }
    puts "cs_over_ci = [format %.5f $ratio]"
    puts "cs_over_ci_netlist = [format %.5f $cs_ci_netlist]"
    puts "ota_gain_db = [format %.2f [expr {20 * log10($ota_gain)}]]"
    puts "demod_residual_lsb = [format %.4f [expr {$residual / (1.2 / 1024)}]]"
    puts "progress: trim codes [dict get $amp p trim] (P) and [dict get $amp n trim] (N) from the offsets in reset"

    set figures [run_model {}]
    foreach name {gain_lsb_per_fc inl_lsb resolution_vm dnl_lsb} {
        if {$name ni $figures} {
            error "the model printed no $name"
        }
    }
    puts "progress: resolution_vm is an estimate from .noise: the sense amplifiers' output noise integrated\
        from 7.5 kHz to 100 MHz, drawn anew at every CLK"
}

if {[catch {model::main} message]} {
    puts stderr "model: $message"
    exit 1
}
