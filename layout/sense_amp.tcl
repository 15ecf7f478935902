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

# Place one more instance of a cell already loaded, with its origin on (x, y)
proc place_cell {cell x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    select clear
}

# Contact from a standard cell's li1 pin up to a metal2 pad
proc li_via {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Vertical metal3 spines, one a net, beside a block of rows
proc spine_reach {net y} {
    if {![dict exists $::spine_low $net] || $y < [dict get $::spine_low $net]} {
        dict set ::spine_low $net $y
    }
    if {![dict exists $::spine_high $net] || $y > [dict get $::spine_high $net]} {
        dict set ::spine_high $net $y
    }
}

proc draw_spines {} {
    dict for {net x} $::spine_x {
        if {[dict exists $::spine_low $net]} {
            vwire metal3 $x [expr {[dict get $::spine_low $net] - 0.3}] [expr {[dict get $::spine_high $net] + 0.3}] 0.44
        }
    }
}

# Bring a row's terminals out to the spines on its left. Each terminal is {x y net kind dir}, with
# kind v, h (a metal1 terminal and the shape of its via) or li (a standard cell pin). Terminals that
# go up get tracks above top in order of x, those that go down get tracks below bottom, so no jog
# crosses a track. Returns the highest and lowest track.
proc tracks_to_spines {terminals top bottom} {
    set pitch 0.6
    set up [lsort -real -index 0 [lsearch -all -inline -index 4 $terminals up]]
    set down [lsort -real -index 0 [lsearch -all -inline -index 4 $terminals down]]
    set high $top
    set low $bottom
    set index 0
    foreach terminal $up {
        incr index
        lassign $terminal x y net kind
        set track [expr {$top + $index * $pitch}]
        track_to_spine $x $y $net $kind $track
        set high $track
    }
    set index 0
    foreach terminal $down {
        incr index
        lassign $terminal x y net kind
        set track [expr {$bottom - $index * $pitch}]
        track_to_spine $x $y $net $kind $track
        set low $track
    }
    return [list $high $low]
}

proc track_to_spine {x y net kind track} {
    if {$kind eq "li"} {li_via $x $y} else {via1 $x $y $kind}
    vwire metal2 $x $y $track 0.14
    set spine [dict get $::spine_x $net]
    hwire metal2 $track $x $spine 0.14
    via2 $spine $track
    spine_reach $net $track
}

# Ports are labelled on a small patch of metal in the top cell, so the label stays on metal
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Column of square MIM units whose plates the generator joins, centred on (x, y); returns the
# x of the top plate and of the bottom plate's strip, and the centre of the lowest unit.
# The generator clips a unit to 30 um, so wmax and lmax are raised to the unit's size.
proc mim_column {name w count x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w wmax $w lmax $w \
        nx 1 ny $count tconnect 1 bconnect 1
    lassign [centre_on $x $y] half_width half_height
    set low [expr {$y - $half_height}]
    return [dict create top_x [expr {$x - 0.73}] bottom_x [expr {$x + $w / 2.0 + 0.67}] \
        unit_y [expr {$low + $w / 2.0 + 0.2}] low $low high [expr {$y + $half_height}] \
        left [expr {$x - $half_width}] right [expr {$x + $half_width}]]
}

# Poly resistor from the kit's generator centred on (x, y); returns its two terminals
proc poly_res {name l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l
    lassign [centre_on $x $y] half_width half_height
    set end [expr {$l / 2.0 + 1.0}]
    return [dict create a [list $x [expr {$y + $end}]] b [list $x [expr {$y - $end}]] \
        top [expr {$y + $half_height}] bottom [expr {$y - $half_height}] \
        left [expr {$x - $half_width}] right [expr {$x + $half_width}]]
}

# Contact bar on an n-well: n tap, local interconnect and metal1, vertical, centred on x
proc ntap_bar {x y1 y2} {
    rect nsubdiff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect locali [expr {$x - 0.17}] [expr {$y1 + 0.2}] [expr {$x + 0.17}] [expr {$y2 - 0.2}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect metal1 [expr {$x - 0.17}] [expr {$y1 + 0.2}] [expr {$x + 0.17}] [expr {$y2 - 0.2}]
}

# Ring of p taps on the substrate through the centre line of the box, with metal1 over it
proc ptap_ring {x1 y1 x2 y2} {
    set sides [list [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
        [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a1 b1 a2 b2
        foreach layer {psubdiff psubdiffcont locali viali metal1} \
                half {0.25 0.085 0.17 0.085 0.17} end {0.25 0.0 0.08 0.0 0.08} {
            set grow [expr {$half + $end}]
            rect $layer [expr {$a1 - $grow}] [expr {$b1 - $grow}] [expr {$a2 + $grow}] [expr {$b2 + $grow}]
        }
    }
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

    # Join the dummies' bottom plates on metal3 and take them to VSS, so no node is left with
    # only capacitors on it, which fails the operating point
    foreach jumper {{0 0 0 1} {0 1 0 2} {2 0 2 1} {2 1 2 2} {0 0 1 0} {1 0 2 0} {0 2 1 2} {1 2 2 2}} {
        lassign $jumper row1 col1 row2 col2
        set xa [expr {($col1 - 1) * $pitch_x + 4.5}]
        set ya [expr {$base_y + $row1 * $pitch_y}]
        set xb [expr {($col2 - 1) * $pitch_x + 4.5}]
        set yb [expr {$base_y + $row2 * $pitch_y}]
        if {$ya == $yb} {hwire metal3 $ya $xa $xb 1.0} else {vwire metal3 $xa $ya $yb 1.0}
    }
    set drop_x [expr {4.5 - $pitch_x}]
    vwire metal4 $drop_x $base_y $vss_y 0.4
    via3 $drop_x $vss_y
    via2 $drop_x $vss_y
    via1 $drop_x $vss_y
    hwire metal1 $vss_y $drop_x -1.5 0.6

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

# ---- tia: the sense amplifier's op-amp ----

# Each net has a metal4 spine left of the devices, and each row's tracks run on metal3 to the spines
set tia_nets {OUT VDD RST IB VSS VCM SENS GATE TAIL TRIMA TRIMB CASA NB CASB NZ NR PSEUDO PSEUDO1 PSEUDO2}
set tia_ports {VDD VSS IB VCM SENS GATE OUT RST TRIMA TRIMB}
set tia_axis 126.0
set tia_track_pitch 1.0
set tia_quiet {TRIMA TRIMB SENS}
# The pseudo-resistor's inner nodes join their up and down tracks at short spines just left of
# the pseudo-resistor row, not at the rail of spines. Tracks run from the rail beside SENS's
# across the row's width put about 11 fF from SENS to these nodes, in parallel with Cf.
set tia_local_x {PSEUDO1 8.8 PSEUDO 7.5 PSEUDO2 6.2}

proc spine_x {net} {
    if {[dict exists $::tia_local_x $net]} {return [dict get $::tia_local_x $net]}
    return [expr {-1.5 - 1.3 * [lsearch -exact $::tia_nets $net]}]
}

# Run a metal3 track from the net's spine to x_end
proc track {net y x_end} {
    set x [spine_x $net]
    hwire metal3 $y $x $x_end [expr {$net in $::tia_quiet ? 0.3 : 0.5}]
    via3 $x $y
    lappend ::tia_spine($net) $y
}

# Place a transistor and list its terminals. Source, drain and body go up to the row's upper
# tracks and the gate down to its lower ones. The body via sits at the left end of the ring's
# top metal1, 0.265 um inside the well edge, where it clears the source's wire.
proc tia_mos {name type w l x y nets} {
    lassign $nets s d g b
    set dev [mos $name $type $w $l $x $y]
    set top [dict get $dev ring_top]
    set terms [list \
        [list $s {*}[dict get $dev s] up] \
        [list $d {*}[dict get $dev d] up] \
        [list $b [expr {[dict get $dev left] + 0.3}] [expr {$top - 0.265}] up] \
        [list $g {*}[dict get $dev gb] down]]
    return [dict create terms $terms top $top bottom [dict get $dev ring_bottom] \
        left [dict get $dev left] right [dict get $dev right]]
}

# Place an nfet in a deep n-well, so that its own p-well can sit on a signal. The n-well ring
# around the hole is tied to well_net.
proc tia_isolated_nfet {name w l x y nets well_net} {
    set dev [tia_mos $name nfet_01v8 $w $l $x $y $nets]
    set hole [list [expr {[dict get $dev left] - 0.6}] [expr {[dict get $dev bottom] - 0.6}] \
        [expr {[dict get $dev right] + 0.6}] [expr {[dict get $dev top] + 0.6}]]
    lassign $hole x1 y1 x2 y2
    rect dnwell [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]
    rect nwell [expr {$x1 - 1.9}] [expr {$y1 - 1.9}] [expr {$x2 + 1.9}] [expr {$y2 + 1.9}]
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    erase nwell

    # Tap the ring on its left side
    set bar_x [expr {$x1 - 0.95}]
    ntap_bar $bar_x $y1 $y2
    dict lappend dev terms [list $well_net $bar_x [expr {$y2 - 0.5}] up]
    dict set dev top [expr {$y2 + 1.9}]
    dict set dev bottom [expr {$y1 - 1.9}]
    dict set dev left [expr {$x1 - 1.9}]
    dict set dev right [expr {$x2 + 1.9}]
    return $dev
}

# Place the zero resistor, one end up and one down
proc tia_res {name l x y nets} {
    lassign $nets a b
    set dev [poly_res $name $l $x $y]
    dict set dev terms [list [list $a {*}[dict get $dev a] up] [list $b {*}[dict get $dev b] down]]
    return $dev
}

# Estimate the half width and half height of a row's entry before it is drawn
proc tia_extent {entry} {
    lassign $entry kind name type w l
    switch $kind {
        mos {return [list [expr {$l / 2.0 + 0.98}] [expr {max($w, 0.6) / 2.0 + 1.2}]]}
        iso {return [list [expr {$l / 2.0 + 0.98 + 2.5}] [expr {$w / 2.0 + 1.05 + 2.5}]]}
        res {return [list 1.0 [expr {$l / 2.0 + 3.0}]]}
    }
}

# List the gate nets of a row's entries, in order of first use
proc tia_down_nets {entries} {
    set nets {}
    foreach entry $entries {
        if {[string is double $entry]} continue
        set terminals [lindex $entry 5]
        if {[lindex $entry 0] eq "res"} {set net [lindex $terminals 1]} else {set net [lindex $terminals 2]}
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Put TRIMA first and TRIMB last in a row's track list. Side by side, the two first-stage outputs
# were coupled by about 120 fF.
proc separate {nets} {
    if {"TRIMA" in $nets && "TRIMB" in $nets} {
        set rest [lsearch -all -inline -not -regexp $nets {^TRIM[AB]$}]
        set nets [concat TRIMA $rest TRIMB]
    }
    return $nets
}

# Return the offsets of a row's tracks from the first. The quiet nets get narrow tracks with twice
# the pitch: the first-stage outputs, whose wiring costs phase margin in the reset loop, and SENS,
# whose coupling to its neighbours adds to Cf.
proc track_offsets {nets} {
    set offsets {}
    set offset 0.0
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            set quiet [expr {$net in $::tia_quiet || $previous in $::tia_quiet}]
            set offset [expr {$offset + ($quiet ? 2.0 : 1.0) * $::tia_track_pitch}]
        }
        lappend offsets $offset
        set previous $net
    }
    return $offsets
}

# Place a row of entries centred on the axis above the level floor and route it to its tracks.
# An entry is {mos name type w l nets}, {iso name type w l nets well_net} or
# {res name type w l nets}, and a bare number adds space. Returns the floor above the row.
# The row is centred on the pair's axis unless another axis is given.
proc tia_row {entries floor {gap 0.4} {well ""} {axis ""}} {
    set down [separate [tia_down_nets $entries]]

    # Size the row
    set width 0.0
    set half_height 0.0
    set count 0
    foreach entry $entries {
        if {[string is double $entry]} {
            set width [expr {$width + $entry}]
            continue
        }
        lassign [tia_extent $entry] entry_width entry_height
        set width [expr {$width + 2 * $entry_width + ($count > 0 ? $gap : 0)}]
        set half_height [expr {max($half_height, $entry_height)}]
        incr count
    }
    set span [expr {[lindex [track_offsets $down] end] + $::tia_track_pitch}]
    set y [expr {$floor + 1.3 + $span + $half_height}]

    # Place the entries
    if {$axis eq ""} {set axis $::tia_axis}
    set x [expr {$axis - $width / 2.0}]
    set devices {}
    set first 1
    foreach entry $entries {
        if {[string is double $entry]} {
            set x [expr {$x + $entry}]
            continue
        }
        if {!$first} {set x [expr {$x + $gap}]}
        set first 0
        lassign [tia_extent $entry] entry_width entry_height
        lassign $entry kind name type w l nets well_net
        set centre [expr {$x + $entry_width}]
        switch $kind {
            mos {lappend devices [tia_mos $name $type $w $l $centre $y $nets]}
            iso {lappend devices [tia_isolated_nfet $name $w $l $centre $y $nets $well_net]}
            res {lappend devices [tia_res $name $l $centre $y $nets]}
        }
        set x [expr {$x + 2 * $entry_width}]
    }

    # Join the n-wells of neighbouring pfets whose body is on the well net
    set top -1e9
    set bottom 1e9
    foreach dev $devices {
        set top [expr {max($top, [dict get $dev top])}]
        set bottom [expr {min($bottom, [dict get $dev bottom])}]
    }
    set run {}
    foreach entry [lsearch -all -inline -not -regexp $entries {^[0-9.]+$}] dev $devices {
        lassign $entry kind name type w l nets
        if {$well ne "" && [string match pfet* $type] && [lindex $nets 3] eq $well} {
            lappend run $dev
            continue
        }
        if {[llength $run] > 1} {
            rect nwell [dict get [lindex $run 0] left] [dict get [lindex $run 0] bottom] \
                [dict get [lindex $run end] right] [dict get [lindex $run 0] top]
        }
        set run {}
    }
    if {[llength $run] > 1} {
        rect nwell [dict get [lindex $run 0] left] [dict get [lindex $run 0] bottom] \
            [dict get [lindex $run end] right] [dict get [lindex $run 0] top]
    }

    # Assign tracks
    set up {}
    foreach dev $devices {
        foreach term [dict get $dev terms] {
            lassign $term net tx ty dir
            if {$dir eq "up" && $net ni $up} {lappend up $net}
        }
    }
    set up [separate $up]
    set track_y [dict create]
    foreach net $up offset [track_offsets $up] {
        dict set track_y up$net [expr {$top + 0.9 + $offset}]
    }
    foreach net $down offset [track_offsets $down] {
        dict set track_y down$net [expr {$bottom - 0.9 - $offset}]
    }

    # Take the terminals to their tracks
    set x_end [dict create]
    set pads [dict create]
    foreach dev $devices {
        foreach term [dict get $dev terms] {
            lassign $term net tx ty dir
            set key $dir$net
            set track_at [dict get $track_y $key]
            via1 $tx $ty [expr {$dir eq "up" ? "v" : "h"}]
            vwire metal2 $tx $ty $track_at 0.14
            via2 $tx $track_at
            if {![dict exists $x_end $key] || [dict get $x_end $key] < $tx} {dict set x_end $key $tx}
            dict lappend pads $key $tx
        }
    }
    dict for {key track_at} $track_y {
        set net [string range $key [expr {[string match up* $key] ? 2 : 4}] end]
        track $net $track_at [dict get $x_end $key]
    }

    # Fill metal2 between pads of one track that are closer than the metal2 spacing allows
    dict for {key track_at} $track_y {
        set xs [lsort -real [dict get $pads $key]]
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            if {$x2 - $x1 < 0.6} {hwire metal2 $track_at $x1 $x2 0.44}
        }
    }
    return [expr {$top + 0.9 + [lindex [track_offsets $up] end]}]
}

# Make a dummy entry with every terminal on one net
proc dummy {name type w l net} {
    return [list mos $name $type $w $l [list $net $net $net $net]]
}

proc draw_tia {} {
    start_cell tia
    array unset ::tia_spine

    # Place the sinks in five rows mirrored about the axis, dummies at the ends, the bias diode
    # and spare dummies in the middle: 20 units a side, since the trim DAC's standing current
    # takes the rest of the load current (R27)
    set floor 0.0
    set sink {nfet_01v8 3 20}
    set a 0
    set b 0
    foreach middle {D D MND D D} row {0 1 2 3 4} {
        set entries {}
        for {set col 0} {$col < 11} {incr col} {
            if {$col == 0 || $col == 10} {
                set side D
            } elseif {$col == 5} {
                set side $middle
            } elseif {($col < 5 && $col % 2 == 1) || ($col > 5 && $col % 2 == 0)} {
                set side A
            } else {
                set side B
            }
            switch $side {
                A {lappend entries [list mos msa[incr a] {*}$sink {VSS TRIMA NB VSS}]}
                B {lappend entries [list mos msb[incr b] {*}$sink {VSS TRIMB NB VSS}]}
                MND {lappend entries [list mos mnd {*}$sink {VSS NB NB VSS}]}
                D {lappend entries [dummy msd$row$col {*}$sink VSS]}
            }
        }
        set floor [tia_row $entries $floor]
    }

    # Interdigitate the first-stage loads and the second stage, with dummies at the ends
    set load {nfet_01v8 4 4}
    set entries [list [dummy mld0 {*}$load VSS]]
    set count 0
    foreach unit {5 3 4 5 3 5 4 5 3 4 5} {
        switch $unit {
            3 {set nets {VSS TRIMA TRIMA VSS}}
            4 {set nets {VSS TRIMB TRIMA VSS}}
            5 {set nets {VSS OUT TRIMB VSS}}
        }
        lappend entries [list mos m${unit}_[incr count] {*}$load $nets]
    }
    lappend entries [dummy mld1 {*}$load VSS]
    set floor [tia_row $entries $floor]

    # Mirror the cascodes about the axis, each in its own well on its source, dummies at the ends
    set cascode {pfet_01v8 10 0.5}
    set entries [list [dummy mcd0 {*}$cascode VDD]]
    set count 0
    foreach side {1 2 2 1 1 2 2 1} {
        if {$side == 1} {set nets {CASA TRIMA VSS CASA}} else {set nets {CASB TRIMB VSS CASB}}
        lappend entries [list mos mc${side}_[incr count] {*}$cascode $nets]
    }
    lappend entries [dummy mcd1 {*}$cascode VDD]
    set floor [tia_row $entries $floor 1.6]

    # Draw the input pair in two ABBA rows, the second the complement of the first, dummies at the ends
    set pair {pfet_01v8 10 1}
    set count 0
    set ring_low [expr {$floor + 1.0}]
    set floor [expr {$floor + 2.5}]
    foreach order {{A B B A A B B A A B B A A B} {B A A B B A A B B A A B B A}} row {0 1} {
        set entries [list [dummy mpd${row}0 {*}$pair TAIL]]
        foreach side $order {
            if {$side eq "A"} {set nets {TAIL CASA GATE TAIL}} else {set nets {TAIL CASB VCM TAIL}}
            lappend entries [list mos mp[string tolower $side][incr count] {*}$pair $nets]
        }
        lappend entries [dummy mpd${row}1 {*}$pair TAIL]
        set floor [tia_row $entries $floor 0.4 TAIL]
    }

    # Ring the pair with p taps on VSS
    set ring_high [expr {$floor + 1.2}]
    set half_width [expr {(16 * 2.96 + 15 * 0.4) / 2.0 + 1.5}]
    ptap_ring [expr {$::tia_axis - $half_width}] $ring_low [expr {$::tia_axis + $half_width}] $ring_high
    set x [spine_x VSS]
    hwire metal1 $ring_low $x [expr {$::tia_axis - $half_width}] 0.34
    via1 $x $ring_low
    via2 $x $ring_low
    via3 $x $ring_low
    lappend ::tia_spine(VSS) $ring_low
    set floor [expr {$ring_high + 1.2}]

    # Place the tail, bias and second-stage source in two rows beside the pair, dummies at the ends
    set source {pfet_01v8 20 4}
    set count 0
    foreach middle {{MB M6 M6 MB} {M6 MBN M6 M6}} row {0 1} {
        set entries [list [dummy mtd${row}0 {*}$source VDD]]
        set units [concat [lrepeat 12 MT] $middle [lrepeat 12 MT]]
        foreach unit $units {
            switch $unit {
                MT {set nets {VDD TAIL IB VDD}}
                MB {set nets {VDD IB IB VDD}}
                M6 {set nets {VDD OUT IB VDD}}
                MBN {set nets {VDD NB IB VDD}}
            }
            lappend entries [list mos [string tolower $unit]_[incr count] {*}$source $nets]
        }
        lappend entries [dummy mtd${row}1 {*}$source VDD]
        set floor [tia_row $entries $floor 0.4 VDD]
    }

    # Place the pseudo-resistor in a well on OUT, the reset switch in a deep n-well, the Miller
    # switch and the zero resistor, near the spines to keep SENS short
    set floor [expr {$floor + 2.0}]
    set pseudo {pfet_01v8 0.42 2}
    set entries [list \
        [list mos mp1 {*}$pseudo {OUT PSEUDO1 OUT OUT}] \
        [list mos mp2 {*}$pseudo {PSEUDO1 PSEUDO PSEUDO1 OUT}] \
        [list mos mp3 {*}$pseudo {SENS PSEUDO2 SENS OUT}] \
        [list mos mp4 {*}$pseudo {PSEUDO2 PSEUDO PSEUDO2 OUT}] \
        6.0 \
        [list iso mr nfet_01v8 1 0.15 {SENS OUT RST OUT} VDD] \
        6.0 \
        [list mos ms nfet_01v8 4 0.15 {OUT NR RST VSS}] \
        4.0 \
        [list res rz res 0.35 7.5 {NZ TRIMB}]]
    set floor [tia_row $entries $floor 0.4 OUT 32.0]
    draw_tia_caps [expr {$floor + 2.0}]

    # Draw the spines and label the ports
    foreach net $::tia_nets {
        if {![info exists ::tia_spine($net)]} continue
        set ys [lsort -real $::tia_spine($net)]
        set top [expr {[lindex $ys end] + 1.5}]
        vwire metal4 [spine_x $net] [lindex $ys 0] $top 0.5
        if {$net in $::tia_ports} {port_label $net metal4 [spine_x $net] $top}
    }

    finish_cell tia
}

# Draw Cf in a ring of dummy units, and the Miller and reset Miller capacitors in columns of two
# units right of it
proc draw_tia_caps {floor} {
    set unit 37.0
    set low [expr {$floor + 2.2 + 5 * $::tia_track_pitch}]
    set track_y [dict create]
    set i 0
    foreach net {OUT NZ NR VSS SENS} {
        dict set track_y $net [expr {$low - 1.9 - $i * $::tia_track_pitch}]
        incr i
    }
    set x_end [dict create NZ 0 OUT 0 NR 0 SENS 0 VSS 0]

    # Place Cf as the middle row's two inner units, the others dummies with plates shorted by metal4
    set cf_x0 [expr {$::tia_axis - 122.0 + 5.4}]
    set cf_y0 [expr {$low + 4.0}]
    set units {}
    for {set row 0} {$row < 3} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            set x [expr {$cf_x0 + $col * 9.0}]
            set y [expr {$cf_y0 + $row * 7.0}]
            set cap [mim "cf${row}${col}" 4.85 $x $y]
            if {$row == 1 && ($col == 1 || $col == 2)} {
                lappend units $cap
            } else {
                rect metal4 [expr {$x - 2.96}] [expr {$y - 2.565}] [expr {$x + 3.335}] [expr {$y + 2.565}]
            }
        }
    }

    # Take the top plates down to a wire left of the array and the bottom plates up to one right of it
    set row_y [expr {$cf_y0 + 7.0}]
    set left_x [expr {$cf_x0 - 3.355 - 1.0}]
    set right_x [expr {$cf_x0 + 27.0 + 3.355 + 1.0}]
    foreach cap $units {
        lassign [dict get $cap top] tx ty
        vwire metal4 $tx $ty [expr {$ty - 3.5}] 0.4
        lassign [dict get $cap bottom] bx by
        vwire metal4 $bx $by [expr {$by + 3.5}] 0.4
    }
    hwire metal4 [expr {$row_y - 3.5}] $left_x [lindex [dict get [lindex $units end] top] 0] 0.4
    hwire metal4 [expr {$row_y + 3.5}] [lindex [dict get [lindex $units 0] bottom] 0] $right_x 0.4
    foreach net {SENS OUT} x [list $left_x $right_x] from [list [expr {$row_y - 3.5}] [expr {$row_y + 3.5}]] {
        set ty [dict get $track_y $net]
        vwire metal4 $x $from $ty 0.4
        via3 $x $ty
        dict set x_end $net [expr {max([dict get $x_end $net], $x)}]
    }

    # Place the columns
    set pitch [expr {$unit + 1.86 + 3.0}]
    set x0 [expr {$right_x + 3.0 + $unit / 2.0 + 0.93}]
    set y [expr {$low + $unit + 1.0}]
    foreach name {cc0 cc1 cr0 cr1 cr2 cr3 cr4 cr5} column {0 1 2 3 4 5 6 7} {
        set x [expr {$x0 + $column * $pitch}]
        set cap [mim_column $name $unit 2 $x $y]
        set bottom_net [expr {[string match cc* $name] ? "OUT" : "NR"}]
        foreach net [list NZ $bottom_net] key {top_x bottom_x} width {1.0 0.48} {
            set tx [dict get $cap $key]
            set ty [dict get $track_y $net]
            vwire metal4 $tx [dict get $cap unit_y] $ty $width
            via3 $tx $ty
            dict set x_end $net [expr {max([dict get $x_end $net], $tx)}]
        }
    }

    # Join the dummies on metal3 and take them to VSS. A floating dummy leaves a node with only
    # capacitors in the extracted netlist, and the operating point then fails.
    set jumpers {{0 0 0 1} {0 1 0 2} {0 2 0 3} {2 0 2 1} {2 1 2 2} {2 2 2 3}
        {0 0 1 0} {1 0 2 0} {0 3 1 3} {1 3 2 3}}
    foreach jumper $jumpers {
        lassign $jumper row1 col1 row2 col2
        set xa [expr {$cf_x0 + $col1 * 9.0}]
        set ya [expr {$cf_y0 + $row1 * 7.0}]
        set xb [expr {$cf_x0 + $col2 * 9.0}]
        set yb [expr {$cf_y0 + $row2 * 7.0}]
        if {$ya == $yb} {hwire metal3 $ya $xa $xb 1.0} else {vwire metal3 $xa $ya $yb 1.0}
    }
    set x [expr {$cf_x0 + 9.0}]
    set ty [dict get $track_y VSS]
    vwire metal4 $x $cf_y0 $ty 0.4
    via3 $x $ty
    dict set x_end VSS $x

    dict for {net ty} $track_y {
        track $net $ty [dict get $x_end $net]
    }
}

# ---- trim_dac: unit array, gm replica, divider and decoder ----

# Nets carried by the metal3 buses over each column of the unit array
set array_nets {UG RB RMID VDD SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 MID1 MID2 MID3 MID4 MID5 MID6 MID7
    BIT0 BIT1 BIT2 BIT3 BMID0 BMID1 BMID2 BMID3}

proc array_bus_x {column_x net} {
    return [expr {$column_x + 1.0 + [lsearch -exact $::array_nets $net] * 0.72}]
}

# Long-device tile: one generated cell of two 0.5/20 fingers in series, terminals at -20.29, 0 and
# 20.29 um from its centre, ring metal1 at 1.035 um above and below
proc tile_terminal_to_ring {x y {side 1}} {
    via1 $x $y
    vwire metal2 $x $y [expr {$y + $side * 1.035}] 0.14
    via1 $x [expr {$y + $side * 1.035}]
}

proc tile_terminal_to_bus {x y track bus_x} {
    via1 $x $y
    vwire metal2 $x $y $track 0.14
    hwire metal2 $track $x $bus_x 0.14
    via2 $bus_x $track
}

proc tile_gates {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.64}] [expr {$x + 0.3}] [expr {$y - 0.41}]
}

