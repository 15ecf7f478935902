# Sense amplifier core layout

# Coordinates are in um, converted to Magic's internal grid of 5 nm
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Square pads with a cut between two layers, centred on (x, y)
# The pads are long in y (v) or in x (h), for the wider enclosure on two sides
proc via1 {x y {long v}} {
    if {$long eq "v"} {set dx 0.13; set dy 0.16} else {set dx 0.16; set dy 0.13}
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Wires of a given width along one axis
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Move the instance just generated so that the centre of its bounding box, which is the
# generator's origin, lands on (x, y); returns its half width and half height in um
proc centre_on {x y} {
    lassign [select bbox] x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    set half_width [expr {($x2 - $x1) / 400.0}]
    set half_height [expr {($y2 - $y1) / 400.0}]
    move to [grid [expr {$x - $half_width}]]i [grid [expr {$y - $half_height}]]i
    select clear
    return [list $half_width $half_height]
}

# Place a transistor from the kit's generator, centred on (x, y), inside its own guard ring.
# Returns the centres of its terminals: s, d, gate contact above (gt) and below (gb), and
# the ring's outer edges.
proc mos {name type w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1 \
        viagb 100 viagt 100 viagl 0 viagr 0
    lassign [centre_on $x $y] half_width half_height
    if {[string match p* $type]} {set gate_offset 0.32} else {set gate_offset 0.275}
    set terminal [expr {$l / 2.0 + 0.145}]

    # Widen the gate contacts' metal1 to its minimum area
    set top_y [expr {$y + $w / 2.0 + $gate_offset}]
    set bottom_y [expr {$y - $w / 2.0 - $gate_offset}]
    set half [expr {max($l / 2.0, 0.19)}]
    rect metal1 [expr {$x - $half}] [expr {$top_y - 0.115}] [expr {$x + $half}] [expr {$top_y + 0.115}]
    rect metal1 [expr {$x - $half}] [expr {$bottom_y - 0.115}] [expr {$x + $half}] [expr {$bottom_y + 0.115}]
    return [dict create \
        s [list [expr {$x - $terminal}] $y] \
        d [list [expr {$x + $terminal}] $y] \
        gt [list $x [expr {$y + $w / 2.0 + $gate_offset}]] \
        gb [list $x [expr {$y - $w / 2.0 - $gate_offset}]] \
        ring_top [expr {$y + $half_height}] ring_bottom [expr {$y - $half_height}] \
        left [expr {$x - $half_width}] right [expr {$x + $half_width}]]
}

# Place one square MIM unit centred on (x, y). The generator puts the top plate's metal4 left
# of centre and brings the bottom plate up to a metal4 strip on the right edge.
proc mim {name w x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    lassign [centre_on $x $y] half_width half_height
    return [dict create top [list [expr {$x - 0.73}] $y] bottom [list [expr {$x + 3.095}] $y] \
        left [expr {$x - $half_width}] right [expr {$x + $half_width}] \
        low [expr {$y - $half_height}] high [expr {$y + $half_height}]]
}

# Ports are labelled on a small patch of metal in the top cell, so the label stays on metal
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc start_cell {name} {
    load $name -silent
    select top cell
    units internal
    snap internal
}

proc finish_cell {name} {
    select top cell
    port renumber
    save $name
    writeall force
}

# ---- inject: Cinj and the plate switches ----
proc draw_inject {} {
    start_cell inject

    # Place the switches in a row, nfets left, pfets right
    set mni [mos mni nfet_01v8 0.42 0.15 0 0]
    set mnc [mos mnc nfet_01v8 0.42 0.15 3 0]
    set mpi [mos mpi pfet_01v8 0.84 0.15 6.5 0]
    set mpc [mos mpc pfet_01v8 0.84 0.15 9.5 0]

    # Join the pfets' wells, which are both on VDD
    rect nwell [dict get $mpi left] [dict get $mpi ring_bottom] [dict get $mpc right] [dict get $mpi ring_top]

    # Rails on metal1: VSS under the row, VDD above it
    set vss_y -4.0
    set vdd_y 5.2
    hwire metal1 $vss_y -1.5 11 0.6
    hwire metal1 $vdd_y -1.5 11 0.6
    foreach dev [list $mni $mnc] {
        set x [expr {[dict get $dev left] + 0.4}]
        vwire metal1 $x [expr {[dict get $dev ring_bottom] + 0.3}] $vss_y 0.3
    }
    foreach dev [list $mpi $mpc] {
        set x [expr {[dict get $dev left] + 0.4}]
        vwire metal1 $x [expr {[dict get $dev ring_top] - 0.3}] $vdd_y 0.3
    }

    # Gates: metal2 down to metal3 tracks
    set injon_y -2.4
    set injonb_y -3.2
    foreach {dev net_y} [list $mni $injon_y $mpc $injon_y $mnc $injonb_y $mpi $injonb_y] {
        lassign [dict get $dev gb] x y
        via1 $x $y h
        vwire metal2 $x $y $net_y 0.14
        via2 $x $net_y
    }
    hwire metal3 $injon_y -1.5 11 0.5
    hwire metal3 $injonb_y -1.5 11 0.5

    # Sources and drains: metal2 up to metal3 tracks
    set plate_y 2.6
    set vinj_y 3.4
    set vcm_y 4.2
    foreach {dev terminal net_y} [list $mni s $vinj_y $mpi s $vinj_y $mnc s $vcm_y $mpc s $vcm_y \
            $mni d $plate_y $mnc d $plate_y $mpi d $plate_y $mpc d $plate_y] {
        lassign [dict get $dev $terminal] x y
        via1 $x $y
        vwire metal2 $x $y $net_y 0.14
        via2 $x $net_y
    }
    hwire metal3 $plate_y -1.5 11 0.5
    hwire metal3 $vinj_y -1.5 11 0.5
    hwire metal3 $vcm_y -1.5 11 0.5

    # Cinj in the middle of a ring of dummy units. Each dummy's plates are shorted by one metal4
    # sheet over both of its metal4 shapes, so LVS drops it.
    set pitch_x 9.0
    set pitch_y 7.0
    set base_y 10.5
    set sens {}
    set plate {}
    for {set row 0} {$row < 3} {incr row} {
        for {set col 0} {$col < 3} {incr col} {
            set x [expr {($col - 1) * $pitch_x + 4.5}]
            set y [expr {$base_y + $row * $pitch_y}]
            set unit [mim "cu${row}${col}" 4.85 $x $y]
            if {$row == 1 && $col == 1} {
                set sens $unit
            } else {
                rect metal4 [expr {$x - 2.96}] [expr {$y - 2.565}] [expr {$x + 3.335}] [expr {$y + 2.565}]
            }
        }
    }

    # Plate: the bottom plate's strip down to its track
    lassign [dict get $sens bottom] bx by
    set gap_x [expr {[dict get $sens right] + 1.34}]
    hwire metal4 $by $bx $gap_x 0.4
    vwire metal4 $gap_x $by $plate_y 0.4
    via3 $gap_x $plate_y

    # Labels
    lassign [dict get $sens top] tx ty
    port_label SENS metal4 $tx $ty
    port_label VINJ metal3 -1.2 $vinj_y
    port_label VCM metal3 -1.2 $vcm_y
    port_label INJON metal3 -1.2 $injon_y
    port_label INJONB metal3 -1.2 $injonb_y
    port_label VSS metal1 -1.2 $vss_y
    port_label VDD metal1 -1.2 $vdd_y

    finish_cell inject
}

# Draw every leaf into the build folder
set out build/layout
file delete -force $out
file mkdir $out
cd $out
draw_inject
foreach cell {inject} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "progress: $cell drawn, Magic DRC count $count"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 1]"
    }
}
quit -noprompt
