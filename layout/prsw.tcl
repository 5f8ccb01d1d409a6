# GEOMETRY
# Every y below is a distance from the cell's horizontal centre line. The lower half is the
# upper half mirrored, so each drawing step takes a side (1 upper, -1 lower).
set prsw_width  32.0
set prsw_height 24.4
set prsw_mid    12.2
set prsw_row_x   4.2               ;# left end of both gate rows
set prsw_row_y   3.2               ;# VSS rail of a gate row
set prsw_pmos_x 19.295
set prsw_nmos_x 28.7
set prsw_mos_y   9.2
set prsw_strap   {11.05 12.05}     ;# VDD and VSS straps over the drivers
set prsw_plate   {8.2 10.515}      ;# VIP or VIN over the driver drains
set prsw_bus_x   {1.6 2.04 2.48 2.92 3.36 3.8}

proc prsw_y {side d} {
    return [expr {$::prsw_mid + $side * $d}]
}

proc prsw_paint {layer x1 d1 x2 d2 side} {
    set y1 [prsw_y $side $d1]
    set y2 [prsw_y $side $d2]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc prsw_via1 {x d side} {
    prsw_paint via1 [expr {$x - 0.1}] [expr {$d - 0.1}] [expr {$x + 0.1}] [expr {$d + 0.1}] $side
}

# Metal1 to Metal3 stack under a pin, cut arrays inset by 0.1 um
proc prsw_stack {x1 d1 x2 d2 side} {
    foreach layer {m1 m2 m3} {
        prsw_paint $layer $x1 $d1 $x2 $d2 $side
    }
    foreach layer {via1 via2} {
        prsw_paint $layer [expr {$x1 + 0.1}] [expr {$d1 + 0.1}] [expr {$x2 - 0.1}] [expr {$d2 - 0.1}] $side
    }
}

proc prsw_pin {name x1 d1 x2 d2 side} {
    prsw_paint m3 $x1 $d1 $x2 $d2 $side
    set y1 [prsw_y $side $d1]
    set y2 [prsw_y $side $d2]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m3
    port make
}

# Via spots on the standard cell pins, in cell coordinates. The inv_8 output has two spots,
# one for each gate line stub.
proc prsw_access {type pin} {
    set table {
        sg13g2_inv_1   {A {0.465 1.685} Y {0.97 1.70}}
        sg13g2_inv_2   {A {0.445 1.685} Y {1.23 1.685}}
        sg13g2_inv_4   {A {0.70 1.71} Y {2.39 1.90}}
        sg13g2_inv_8   {A {1.0 1.70} Y {2.885 2.70 3.905 2.70}}
        sg13g2_nand2_1 {B {0.475 1.685} Y {0.96 1.70} A {1.435 1.685}}
        sg13g2_nand2_2 {B {0.96 1.67} Y {1.44 1.90} A {1.92 2.10}}
        sg13g2_nor2_2  {A {0.94 1.685} B {1.96 1.685} Y {2.53 1.70}}
    }
    return [dict get $table $type $pin]
}

# GATE ROW
proc prsw_row {side cells} {
    set x $::prsw_row_x
    set place {}
    foreach {name type} $cells {
        box values 0 0 0 0
        if {$side > 0} {
            getcell $type child 0 0 parent ${x}um [prsw_y $side $::prsw_row_y]um
        } else {
            getcell $type v child 0 0 parent ${x}um [prsw_y $side $::prsw_row_y]um
        }
        identify $name
        dict set place $name [list $type $x]

        # the nor2_2 output strip is too narrow for a via
        if {$type eq "sg13g2_nor2_2"} {
            set d [expr {$::prsw_row_y + 1.45}]
            prsw_paint m1 [expr {$x + 2.42}] $d [expr {$x + 2.64}] [expr {$d + 0.5}] $side
        }
        set x [expr {$x + [dict get {sg13g2_inv_1 1.44 sg13g2_inv_2 1.92 sg13g2_inv_4 2.88
            sg13g2_inv_8 4.8 sg13g2_nand2_1 1.92 sg13g2_nand2_2 2.88 sg13g2_nor2_2 2.88} $type]}]
    }
    return $place
}

# Via spots of one instance pin as {x d} pairs
proc prsw_spots {place inst pin} {
    lassign [dict get $place $inst] type x0
    set spots {}
    foreach {x y} [prsw_access $type $pin] {
        lappend spots [list [expr {$x0 + $x}] [expr {$::prsw_row_y + $y}]]
    }
    return $spots
}

# CHANNEL
# Metal1 tracks between the two rows, one set for each half. A Metal2 stub drops from every
# pin to its track. Tracks that start on the bus are reached through its Metal2 columns. A
# second bus column in the entry only lengthens the track to it, so that EDGEP and EDGEN
# tracks have equal length and cross the same columns.
proc prsw_track_d {track} {
    return [expr {0.35 + 0.45 * $track}]
}

proc prsw_channel {side place nets} {
    set bus_vias {}
    foreach {net track bus pins} $nets {
        set d [prsw_track_d $track]
        set xs {}
        if {$bus ne "-"} {
            set column [lindex $bus 0]
            set xb [lindex $::prsw_bus_x $column]
            prsw_via1 $xb $d $side
            lappend bus_vias $column [prsw_y $side $d]
            foreach reach $bus {
                lappend xs [lindex $::prsw_bus_x $reach]
            }
        }
        foreach pin $pins {
            lassign [split $pin .] inst name
            foreach spot [prsw_spots $place $inst $name] {
                lassign $spot x dp
                lappend xs $x
                prsw_paint m2 [expr {$x - 0.1}] [expr {$d - 0.145}] [expr {$x + 0.1}] [expr {$dp + 0.145}] $side
                prsw_via1 $x $dp $side
                prsw_via1 $x $d $side
            }
        }
        set xs [lsort -real $xs]
        prsw_paint m1 [expr {[lindex $xs 0] - 0.145}] [expr {$d - 0.13}] \
            [expr {[lindex $xs end] + 0.145}] [expr {$d + 0.13}] $side
    }
    return $bus_vias
}

# LINE DRIVER
# PMOS and NMOS side by side over the inverters that drive them, gate contacts facing the row.
# Drains go up through the generator's Via1 to a Metal2 plate, sources up in Metal1 to the straps.
# The offsets below are those of the generated devices (1.02 um between like terminals).
proc prsw_driver {side place pmos nmos pgate ngate line} {
    set orient [expr {$side > 0 ? "0" : "v"}]
    set yd [prsw_y $side $::prsw_mos_y]
    lassign $::prsw_strap s1 s2

    box values 0 0 0 0
    getcell [lindex $pmos 1] $orient child 0 0 parent ${::prsw_pmos_x}um ${yd}um
    identify [lindex $pmos 0]
    box values 0 0 0 0
    getcell [lindex $nmos 1] $orient child 0 0 parent ${::prsw_nmos_x}um ${yd}um
    identify [lindex $nmos 0]

    # join the PMOS well to the row well below it
    prsw_paint nwell [expr {$::prsw_pmos_x - 6.58}] 7.0 [expr {$::prsw_pmos_x + 6.58}] 7.7 $side

    # sources
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {$::prsw_pmos_x - 5.61 + 1.02 * $k}]
        prsw_paint m1 [expr {$x - 0.13}] 10.6 [expr {$x + 0.13}] $s1 $side
    }
    foreach k {-1.53 -0.51 0.51 1.53} {
        set x [expr {$::prsw_nmos_x + $k}]
        prsw_paint m1 [expr {$x - 0.13}] 10.4 [expr {$x + 0.13}] $s1 $side
    }
    prsw_paint m1 0 $s1 [expr {$::prsw_pmos_x + 5.81}] $s2 $side
    prsw_paint m1 [expr {$::prsw_nmos_x - 2.4}] $s1 $::prsw_width $s2 $side

    # substrate tie under the VSS strap
    set tx1 [expr {$::prsw_nmos_x - 2.35}]
    prsw_paint psd $tx1 [expr {$s1 + 0.05}] [expr {$::prsw_width - 0.05}] [expr {$s2 - 0.05}] $side
    prsw_paint psc [expr {$tx1 + 0.07}] [expr {$s1 + 0.12}] [expr {$::prsw_width - 0.12}] [expr {$s2 - 0.12}] $side

    # gates: via on the contact bar, Metal2 stub down to the driving inverter
    foreach {inst pin gate_d} [list {*}$pgate -1.645 {*}$ngate -1.395] {
        foreach spot [prsw_spots $place $inst $pin] {
            lassign $spot x dp
            set dg [expr {$::prsw_mos_y + $gate_d}]
            prsw_paint m1 [expr {$x - 0.145}] [expr {$dg - 0.105}] [expr {$x + 0.145}] [expr {$dg + 0.105}] $side
            prsw_paint m2 [expr {$x - 0.1}] [expr {$dp - 0.145}] [expr {$x + 0.1}] [expr {$dg + 0.145}] $side
            prsw_via1 $x $dp $side
            prsw_via1 $x $dg $side
        }
    }

    # drain plate and the line up to the pin
    lassign $::prsw_plate p1 p2
    prsw_paint m2 [expr {$::prsw_pmos_x - 6.22}] $p1 [expr {$::prsw_nmos_x + 2.14}] $p2 $side
    set xc [expr {$::prsw_width / 2.0}]
    set top [expr {$::prsw_height / 2.0}]
    # the line is widened to merge with a drain strip on its left, 0.2 um away otherwise
    prsw_paint m2 [expr {$xc - 1.905}] 10.0 [expr {$xc + 1.905}] $top $side
    prsw_paint via2 [expr {$xc - 1.4}] [expr {$top - 0.9}] [expr {$xc + 1.4}] [expr {$top - 0.1}] $side
    prsw_pin $line [expr {$xc - 1.5}] [expr {$top - 1.0}] [expr {$xc + 1.5}] $top $side
}