proc tile_gate_to_bus {x y bus_x} {
    tile_gates $x $y
    via1 $bus_x [expr {$y - 0.525}] h
    via2 $bus_x [expr {$y - 0.525}]
}

# A unit or reference stack: source to the ring (VSS), drain and midpoint to their buses
proc wire_stack {x y drain middle gate} {
    tile_terminal_to_ring [expr {$x - 20.29}] $y
    tile_terminal_to_bus [expr {$x + 20.29}] $y [expr {$y + 0.5}] [array_bus_x $x $drain]
    tile_terminal_to_bus $x $y [expr {$y + 1.1}] [array_bus_x $x $middle]
    tile_gate_to_bus $x $y [array_bus_x $x $gate]
}

proc wire_dummy_stack {x y} {
    foreach dx {-20.29 0 20.29} {
        tile_terminal_to_ring [expr {$x + $dx}] $y
    }
    tile_gates $x $y
    via1 [expr {$x + 10}] [expr {$y - 0.525}] h
    vwire metal2 [expr {$x + 10}] [expr {$y - 0.525}] [expr {$y - 1.035}] 0.14
    via1 [expr {$x + 10}] [expr {$y - 1.035}]
}

# Labels of the 64 unit positions in the lower half of the array. Each block of eight holds every
# segment once and one binary unit; the upper half mirrors it through the centre.
proc unit_labels {} {
    set binary {BIT3 BIT2 BIT3 BIT1 BIT3 BIT2 BIT3 BIT0}
    set labels {}
    for {set block 0} {$block < 8} {incr block} {
        set group [list SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 [lindex $binary $block]]
        set shift [expr {(3 * $block) % 8}]
        lappend labels {*}[lrange $group $shift end] {*}[lrange $group 0 [expr {$shift - 1}]]
    }

    # Move the single BIT0 unit next to the reference block, the nearest it can be to the centre
    set bit0 [lsearch -exact $labels BIT0]
    set labels [lreplace $labels $bit0 $bit0 [lindex $labels 61]]
    return [lreplace $labels 61 61 BIT0]
}

# Place devices of one kind in a row from x, centred on y; returns their dicts
proc mos_row {names type w l x y} {
    set devices {}
    set half [expr {$l / 2.0 + 1.7}]
    foreach name $names {
        set x [expr {$x + $half}]
        lappend devices [mos $name $type $w $l $x $y]
        set x [expr {$x + $half + 0.4}]
    }
    return $devices
}

# Terminals of a placed device for tracks_to_spines. The ring goes up, the gate contact away from
# the source and drain, which go down with gt and up with gb.
proc mos_terminals {device source drain gate ring {gate_side gt}} {
    lassign [dict get $device s] sx sy
    lassign [dict get $device d] dx dy
    lassign [dict get $device $gate_side] gx gy
    set ring_x [expr {[dict get $device left] + 0.35}]
    set ring_y [expr {[dict get $device ring_top] - 0.265}]
    if {$gate_side eq "gt"} {
        set result [list [list $sx $sy $source v down] [list $dx $dy $drain v down] \
            [list $gx $gy $gate h up]]
    } else {
        set result [list [list $sx $sy $source v up] [list $dx $dy $drain v up] \
            [list $gx $gy $gate h down]]
    }
    lappend result [list $ring_x $ring_y $ring v up]
    return $result
}

# Join the rings' metal1 along a row, so that one ring terminal serves the row
proc join_rings {devices} {
    set first [lindex $devices 0]
    set last [lindex $devices end]
    set ring_y [expr {[dict get $first ring_top] - 0.265}]
    hwire metal1 $ring_y [expr {[dict get $first left] + 0.4}] [expr {[dict get $last right] - 0.4}] 0.23
}