# BUS
# Vertical Metal2 columns left of the rows carry the inputs and the shared inverter outputs
# from one half to the other. A column that names a partner also covers the mirror image of
# the partner's span, so that the columns beside EDGEP and EDGEN are mirror images too.
proc prsw_bus {vias ends} {
    set top [expr {$::prsw_height / 2.0}]
    set span {}
    foreach {name column edge partner} $ends {
        set ys {}
        foreach {bus y} $vias {
            if {$bus == $column} {lappend ys $y}
        }
        if {$edge eq "top"} {lappend ys [expr {$::prsw_mid + $top - 0.145}]}
        if {$edge eq "bottom"} {lappend ys [expr {$::prsw_mid - $top + 0.145}]}
        set ys [lsort -real $ys]
        dict set span $name [list [lindex $ys 0] [lindex $ys end]]
    }

    foreach {name column edge partner} $ends {
        lassign [dict get $span $name] y1 y2
        if {$partner ne "-"} {
            foreach y [dict get $span $partner] {
                set y [expr {2 * $::prsw_mid - $y}]
                set y1 [expr {min($y1, $y)}]
                set y2 [expr {max($y2, $y)}]
            }
        }
        set x [lindex $::prsw_bus_x $column]
        box values [expr {$x - 0.1}]um [expr {$y1 - 0.145}]um [expr {$x + 0.1}]um [expr {$y2 + 0.145}]um
        paint m2

        # pins of neighbouring columns lean apart to clear the Metal3 spacing
        if {$edge ne "-"} {
            set side [expr {$edge eq "top" ? 1 : -1}]
            set lean [expr {$column % 2 ? 0.2 : -0.2}]
            prsw_paint via2 [expr {$x - 0.1}] [expr {$top - 0.6}] [expr {$x + 0.1}] [expr {$top - 0.4}] $side
            prsw_pin $name [expr {$x + $lean - 0.3}] [expr {$top - 0.8}] [expr {$x + $lean + 0.3}] $top $side
        }
    }
}