proc join_wells {devices} {
    set first [lindex $devices 0]
    set last [lindex $devices end]
    rect nwell [dict get $first left] [dict get $first ring_bottom] [dict get $last right] [dict get $first ring_top]
}

proc draw_trim_dac {} {
    start_cell trim_dac
    set ::spine_x [dict create]
    set ::spine_low [dict create]
    set ::spine_high [dict create]

    # Set the spines, VSS leftmost so that the array's ground can reach it on metal1
    set spine_nets {VSS VDD UG RB RA RTAIL IB TAPH TAPL VREF RST TRIMA TRIMB
        SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 BIT0 BIT1 BIT2 BIT3 T6 T5 T4 T3 T2 T1 T0 T6B T5B T4B
        SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL1B SEL2B SEL3B SEL4B SEL5B SEL6B SEL7B
        AND54B OR54 D0 D1 D2 D3 D0B D1B D2B D3B}
    set channel_x 240.0
    set index 0
    foreach net $spine_nets {
        dict set ::spine_x $net [expr {$channel_x + $index * 0.8}]
        incr index
    }

    # Place the unit array. Columns 1 to 4 and rows 1 to 43 are real, with a ring of dummies round
    # them, and the filter chain takes rows 45 to 48.
    set pitch_x 43.0
    set pitch_y 3.0
    set labels [unit_labels]
    set tile ""
    for {set row 0} {$row <= 48} {incr row} {
        for {set column 0} {$column <= 5} {incr column} {
            if {$row > 44 && ($column == 0 || $column == 5)} continue
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            if {$tile eq ""} {
                box 0 0 0 0
                magic::gencell sky130::sky130_fd_pr__nfet_01v8 stack0 w 0.5 l 20 nf 2 guard 1 \
                    viagb 100 viagt 100 viagl 0 viagr 0
                set tile [instance list celldef stack0]
                centre_on $x $y
            } else {
                place_cell $tile $x $y
            }

            # Strap the ring to the row above and to the tile on the right
            if {$row < 48 && !($row == 44 && ($column == 0 || $column == 5))} {
                foreach side {-1 1} {
                    set edge [expr {$x + $side * 20.7}]
                    rect metal1 [expr {$edge - 0.135}] [expr {$y + 0.92}] [expr {$edge + 0.135}] [expr {$y + $pitch_y - 0.92}]
                }
            }
            set last_column [expr {$row > 44 ? 4 : 5}]
            if {$column < $last_column} {
                foreach side {-1 1} {
                    set ring_y [expr {$y + $side * 1.035}]
                    hwire metal1 $ring_y [expr {$x + 20.6}] [expr {$x + $pitch_x - 20.6}] 0.23
                }
            }

            set real_row [expr {$row - 1}]
            set real_column [expr {$column - 1}]
            if {$row >= 45} {
                # Filter chain with gates on VDD
                tile_gate_to_bus $x $y [array_bus_x $x VDD]
            } elseif {$row == 0 || $row == 44 || $column == 0 || $column == 5} {
                wire_dummy_stack $x $y
            } elseif {$real_row >= 16 && $real_row <= 26} {
                wire_stack $x $y RB RMID RB
            } else {
                if {$real_row < 16} {
                    set slot [expr {$real_row * 4 + $real_column}]
                    set label [lindex $labels $slot]
                } else {
                    set slot [expr {(42 - $real_row) * 4 + 3 - $real_column}]
                    set label [lindex $labels $slot]
                    # BIT0 has one unit, so its mirror is a dummy
                    if {$label eq "BIT0"} {set label dummy}
                }
                if {$label eq "dummy"} {
                    wire_dummy_stack $x $y
                } else {
                    set number [string index $label end]
                    if {[string match SEG* $label]} {set middle MID$number} else {set middle BMID$number}
                    wire_stack $x $y $label $middle UG
                }
            }
        }
    }

    # Link the filter chain in series, turning at alternate ends
    for {set filter_row 0} {$filter_row < 4} {incr filter_row} {
        set y [expr {(45 + $filter_row) * $pitch_y}]
        for {set column 1} {$column < 4} {incr column} {
            set x1 [expr {$column * $pitch_x + 20.29}]
            set x2 [expr {($column + 1) * $pitch_x - 20.29}]
            via1 $x1 $y
            via1 $x2 $y
            hwire metal2 $y $x1 $x2 0.14
        }
        if {$filter_row < 3} {
            if {$filter_row % 2 == 0} {set x [expr {4 * $pitch_x + 20.29}]} else {set x [expr {$pitch_x - 20.29}]}
            via1 $x $y
            via1 $x [expr {$y + $pitch_y}]
            vwire metal2 $x $y [expr {$y + $pitch_y}] 0.14
        }
    }
    foreach {row net} {45 UG 48 RB} {
        set x [expr {$pitch_x - 20.29}]
        set y [expr {$row * $pitch_y}]
        tile_terminal_to_bus $x $y [expr {$y - 1.05}] [array_bus_x $pitch_x $net]
    }

    # Join each net's buses by a metal4 line above the array
    set band_y [expr {48 * $pitch_y + 3.0}]
    set index 0
    foreach net $::array_nets {
        set line_y [expr {$band_y + $index * 0.8}]
        set line_end [array_bus_x [expr {4 * $pitch_x}] $net]
        for {set column 1} {$column <= 4} {incr column} {
            set bus_x [array_bus_x [expr {$column * $pitch_x}] $net]
            vwire metal3 $bus_x [expr {$pitch_y - 0.9}] $line_y 0.3
            via3 $bus_x $line_y
        }
        if {[dict exists $::spine_x $net]} {
            set line_end [dict get $::spine_x $net]
            via3 $line_end $line_y
            spine_reach $net $line_y
        }
        hwire metal4 $line_y [array_bus_x $pitch_x $net] $line_end 0.3
        incr index
    }

    # Tie the array ground to the VSS spine
    set vss_x [dict get $::spine_x VSS]
    foreach row {2 12 22 32 42} {
        set y [expr {$row * $pitch_y + 1.035}]
        hwire metal1 $y [expr {5 * $pitch_x + 20.6}] $vss_x 0.23
        via1 $vss_x $y
        via2 $vss_x $y
        spine_reach VSS $y
    }

    # Stack the other rows right of the channel, bottom up
    set left [expr {$channel_x + [llength $spine_nets] * 0.8 + 3.0}]
    set top -1.0

    # Draw the divider, 60 equal units and a dummy at each end, linked at alternate ends
    set count 62
    set y [expr {$top + 3 * 0.6 + 12.5}]
    set x [expr {$left + $count * 0.415 + 1.0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rdiv w 0.35 l 17.6 nx $count guard 1 \
        viagb 100 viagt 100
    centre_on $x $y
    set contact 9.7975
    set ring 11.445
    for {set unit 0} {$unit < $count} {incr unit} {
        set unit_x($unit) [expr {$x + ($unit - ($count - 1) / 2.0) * 0.83}]
    }
    for {set node 1} {$node < 60} {incr node} {
        set side [expr {$node % 2 ? 1 : -1}]
        hwire metal1 [expr {$y + $side * $contact}] $unit_x($node) $unit_x([expr {$node + 1}]) 0.3
    }
    foreach unit {0 61} {
        foreach side {-1 1} {
            vwire metal1 $unit_x($unit) [expr {$y + $side * 10.7}] [expr {$y + $side * $ring}] 0.25
        }
    }
    vwire metal1 $unit_x(1) [expr {$y - 10.7}] [expr {$y - $ring}] 0.25
    set terminals [list [list $unit_x(0) [expr {$y + $ring}] VSS v up] \
        [list [expr {$unit_x(29) + 0.415}] [expr {$y + $contact}] TAPL v up] \
        [list [expr {$unit_x(31) + 0.415}] [expr {$y + $contact}] TAPH v up] \
        [list $unit_x(60) [expr {$y - $contact}] VREF v down]]
    lassign [tracks_to_spines $terminals [expr {$y + 11.8}] [expr {$y - 11.8}]] top

    # Place the bias diode and replica tail
    set y [expr {$top + 17 * 0.6 + 6.2}]
    set devices [mos_row {mb mt0 mt1 mt2 mt3 mt4 mt5 mt6} pfet_01v8 10 4 $left $y]
    join_wells $devices
    join_rings $devices
    set terminals [mos_terminals [lindex $devices 0] VDD IB IB VDD]
    foreach device [lrange $devices 1 end] {
        lappend terminals {*}[lrange [mos_terminals $device VDD RTAIL IB VDD] 0 end-1]
    }
    lassign [tracks_to_spines $terminals [expr {$y + 6.2}] [expr {$y - 6.2}]] top

    # Place the replica pair as a common-centroid quad in an RTAIL well, dummies at the row ends
    set floor $top
    set rows {}
    foreach names {{mrd0 mra0 mrb0 mrd1} {mrd2 mrb1 mra1 mrd3}} drains {{RA RB} {RB RA}} gates {{TAPH TAPL} {TAPL TAPH}} {
        set terminals {}
        set row_y [expr {$floor + 9 * 0.6 + 6.2}]
        set row [mos_row $names pfet_01v8 10 1 $left $row_y]
        foreach index {1 2} drain $drains gate $gates {
            lappend terminals {*}[mos_terminals [lindex $row $index] RTAIL $drain $gate RTAIL]
        }
        foreach device [list [lindex $row 0] [lindex $row 3]] {
            lappend terminals {*}[mos_terminals $device RTAIL RTAIL RTAIL RTAIL]
        }
        lassign [tracks_to_spines $terminals [expr {$row_y + 6.2}] [expr {$row_y - 6.2}]] floor
        lappend rows $row
    }
    set top $floor
    lassign $rows lower upper
    set first [lindex $lower 0]
    set last [lindex $upper end]
    rect nwell [dict get $first left] [dict get $first ring_bottom] [dict get $last right] [dict get $last ring_top]

    # Place the replica load mirror
    set y [expr {$top + 5 * 0.6 + 11.2}]
    lassign [mos_row {mla mlb} nfet_01v8 20 20 $left $y] mla mlb
    set terminals [concat [mos_terminals $mla VSS RA RA VSS] [mos_terminals $mlb VSS RB RA VSS]]
    lassign [tracks_to_spines $terminals [expr {$y + 11.2}] [expr {$y - 11.2}]] top

    # Place the filter capacitor, its well on VSS
    set y [expr {$top + 5 * 0.6 + 11.3}]
    set devices [mos_row {mcf0 mcf1} pfet_01v8 20 20 $left $y]
    join_wells $devices
    set terminals {}
    foreach device $devices {
        lappend terminals {*}[mos_terminals $device VSS VSS UG VSS]
    }
    lassign [tracks_to_spines $terminals [expr {$y + 11.3}] [expr {$y - 11.3}]] top

    # Place the bypass and steering switches, gates taken from below
    set y [expr {$top + 24 * 0.6 + 1.6}]
    set terminals {}
    set x [expr {$left + 1.2}]
    lappend terminals {*}[mos_terminals [mos mfb nfet_01v8_lvt 1 0.15 $x $y] UG RB RST VSS gb]
    set names {}
    set nets {}
    for {set segment 1} {$segment <= 7} {incr segment} {
        lappend names msa$segment msb$segment
        lappend nets [list SEG$segment TRIMA SEL${segment}B] [list SEG$segment TRIMB SEL$segment]
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend names mda$bit mdb$bit
        lappend nets [list BIT$bit TRIMA D${bit}B] [list BIT$bit TRIMB D$bit]
    }
    # The drains join on two metal1 buses just above the row, which leave by one track each: the
    # first-stage outputs then carry no long track beside the unit nodes' tracks, which gave
    # them 150 fF each and cost the reset loop 11 degrees at ff_hot
    set bus_y [dict create TRIMA [expr {$y + 2.2}] TRIMB [expr {$y + 2.8}]]
    set switches {}
    foreach name $names net $nets {
        set x [expr {$x + 2.6}]
        lassign $net source drain gate
        set device [mos $name nfet_01v8 0.42 0.15 $x $y]
        set more [mos_terminals $device $source $drain $gate VSS gb]
        lassign [lindex $more 1] drain_x drain_y
        via1 $drain_x $drain_y
        vwire metal2 $drain_x $drain_y [dict get $bus_y $drain] 0.14
        via1 $drain_x [dict get $bus_y $drain]
        set more [lreplace $more 1 1]
        if {$switches ne ""} {set more [lrange $more 0 end-1]}
        lappend terminals {*}$more
        lappend switches $device
    }
    join_rings $switches
    set first_x [expr {[lindex [dict get [lindex $switches 0] d] 0] - 0.2}]
    foreach net {TRIMA TRIMB} end_x [list [expr {$x + 1.2}] [expr {$x + 1.8}]] {
        hwire metal1 [dict get $bus_y $net] $first_x $end_x 0.23
        lappend terminals [list $end_x [dict get $bus_y $net] $net h up]
    }
    lassign [tracks_to_spines $terminals [expr {$y + 2.8}] [expr {$y - 1.6}]] top

    # Place the decoder's kit standard cells in one row between tap cells
    set y [expr {$top + 2 * 0.6 + 0.5}]
    set cells {
        inv_1 {T6 T6B} inv_1 {T5 T5B} inv_1 {T4 T4B} nand2_1 {T6B T5B SEL2} inv_1 {SEL2 SEL2B}
        nand2_1 {SEL2B T4B SEL1} inv_1 {SEL1 SEL1B} nand2_1 {T5 T4 AND54B} nand2_1 {T6B AND54B SEL3}
        inv_1 {SEL3 SEL3B} inv_1 {T6B SEL4} inv_1 {SEL4 SEL4B} tap {} nand2_1 {T5B T4B OR54}
        nand2_1 {T6 OR54 SEL5B} inv_1 {SEL5B SEL5} nand2_1 {T6 T5 SEL6B} inv_1 {SEL6B SEL6}
        nand2_1 {SEL6 T4 SEL7B} inv_1 {SEL7B SEL7} inv_1 {T3 D3B} inv_1 {D3B D3} inv_1 {T2 D2B}
        inv_1 {D2B D2} inv_1 {T1 D1B} inv_1 {D1B D1} inv_1 {T0 D0B} inv_1 {D0B D0} tap {}
    }
    set x $left
    place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 $x $y
    set terminals [list [list [expr {$x + 0.23}] $y VSS v down] [list [expr {$x + 0.23}] [expr {$y + 2.72}] VDD v up]]
    set x [expr {$x + 0.46}]
    set pin_y [expr {$y + 1.19}]
    foreach {kind pins} $cells {
        if {$kind eq "tap"} {
            place_cell sky130_fd_sc_hd__tapvpwrvgnd_1 $x $y
            set x [expr {$x + 0.46}]
            continue
        }
        place_cell sky130_fd_sc_hd__$kind $x $y
        if {$kind eq "inv_1"} {
            lassign $pins a out
            lappend terminals [list [expr {$x + 0.445}] $pin_y $a li up] [list [expr {$x + 0.905}] $pin_y $out li up]
        } else {
            lassign $pins a b out
            lappend terminals [list [expr {$x + 0.225}] $pin_y $b li up] [list [expr {$x + 0.685}] $pin_y $out li up] \
                [list [expr {$x + 1.145}] $pin_y $a li up]
        }
        set x [expr {$x + 1.38}]
    }
    lassign [tracks_to_spines $terminals [expr {$y + 3.2}] [expr {$y - 0.5}]] top

    # Label the ports a little above the spines' top ends, clear of the vias
    set ports {VDD VSS IB VREF TRIMA TRIMB RST T6 T5 T4 T3 T2 T1 T0}
    foreach net $ports {
        spine_reach $net [expr {[dict get $::spine_high $net] + 1.0}]
    }
    draw_spines
    foreach net $ports {
        port_label $net metal3 [dict get $::spine_x $net] [dict get $::spine_high $net]
    }

    finish_cell trim_dac
}

# ---- bias: the reference mirror and its copies ----

# Take a row's terminals down to the spines: the first device brings its ring, the others' rings
# are joined to it
proc row_terminals {devices nets} {
    set terminals {}
    foreach device $devices net $nets {
        set more [mos_terminals $device {*}$net]
        if {$terminals ne ""} {set more [lrange $more 0 end-1]}
        lappend terminals {*}$more
    }
    return $terminals
}

proc draw_bias {} {
    start_cell bias
    set ::spine_x [dict create]
    set ::spine_low [dict create]
    set ::spine_high [dict create]
    set spine_nets {VSS VDD IBIAS IB_AMPP IB_AMPN IB_TRIMP IB_TRIMN IB_DEMOD PDEMOD}
    set index 0
    foreach net $spine_nets {
        dict set ::spine_x $net [expr {$index * 0.8}]
        incr index
    }
    set left [expr {[llength $spine_nets] * 0.8 + 3.0}]

    # The nfet mirror, 4/16 units: the outputs in mirror order about the row's centre so that a
    # gradient along the row moves every copy as it moves the reference, a dummy at each end
    set names {mnd0 min0 map0 man0 md0 mtp mtn md1 man1 map1 min1 mnd1}
    set drains {VSS IBIAS IB_AMPP IB_AMPN PDEMOD IB_TRIMP IB_TRIMN PDEMOD IB_AMPN IB_AMPP IBIAS VSS}
    set y [expr {-1.0 + 25 * 0.6 + 3.2}]
    set devices [mos_row $names nfet_01v8 4 16 $left $y]
    join_rings $devices
    set nets {}
    foreach drain $drains {
        if {$drain eq "VSS"} {lappend nets {VSS VSS VSS VSS}} else {lappend nets [list VSS $drain IBIAS VSS]}
    }
    lassign [tracks_to_spines [row_terminals $devices $nets] [expr {$y + 3.2}] [expr {$y - 3.2}]] top

    # The demodulator's pfet mirror, 10/1 units, the diode between its two outputs
    set y [expr {$top + 11 * 0.6 + 6.2}]
    set devices [mos_row {mpd0 mdo0 mdp mdo1 mpd1} pfet_01v8 10 1 $left $y]
    join_wells $devices
    join_rings $devices
    set nets {{VDD VDD VDD VDD} {VDD IB_DEMOD PDEMOD VDD} {VDD PDEMOD PDEMOD VDD}
        {VDD IB_DEMOD PDEMOD VDD} {VDD VDD VDD VDD}}
    tracks_to_spines [row_terminals $devices $nets] [expr {$y + 6.2}] [expr {$y - 6.2}]

    # Label the ports a little above the spines' top ends, clear of the vias
    set ports {VDD VSS IBIAS IB_AMPP IB_AMPN IB_TRIMP IB_TRIMN IB_DEMOD}
    foreach net $ports {
        spine_reach $net [expr {[dict get $::spine_high $net] + 1.0}]
    }
    draw_spines
    foreach net $ports {
        port_label $net metal3 [dict get $::spine_x $net] [dict get $::spine_high $net]
    }

    finish_cell bias
}

# Draw every leaf into the build folder
set out build/layout
file delete -force $out
file mkdir $out
cd $out
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
draw_inject
draw_tia
draw_trim_dac
draw_bias
foreach cell {inject tia trim_dac bias} {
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