# POWER
# VDD runs up the left edge and VSS up the right edge, in Metal1 and Metal2 side by side.
# Each pin sits on a tall Via1 and Via2 stack (fourteen cuts a level) because the driver
# current enters there, and a single cut is 9 ohm.
proc prsw_power {} {
    set w $::prsw_width
    set h $::prsw_height
    set top [expr {$h / 2.0}]
    set row_end [expr {$::prsw_row_x + 24.48}]
    set vdd_d [expr {$::prsw_row_y + 3.78}]

    foreach layer {m1 m2} {
        box values 0 0 0.85um ${h}um
        paint $layer
        box values [expr {$w - 0.85}]um 0 ${w}um ${h}um
        paint $layer
    }
    box values [expr {$w - 0.55}]um 0.05um [expr {$w - 0.05}]um [expr {$h - 0.05}]um
    paint psd
    box values [expr {$w - 0.48}]um 0.12um [expr {$w - 0.12}]um [expr {$h - 0.12}]um
    paint psc

    foreach side {1 -1} {
        prsw_paint m1 0 [expr {$vdd_d - 0.22}] $::prsw_row_x [expr {$vdd_d + 0.22}] $side
        prsw_paint m1 $row_end [expr {$::prsw_row_y - 0.22}] $w [expr {$::prsw_row_y + 0.22}] $side
        prsw_stack 0 [expr {$top - 3.0}] 0.85 $top $side
        prsw_stack [expr {$w - 0.85}] [expr {$top - 3.0}] $w $top $side
    }
    prsw_pin VDD 0 [expr {$top - 3.0}] 0.85 $top 1
    prsw_pin VSS [expr {$w - 0.85}] [expr {$top - 3.0}] $w $top 1
    prsw_pin VDD 0 [expr {$top - 3.0}] 0.85 $top -1
    prsw_pin VSS [expr {$w - 0.85}] [expr {$top - 3.0}] $w $top -1
}

# CELL
proc draw_prsw {} {
    set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    if {[lsearch [cellname list allcells] sg13g2_inv_1] < 0} {
        gds readonly true
        gds read $library
    }
    box values 0 0 0 0
    set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 0.13 nf 24 \
        topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 100]
    set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.5 l 0.13 nf 8 \
        topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 100]

    cellname create prsw
    load prsw

    # upper half drives VIP, lower half VIN
    set upper [prsw_row 1 {
        xpolb sg13g2_inv_1 xpa sg13g2_nand2_1 xpb sg13g2_nand2_1 xpd sg13g2_nand2_1
        xpgp sg13g2_nand2_2 xpgn sg13g2_nor2_2 xbuf0a sg13g2_inv_2 xbuf1a sg13g2_inv_2
        xbuf0b sg13g2_inv_8 xbuf1b sg13g2_inv_4
    }]
    set lower [prsw_row -1 {
        xcalb sg13g2_inv_1 xna sg13g2_nand2_1 xnb sg13g2_nand2_1 xnd sg13g2_nand2_1
        xngp sg13g2_nand2_2 xngn sg13g2_nor2_2 xbuf2a sg13g2_inv_2 xbuf3a sg13g2_inv_2
        xbuf2b sg13g2_inv_8 xbuf3b sg13g2_inv_4
    }]

    # net track bus pins
    set vias [prsw_channel 1 $upper {
        POL   0 0 {xpolb.A xpa.B}
        PA    0 - {xpa.Y xpd.A}
        GPPY  0 - {xbuf0a.Y xbuf0b.A}
        EDGEP 1 1 {xpa.A}
        PB    1 - {xpb.Y xpd.B}
        GPPX  1 - {xpgp.Y xbuf0a.A}
        POLB  2 4 {xpolb.Y xpb.B}
        DP    2 - {xpd.Y xpgp.A xpgn.A}
        GNPY  2 - {xbuf1a.Y xbuf1b.A}
        EDGEN 3 {2 1} {xpb.A}
        GNPX  3 - {xpgn.Y xbuf1a.A}
        CAL   4 3 {xpgp.B}
        CALB  5 5 {xpgn.B}
    }]
    lappend vias {*}[prsw_channel -1 $lower {
        POL   0 0 {xna.B}
        NA    0 - {xna.Y xnd.A}
        GPNY  0 - {xbuf2a.Y xbuf2b.A}
        EDGEN 1 {2 1} {xna.A}
        NB    1 - {xnb.Y xnd.B}
        GPNX  1 - {xngp.Y xbuf2a.A}
        POLB  2 4 {xnb.B}
        DN    2 - {xnd.Y xngp.A xngn.A}
        GNNY  2 - {xbuf3a.Y xbuf3b.A}
        EDGEP 3 1 {xnb.A}
        GNNX  3 - {xngn.Y xbuf3a.A}
        CAL   4 3 {xcalb.A xngp.B}
        CALB  5 5 {xcalb.Y xngn.B}
    }]

    prsw_bus $vias {
        EDGEP 1 top -  EDGEN 2 bottom -  POL 0 top CAL  CAL 3 bottom POL
        POLB 4 - -  CALB 5 - -
    }
    prsw_driver 1 $upper [list xmpp $pmos] [list xmnp $nmos] {xbuf0b Y} {xbuf1b Y} VIP
    prsw_driver -1 $lower [list xmpn $pmos] [list xmnn $nmos] {xbuf2b Y} {xbuf3b Y} VIN
    prsw_power

    select top cell
    save prsw
    foreach cell [cellname list children prsw] {
        load $cell
        save $cell
    }
    load prsw
}
