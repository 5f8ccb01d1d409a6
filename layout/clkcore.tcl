# Every leaf keeps Metal3 for its pins and Metal4 free, so the clock core routes over them.

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# DELAY LINE

# DCDL GEOMETRY
# Lengths in um. The two rows of capacitor units share the VSS rail at
# dcdl_rail, and the lower row is mirrored about it.

set dcdl_pitch 1.1
set dcdl_slots 59
set dcdl_rail 3.45
set dcdl_x0 7.3
set dcdl_top 6.9

# Via1 on a track. The Metal1 endcap runs along m1dir and the Metal2 endcap
# along m2dir (x or y), so that a via on a track never widens the track.
proc dcdl_track_via {x y m1dir m2dir} {
    if {$m1dir eq "x"} {set m1 {m1 0.05 0.005}} else {set m1 {m1 0.005 0.05}}
    if {$m2dir eq "x"} {set m2 {m2 0.045 0}} else {set m2 {m2 0 0.045}}
    geometry_via via1 $x $y $m1 $m2
}

# Metal2 landing from y_from, Via2 and the 0.6 um Metal3 pin on the edge
proc dcdl_edge_pin {name x edge y_from} {
    global dcdl_top
    if {$edge eq "top"} {
        geometry_rect m2 [expr {$x - 0.3}] $y_from [expr {$x + 0.3}] $dcdl_top
        set y_via [expr {$dcdl_top - 0.3}]
        set y1 [expr {$dcdl_top - 0.6}]
    } else {
        geometry_rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y_from
        set y_via 0.3
        set y1 0
    }
    geometry_via via2 $x $y_via {m2 0 0.05} {m3 0.05 0}
    geometry_pin $name [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y1 + 0.6}] c
}

proc dcdl_place {cell x y {flip 0}} {
    box values [geometry_snap $x]um [geometry_snap $y]um [geometry_snap $x]um [geometry_snap $y]um
    if {$flip} {
        getcell $cell child 0 0 v
    } else {
        getcell $cell child 0 0
    }
}

proc dcdl_device {type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type dcdl_proto {*}$args \
        m 1 viasrc 0 viadrn 0 viagate 0 guard 0
    set cell [instance list celldef dcdl_proto]
    select cell dcdl_proto
    delete
    select clear
    return $cell
}

# SLOT ASSIGNMENT
# Each code bit is one block, so the wiring of its SC node grows with its
# unit count and the binary weights hold. A node interleaved over the whole
# array would carry the full row length of wire whatever its weight.

proc dcdl_assign {} {
    global dcdl_slots
    set last [expr {$dcdl_slots - 1}]
    for {set slot 0} {$slot < $dcdl_slots} {incr slot} {
        set kind(0,$slot) dummy
    }
    for {set slot 1} {$slot <= 56} {incr slot} {
        set kind(0,$slot) C3
    }

    set slot 0
    set kind(1,$slot) SFDL
    foreach {group count} {C2 28 C1 14 C0 7} {
        for {set unit 0} {$unit < $count} {incr unit} {
            set kind(1,[incr slot]) $group
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        set kind(1,[incr slot]) F$bit
    }
    set kind(1,$last) SFDR
    return [array get kind]
}

# UNIT
# Capacitor next to the rail, switch beyond it. y is measured from the rail
# edge of the row and mirrored for the lower row. The SC strap and the gate
# strap run on to the next unit when both belong to the same code bit. A
# unit at the end of its block keeps nearly the same SC strap, so a fine
# unit weighs as much as a coarse one.

proc dcdl_y {row y} {
    global dcdl_rail
    if {$row == 0} {
        return [expr {$dcdl_rail + 0.15 - $y}]
    }
    return [expr {$dcdl_rail - 0.15 + $y}]
}

proc dcdl_urect {row layer x1 y1 x2 y2} {
    geometry_rect $layer $x1 [dcdl_y $row $y1] $x2 [dcdl_y $row $y2]
}

proc dcdl_unit {switch cap row kind next cx} {
    global dcdl_pitch
    dcdl_place $cap $cx [dcdl_y $row 0.905] [expr {$row == 0}]
    dcdl_place $switch $cx [dcdl_y $row 1.9] [expr {$row == 0}]

    # capacitor source and drain to the rail
    dcdl_urect $row m1 [expr {$cx - 0.415}] 0.15 [expr {$cx - 0.155}] 0.88
    dcdl_urect $row m1 [expr {$cx + 0.155}] 0.15 [expr {$cx + 0.415}] 0.88

    if {$kind eq "dummy"} {
        dcdl_urect $row m1 [expr {$cx - 0.39}] 0.15 [expr {$cx + 0.415}] 2.215
        return
    }

    # switch drain on MID
    dcdl_urect $row m1 [expr {$cx - 0.44}] 1.55 [expr {$cx - 0.14}] 1.87
    dcdl_track_via [expr {$cx - 0.29}] [dcdl_y $row 1.765] x x

    # SC node
    dcdl_urect $row m1 [expr {$cx - 0.13}] 1.09 [expr {$cx + 0.415}] 1.25
    dcdl_urect $row m1 [expr {$cx + 0.155}] 1.09 [expr {$cx + 0.415}] 1.845
    if {[string match C? $kind] && $kind eq $next} {
        dcdl_urect $row m1 [expr {$cx + 0.415}] 1.09 [expr {$cx + $dcdl_pitch - 0.13}] 1.25
        dcdl_urect $row m1 [expr {$cx + 0.13}] 2.055 [expr {$cx + $dcdl_pitch - 0.13}] 2.215
    } elseif {$next ni {"" dummy}} {
        dcdl_urect $row m1 [expr {$cx + 0.415}] 1.09 [expr {$cx + $dcdl_pitch - 0.34}] 1.25
    }
}

# Gate stub, Via1 and pin over one unit of the row
proc dcdl_gate_pin {row name cx} {
    dcdl_urect $row m1 [expr {$cx - 0.15}] 2.055 [expr {$cx + 0.15}] 2.75
    dcdl_track_via $cx [dcdl_y $row 2.6] x x
    if {$row == 0} {
        dcdl_edge_pin $name $cx bottom [dcdl_y $row 2.455]
    } else {
        dcdl_edge_pin $name $cx top [dcdl_y $row 2.455]
    }
}

# INVERTERS
# Single-finger NMOS below, two-finger PMOS above with its drains outside.
# The gates are contacted between them and the drains joined in Metal2.

proc dcdl_inverter {nmos pmos nwidth pfinger cx} {
    set ntop 2.7
    set pbottom 3.9
    set nbottom [expr {$ntop - $nwidth}]
    set ptop [expr {$pbottom + $pfinger}]
    dcdl_place $nmos $cx [expr {$ntop - $nwidth / 2.0 + 0.095}]
    dcdl_place $pmos $cx [expr {$pbottom + $pfinger / 2.0 - 0.095}]

    # sources to the rails
    geometry_rect m1 [expr {$cx + 0.125}] 0.15 [expr {$cx + 0.385}] [expr {$nbottom + 0.2}]
    geometry_rect m1 [expr {$cx - 0.13}] [expr {$ptop - 0.2}] [expr {$cx + 0.13}] 6.35

    # gates
    geometry_rect m1 [expr {$cx - 0.13}] [expr {$ntop + 0.14}] [expr {$cx + 0.13}] 3.76
    geometry_rect m1 [expr {$cx - 0.385}] 3.6 [expr {$cx + 0.385}] 3.76

    # drains
    for {set y [expr {$nbottom + 0.27}]} {$y < $ntop - 0.25} {set y [expr {$y + 0.5}]} {
        dcdl_track_via [expr {$cx - 0.255}] $y y x
    }
    foreach side {-1 1} {
        set x [expr {$cx + $side * 0.51}]
        for {set y [expr {$pbottom + 0.27}]} {$y < $ptop - 0.25} {set y [expr {$y + 0.5}]} {
            dcdl_track_via $x $y y x
        }
        geometry_rect m2 [expr {$x - 0.145}] [expr {$pbottom + 0.02}] [expr {$x + 0.145}] [expr {$ptop - 0.02}]
    }
    geometry_rect m2 [expr {$cx - 0.4}] [expr {$nbottom + 0.12}] [expr {$cx - 0.11}] [expr {$pbottom + 0.3}]
    geometry_rect m2 [expr {$cx - 0.655}] [expr {$pbottom + 0.02}] [expr {$cx - 0.11}] [expr {$pbottom + 0.3}]
    geometry_rect m2 [expr {$cx - 0.655}] [expr {$pbottom + 0.6}] [expr {$cx + 0.655}] [expr {$pbottom + 0.9}]
}

# DRAWING

proc draw_dcdl {} {
    global dcdl_pitch dcdl_slots dcdl_rail dcdl_x0 dcdl_top

    load dcdl -force
    set switch [dcdl_device sg13_lv_nmos w 0.15 l 0.13 nf 1 topc 1 botc 0]
    set cap [dcdl_device sg13_lv_nmos w 0.27 l 0.13 nf 1 topc 1 botc 0]
    set mn1 [dcdl_device sg13_lv_nmos w 1.5 l 0.13 nf 1 topc 1 botc 0]
    set mn2 [dcdl_device sg13_lv_nmos w 2.0 l 0.13 nf 1 topc 1 botc 0]
    set mp1 [dcdl_device sg13_lv_pmos w 1.65 l 0.13 nf 2 topc 0 botc 1]
    set mp2 [dcdl_device sg13_lv_pmos w 2.0 l 0.13 nf 2 topc 0 botc 1]

    set x_end [expr {$dcdl_x0 + $dcdl_slots * $dcdl_pitch}]
    set c2 2.4
    set c1 4.6
    set x_in [expr {$c1 + 0.8}]
    set x_mid 6.0
    set x_spine 6.7

    # VSS rails and spine
    geometry_rect psd 0.03 0.03 [expr {$x_spine + 0.4}] 0.33
    geometry_rect psc 0.1 0.1 [expr {$x_spine + 0.33}] 0.26
    geometry_rect m1 0.03 0.05 [expr {$x_spine + 0.4}] 0.31
    set rail_end [expr {$x_end + 0.3}]
    geometry_rect psd $x_spine [expr {$dcdl_rail - 0.15}] [expr {$rail_end - 0.05}] [expr {$dcdl_rail + 0.15}]
    geometry_rect psc [expr {$x_spine + 0.07}] [expr {$dcdl_rail - 0.08}] [expr {$rail_end - 0.12}] [expr {$dcdl_rail + 0.08}]
    geometry_rect m1 $x_spine [expr {$dcdl_rail - 0.13}] $rail_end [expr {$dcdl_rail + 0.13}]
    geometry_rect m1 $x_spine 0 [expr {$x_spine + 0.4}] [dcdl_y 1 2.215]

    # capacitor array
    array set kind [dcdl_assign]
    for {set row 0} {$row < 2} {incr row} {
        for {set slot 0} {$slot < $dcdl_slots} {incr slot} {
            set this $kind($row,$slot)
            set next [expr {$slot + 1 < $dcdl_slots ? $kind($row,[expr {$slot + 1}]) : ""}]
            set cx [expr {$dcdl_x0 + ($slot + 0.5) * $dcdl_pitch}]
            dcdl_unit $switch $cap $row $this $next $cx
            if {![info exists first($row,$this)]} {set first($row,$this) $slot}
            set final($row,$this) $slot
        }
        set y [dcdl_y $row 1.765]
        geometry_rect m2 $x_mid [expr {$y - 0.1}] [expr {$x_end - 0.5 * $dcdl_pitch - 0.145}] [expr {$y + 0.1}]
    }
    geometry_rect m2 $x_mid [expr {[dcdl_y 0 1.765] - 0.1}] [expr {$x_mid + 0.4}] [expr {[dcdl_y 1 1.765] + 0.1}]

    # code pins over the middle of each block
    foreach {row group} {0 C3 1 C2 1 C1 1 C0} {
        set slot [expr {($first($row,$group) + $final($row,$group)) / 2}]
        dcdl_gate_pin $row $group [expr {$dcdl_x0 + ($slot + 0.5) * $dcdl_pitch}]
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        dcdl_gate_pin 1 F$bit [expr {$dcdl_x0 + ($first(1,F$bit) + 0.5) * $dcdl_pitch}]
    }

    # dummy switch gates to VSS, round the row ends
    set cx [expr {$dcdl_x0 + 0.5 * $dcdl_pitch}]
    dcdl_urect 1 m1 [expr {$x_spine + 0.2}] 2.055 [expr {$cx + 0.13}] 2.215
    set cx [expr {$x_end - 0.5 * $dcdl_pitch}]
    dcdl_urect 1 m1 [expr {$cx - 0.13}] 2.055 $rail_end 2.215
    dcdl_urect 1 m1 [expr {$rail_end - 0.2}] 0.15 $rail_end 2.215

    # inverters
    dcdl_inverter $mn2 $mp2 2.0 2.0 $c2
    dcdl_inverter $mn1 $mp1 1.5 1.65 $c1

    # well tie on VDD, 1 um wide for NBL.a
    geometry_rect nwell 0.1 3.59 [expr {$c1 + 0.97}] 6.21
    geometry_rect nsd 0.4 3.9 1.4 5.9
    geometry_rect nsc 0.47 3.97 1.33 5.83
    geometry_rect m1 0.4 3.9 1.4 6.35
    geometry_rect m1 0.4 6.05 [expr {$c1 + 0.13}] 6.35
    dcdl_track_via 0.7 5.6 y x
    dcdl_edge_pin VDD 0.7 top 5.5

    # IN to the first gate
    geometry_rect m1 [expr {$c1 - 0.13}] 3.145 [expr {$x_in + 0.15}] 3.355
    dcdl_track_via $x_in 3.25 x y
    geometry_rect m2 [expr {$x_in - 0.15}] 1.0 [expr {$x_in + 0.15}] 3.395
    dcdl_edge_pin IN $x_in bottom 1.05

    # MID from the first drains to the array and to the second gate
    geometry_rect m2 [expr {$c1 + 0.365}] 4.5 [expr {$x_mid + 0.4}] 4.8
    geometry_rect m1 [expr {$c2 - 0.13}] 3.145 [expr {$c2 + 0.95}] 3.355
    dcdl_track_via [expr {$c2 + 0.8}] 3.25 x x
    geometry_rect m2 [expr {$c2 + 0.655}] 3.15 [expr {$c1 - 0.11}] 3.35

    # OUT from the second drains
    geometry_rect m2 [expr {$c2 - 0.655}] 3.92 [expr {$c2 - 0.365}] 5.9
    dcdl_edge_pin OUT [expr {$c2 - 0.51}] top 5.85

    # VSS pin on the spine
    dcdl_track_via [expr {$x_spine + 0.2}] 0.8 y x
    dcdl_edge_pin VSS [expr {$x_spine + 0.2}] bottom 1.05

    select top cell
    save dcdl
    writeall force $switch $cap $mn1 $mn2 $mp1 $mp2
}

# SAMPLER

# TRACKS

# Via to a track
proc bootsw_tap {channel net x} {
    global bootsw_taps
    lappend bootsw_taps($channel,$net) $x
}

# Track extent only
proc bootsw_reach {channel net x} {
    global bootsw_reaches
    lappend bootsw_reaches($channel,$net) $x
}

proc bootsw_track_centre {channel net} {
    global bootsw_tracks
    lassign $bootsw_tracks($channel,$net) low high
    return [expr {($low + $high) / 2.0}]
}

# Channel of tracks
proc bootsw_channel {channel y nets} {
    global bootsw_tracks
    foreach {net width} $nets {
        if {$net eq "-"} {
            set y [expr {$y + $width}]
            continue
        }
        set y [expr {$y + 0.4}]
        set bootsw_tracks($channel,$net) [list $y [expr {$y + $width}]]
        set y [expr {$y + $width}]
    }
    return [expr {$y + 0.4}]
}

# DEVICES

# Transistor, gate side on y
proc bootsw_device {name model w nf x y} {
    set total_height [expr {$w + 0.55}]
    if {$model eq "sg13_lv_nmos"} {
        set bottom [expr {$y - $total_height}]
        set contacts {topc 1 botc 0}
    } else {
        set bottom $y
        set contacts {topc 0 botc 1}
    }
    box values [geometry_snap $x]um [geometry_snap $bottom]um [geometry_snap $x]um [geometry_snap $bottom]um
    magic::gencell sg13g2::$model $name w $w l 0.13 nf $nf {*}$contacts conn_gates 1 \
        guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] llx lly urx ury
    select clear

    # The PMOS n-well makes the bounding box lopsided, so take the origin from the cell itself
    set parent [cellname list self]
    load [instance list celldef $name]
    select top cell
    lassign [box values] cell_llx cell_lly
    select clear
    load $parent
    set origin_x [expr {$llx - $cell_llx}]
    set origin_y [expr {$lly - $cell_lly}]

    if {$model eq "sg13_lv_nmos"} {
        set diff_bottom [expr {$origin_y - $w / 2.0 - 0.095}]
        set diff_top [expr {$origin_y + $w / 2.0 - 0.095}]
        set gate_y [expr {$diff_top + 0.22}]
    } else {
        set diff_bottom [expr {$origin_y - $w / 2.0 + 0.095}]
        set diff_top [expr {$origin_y + $w / 2.0 + 0.095}]
        set gate_y [expr {$diff_bottom - 0.22}]
    }
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$origin_x + ($k - $nf / 2.0) * 0.51}]
    }
    return [dict create left $llx right $urx stripes $stripes gate_x $origin_x gate_y $gate_y \
        contact_bottom [expr {$diff_bottom + 0.07}] contact_top [expr {$diff_top - 0.07}] \
        diff_bottom $diff_bottom diff_top $diff_top]
}

# Substrate or well tie
# Ties are 1.2 um square, since the kit's deck applies NBL.a (1 um) to an ntap.
proc bootsw_tie {kind x y} {
    if {$kind eq "ntap"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    geometry_rect $diffusion [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    geometry_rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    geometry_rect $contact [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Terminal to track
proc bootsw_drop {channel net x y_from} {
    set y_track [bootsw_track_centre $channel $net]
    if {$y_track < $y_from} {
        geometry_rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.15}] [expr {$x + 0.13}] $y_from
    } else {
        geometry_rect metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y_track + 0.15}]
    }
    bootsw_tap $channel $net $x
}

# Stripes and gate
proc bootsw_connect {terminals side drain gate source} {
    if {$side eq "n"} {
        set stripe_channel C1
        set gate_channel C2N
        set stripe_end [expr {[dict get $terminals contact_bottom] + 0.1}]
        set gate_end [expr {[dict get $terminals gate_y] - 0.05}]
    } else {
        set stripe_channel C3
        set gate_channel C2P
        set stripe_end [expr {[dict get $terminals contact_top] - 0.1}]
        set gate_end [expr {[dict get $terminals gate_y] + 0.05}]
    }
    set k 0
    foreach x [dict get $terminals stripes] {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        bootsw_drop $stripe_channel $net $x $stripe_end
        incr k
    }
    bootsw_drop $gate_channel $gate [dict get $terminals gate_x] $gate_end
}

# Link between channels
proc bootsw_link {net x channels {low ""}} {
    set centres {}
    foreach channel $channels {
        lappend centres [bootsw_track_centre $channel $net]
        bootsw_tap $channel $net $x
    }
    if {$low eq ""} {
        set low [expr {[tcl::mathfunc::min {*}$centres] - 0.15}]
    }
    set high [expr {[tcl::mathfunc::max {*}$centres] + 0.15}]
    geometry_rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# PINS

# Ports are numbered in the schematic's order
proc bootsw_port_index {net} {
    return [expr {[lsearch {VIN VOUT PHI VDD VSS} $net] + 1}]
}

# Via2 on a track and a Metal3 pin from it to the edge at y = edge
proc bootsw_edge_pin {net x y_track edge} {
    geometry_via via2 $x $y_track metal2 metal3
    if {$edge == 0} {
        set low 0
        set high [expr {$y_track + 0.15}]
    } else {
        set low [expr {$y_track - 0.15}]
        set high $edge
    }
    geometry_pin $net [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high c [bootsw_port_index $net]
}

# CELL

proc draw_bootsw {} {
    global bootsw_tracks bootsw_taps bootsw_reaches
    array unset bootsw_tracks
    array unset bootsw_taps
    array unset bootsw_reaches

    cellname create bootsw
    load bootsw
    units microns
    box values 0 0 0 0

    # CHANNELS AND ROWS
    set y [bootsw_channel C1 0.0 {VSS 0.6 PHIB 0.3 CASC 0.3 KICK 0.3 GATE 0.3 CAPBOT 0.6 VIN 1.0 - 0.4 VOUT 1.0}]
    set nmos_top [expr {$y + 2.55}]
    set y [bootsw_channel C2N $nmos_top {GATE 0.3 PHI 0.3 PHIB 0.3 VDD 0.3}]
    set y [bootsw_channel C2P [expr {$y - 0.4}] {PHIB 0.3 PHI 0.3 GATE 0.3 KICK 0.3}]
    set pmos_bottom $y
    set pmos_top [expr {$pmos_bottom + 2.55}]
    set y [bootsw_channel C3 [expr {$pmos_top + 0.2}] {CAPTOP 0.3 GATE 0.3 KICK 0.3 CASC 0.3 PHIB 0.3 VDD 0.6}]
    set cell_top $y

    # NMOS ROW
    set nmos_tie_y [expr {$nmos_top - 1.4}]
    set x 2.2
    bootsw_tie ptap [expr {$x + 0.6}] $nmos_tie_y
    bootsw_drop C1 VSS [expr {$x + 0.6}] [expr {$nmos_tie_y - 0.3}]
    set x [expr {$x + 1.8}]
    # GATE devices, crossing, the rest
    foreach {name w nf drain gate source} {
        XMS  2.0  6 VIN    GATE VOUT
        XM2  2.0  2 VIN    GATE CAPBOT
        XM5  0.5  1 KICK   GATE CAPBOT
        |    -    - -      -    -
        XMC  2.0  2 GATE   VDD  CASC
        XM8  1.0  1 VIN    PHI  CAPBOT
        XM3  2.0  1 CAPBOT PHIB VSS
        XM7  0.5  1 KICK   PHI  CAPBOT
        XMD  2.0  2 CASC   PHIB VSS
        XMIN 1.0  1 PHIB   PHI  VSS
    } {
        if {$name eq "|"} {
            set gate_link_x [expr {$x - 0.1}]
            set x [expr {$x + 0.4}]
            continue
        }
        set terminals [bootsw_device $name sg13_lv_nmos $w $nf $x $nmos_top]
        bootsw_connect $terminals n $drain $gate $source
        set x [expr {[dict get $terminals right] + 0.6}]
    }
    bootsw_tie ptap [expr {$x + 0.6}] $nmos_tie_y
    bootsw_drop C1 VSS [expr {$x + 0.6}] [expr {$nmos_tie_y - 0.3}]
    set vss_pin_x [expr {$x + 1.5}]
    bootsw_reach C1 VSS $vss_pin_x
    set rows_right [expr {$x + 1.2}]

    # PMOS ROW
    # The CAPTOP well of XM1 and XM4 ends 2.2 um before the VDD well (NW.b1).
    set pmos_tie_y [expr {$pmos_bottom + 1.4}]
    set x 2.2
    set well_left [expr {$x - 0.35}]
    bootsw_tie ntap [expr {$x + 0.6}] $pmos_tie_y
    bootsw_drop C3 CAPTOP [expr {$x + 0.6}] [expr {$pmos_tie_y + 0.3}]
    set x [expr {$x + 1.8}]
    set well_bottom [expr {$pmos_tie_y - 0.95}]
    set well_top [expr {$pmos_tie_y + 0.95}]
    foreach {name w nf drain gate source} {
        XM1  2.0  2 GATE   KICK CAPTOP
        XM4  1.0  1 CAPTOP GATE VDD
        -    -    - -      -    -
        XM6  1.0  1 KICK   PHI  VDD
        XMH  2.0  1 CASC   PHIB VDD
        XMIP 2.0  1 PHIB   PHI  VDD
    } {
        if {$name eq "-"} {
            set well_right [expr {$x - 0.6 + 0.35}]
            if {$well_right > $gate_link_x - 0.5} {
                error "bootsw: CAPTOP well runs into the GATE crossing"
            }
            geometry_rect nwell $well_left $well_bottom $well_right $well_top
            set well_left [expr {max($well_right + 2.2, $gate_link_x + 0.6)}]
            set x [expr {$well_left + 0.35}]
            continue
        }
        set terminals [bootsw_device $name sg13_lv_pmos $w $nf $x $pmos_bottom]
        bootsw_connect $terminals p $drain $gate $source
        set well_bottom [expr {min($well_bottom, [dict get $terminals diff_bottom] - 0.45)}]
        set well_top [expr {max($well_top, [dict get $terminals diff_top] + 0.35)}]
        set x [expr {[dict get $terminals right] + 0.6}]
    }
    bootsw_tie ntap [expr {$x + 0.6}] $pmos_tie_y
    bootsw_drop C3 VDD [expr {$x + 0.6}] [expr {$pmos_tie_y + 0.3}]
    geometry_rect nwell $well_left $well_bottom [expr {$x + 1.2 + 0.35}] $well_top

    # LINKS BETWEEN CHANNELS
    bootsw_link GATE $gate_link_x {C1 C2N C2P C3}
    set x [expr {max($rows_right, $x + 1.2) + 0.8}]
    foreach {net channels} {
        KICK {C1 C2P C3}
        PHIB {C1 C2N C2P C3}
        PHI  {C2N C2P}
        CASC {C1 C3}
        VDD  {C2N C3}
    } {
        if {$net eq "PHI"} {
            set phi_x $x
            bootsw_link $net $x $channels 0.4
        } else {
            bootsw_link $net $x $channels
        }
        set x [expr {$x + 0.7}]
    }
    set vdd_pin_x $x
    bootsw_reach C3 VDD $vdd_pin_x

    # BOOST CAPACITOR
    set cap_left [expr {$x + 2.2}]
    set cap_bottom 3.6
    box values [geometry_snap $cap_left]um [geometry_snap $cap_bottom]um [geometry_snap $cap_left]um [geometry_snap $cap_bottom]um
    magic::gencell sg13g2::cap_cmim XCB w 16 l 16
    set cap_right [expr {$cap_left + 17.2}]
    set cap_top [expr {$cap_bottom + 17.2}]

    # Bottom plate to CAPBOT
    set y_bot [bootsw_track_centre C1 CAPBOT]
    set x_stack [expr {$cap_left - 1.6}]
    bootsw_reach C1 CAPBOT $x_stack
    geometry_via via2 $x_stack $y_bot metal2 metal3
    geometry_rect metal3 [expr {$x_stack - 0.15}] [expr {$y_bot - 0.15}] [expr {$x_stack + 0.65}] [expr {$y_bot + 0.15}]
    geometry_via via3 [expr {$x_stack + 0.5}] $y_bot metal3 metal4
    geometry_rect metal4 [expr {$x_stack + 0.35}] [expr {$y_bot - 0.15}] [expr {$x_stack + 1.15}] [expr {$y_bot + 0.15}]
    geometry_via via4 [expr {$x_stack + 1.0}] $y_bot metal4 metal5
    geometry_rect metal5 [expr {$x_stack + 0.85}] [expr {$y_bot - 0.3}] [expr {$cap_left + 0.1}] [expr {$y_bot + 0.3}]

    # Top plate to CAPTOP
    # The plates are on Metal5 and TopMetal1, so each needs a small Via2 to Via4 stack beside the capacitor.
    set y_top [bootsw_track_centre C3 CAPTOP]
    set y_island [expr {$cap_top + 1.0}]
    set x_island [expr {$cap_left + 1.62}]
    geometry_rect metal6 [expr {$cap_left + 0.8}] [expr {$cap_top - 1.2}] [expr {$cap_left + 2.44}] [expr {$y_island + 0.82}]
    geometry_rect metal5 [expr {$x_island - 0.41}] [expr {$y_island - 0.41}] [expr {$x_island + 0.41}] [expr {$y_island + 0.41}]
    geometry_rect via5 [expr {$x_island - 0.31}] [expr {$y_island - 0.31}] [expr {$x_island + 0.31}] [expr {$y_island + 0.31}]
    set x_stack [expr {$cap_left - 0.6}]
    geometry_rect metal5 [expr {$x_stack + 0.85}] [expr {$y_island - 0.15}] $x_island [expr {$y_island + 0.15}]
    geometry_via via4 [expr {$x_stack + 1.0}] $y_island metal4 metal5
    geometry_rect metal4 [expr {$x_stack + 0.35}] [expr {$y_island - 0.15}] [expr {$x_stack + 1.15}] [expr {$y_island + 0.15}]
    geometry_via via3 [expr {$x_stack + 0.5}] $y_island metal3 metal4
    geometry_rect metal3 [expr {$x_stack - 0.15}] [expr {$y_island - 0.15}] [expr {$x_stack + 0.65}] [expr {$y_island + 0.15}]
    geometry_via via2 $x_stack $y_island metal2 metal3
    geometry_rect metal2 [expr {$x_stack - 0.15}] [expr {$y_top - 0.15}] [expr {$x_stack + 0.15}] $y_island
    bootsw_reach C3 CAPTOP $x_stack

    # TRACKS
    bootsw_reach C1 VIN 0.55
    bootsw_reach C1 VOUT 0.55
    foreach key [lsort -unique [concat [array names bootsw_taps] [array names bootsw_reaches]]] {
        lassign [split $key ,] channel net
        lassign $bootsw_tracks($key) low high
        set xs {}
        if {[info exists bootsw_taps($key)]} {
            set xs $bootsw_taps($key)
        }
        if {[info exists bootsw_reaches($key)]} {
            lappend xs {*}$bootsw_reaches($key)
        }
        set xs [lsort -real $xs]
        geometry_rect metal2 [expr {[lindex $xs 0] - 0.15}] $low [expr {[lindex $xs end] + 0.15}] $high
        set centre [expr {($low + $high) / 2.0}]
        if {![info exists bootsw_taps($key)]} {
            continue
        }
        foreach x $bootsw_taps($key) {
            if {$high - $low >= 1.0} {
                geometry_via via1 $x [expr {$centre - 0.25}] metal1 metal2
                geometry_via via1 $x [expr {$centre + 0.25}] metal1 metal2
            } else {
                geometry_via via1 $x $centre metal1 metal2
            }
        }
    }

    # PINS
    lassign $bootsw_tracks(C1,VIN) vin_low vin_high
    lassign $bootsw_tracks(C1,VOUT) vout_low vout_high
    set cell_top [expr {max($cell_top, $cap_top + 2.4)}]
    geometry_rect metal2 0.4 $vout_low 1.6 $cell_top
    geometry_rect via2 0.5 [expr {$cell_top - 0.9}] 1.5 [expr {$cell_top - 0.5}]
    geometry_pin VOUT 0.4 [expr {$cell_top - 1.0}] 1.6 $cell_top c [bootsw_port_index VOUT]

    geometry_rect metal2 0.4 0 1.6 $vin_high
    geometry_rect via2 0.5 0.5 1.5 0.9
    geometry_pin VIN 0.4 0 1.6 1.0 c [bootsw_port_index VIN]
    bootsw_edge_pin VSS $vss_pin_x [bootsw_track_centre C1 VSS] 0
    geometry_via via1 $phi_x 0.55 metal1 metal2
    geometry_rect metal2 [expr {$phi_x - 0.15}] 0.4 [expr {$phi_x + 0.75}] 0.7
    bootsw_edge_pin PHI [expr {$phi_x + 0.6}] 0.55 0
    bootsw_edge_pin VDD $vdd_pin_x [bootsw_track_centre C3 VDD] $cell_top

    # BOUNDARY
    box values 0 0 [geometry_snap $cap_right]um [geometry_snap $cell_top]um
    units internal
    property FIXED_BBOX [box values]
    units microns
    save bootsw

    # Generator cells beside it
    foreach child [cellname list children bootsw] {
        load $child
        save $child
    }
    load bootsw
}

# POLARITY-REVERSING SWITCH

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
    geometry_rect $layer $x1 [prsw_y $side $d1] $x2 [prsw_y $side $d2]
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
    geometry_pin $name $x1 [prsw_y $side $d1] $x2 [prsw_y $side $d2] c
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
            geometry_via via1 $xb [prsw_y $side $d]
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
                geometry_via via1 $x [prsw_y $side $dp]
                geometry_via via1 $x [prsw_y $side $d]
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
            geometry_via via1 $x [prsw_y $side $dp]
            geometry_via via1 $x [prsw_y $side $dg]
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
        geometry_rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]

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
        geometry_rect $layer 0 0 0.85 $h
        geometry_rect $layer [expr {$w - 0.85}] 0 $w $h
    }
    geometry_rect psd [expr {$w - 0.55}] 0.05 [expr {$w - 0.05}] [expr {$h - 0.05}]
    geometry_rect psc [expr {$w - 0.48}] 0.12 [expr {$w - 0.12}] [expr {$h - 0.12}]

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

# CLOCK CORE

# Port rectangles of a drawn leaf, read from its .mag file, in um
proc clkcore_pins {cell} {
  set scale 0.01
  set pins [dict create]
  set file [open $cell.mag]
  set lines [split [read $file] "\n"]
  close $file
  foreach line $lines {
    if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
      set scale [expr {0.01 * $num / double($den)}]
    }
    if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
      if {$layer eq "metal3"} {
        dict lappend pins $name [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
          [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
      }
    }
  }
  return $pins
}

# Place a leaf with its bounding box at x y, mirrored as asked, and return its pins in the top frame
proc clkcore_place {cell name x y flip} {
  load $cell
  select top cell
  lassign [box values] bx0 by0 bx1 by1
  load clkcore
  box values ${x}um ${y}um ${x}um ${y}um
  getcell $cell
  identify $name
  if {[string match *x* $flip]} { sideways }
  if {[string match *y* $flip]} { upsidedown }
  select clear
  set width [expr {$bx1 - $bx0}]
  set height [expr {$by1 - $by0}]
  set placed [dict create]
  dict for {pin rects} [clkcore_pins $cell] {
    foreach rect $rects {
      lassign $rect x0 y0 x1 y1
      set x0 [expr {$x0 - $bx0}]; set x1 [expr {$x1 - $bx0}]
      set y0 [expr {$y0 - $by0}]; set y1 [expr {$y1 - $by0}]
      if {[string match *x* $flip]} { lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1 }
      if {[string match *y* $flip]} { lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1 }
      dict lappend placed $pin [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
  }
  return [list $width $height $placed]
}

proc clkcore_size {cell} {
  load $cell
  select top cell
  lassign [box values] x0 y0 x1 y1
  return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc clkcore_centre {rect} {
  lassign $rect x0 y0 x1 y1
  return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Metal4 from a leaf pin straight up or down to a Metal3 line at y, with Via3 at both ends
proc clkcore_drop {rect y {width 0.6}} {
  lassign [clkcore_centre $rect] x py
  set half [expr {$width / 2.0}]
  geometry_rect metal4 [expr {$x - $half}] [expr {min($py, $y) - $half}] [expr {$x + $half}] [expr {max($py, $y) + $half}]
  geometry_rect via3 [expr {$x - 0.3}] [expr {$py - 0.3}] [expr {$x + 0.3}] [expr {$py + 0.3}]
  geometry_rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
  return $x
}

proc clkcore_pin {pins name} {
  return [lindex [dict get $pins $name] 0]
}

proc draw_clkcore {} {
  lassign [clkcore_size prsw] pw ph
  lassign [clkcore_size bootsw] bw bh
  lassign [clkcore_size dcdl] dw dh
  load clkcore

  # FLOORPLAN
  # prsw on the axis, the samplers beside it above and below the VIP and VIN lines with their inputs
  # towards the axis and their boost capacitors outwards, the DCDLs outside with their inverters inwards
  set gap 3.0
  set band [expr {max($ph, $dh)}]
  set yvip [expr {$band / 2.0 + 2.0}]
  set ysampler [expr {$yvip + 2.0}]
  set xsampler [expr {$pw / 2.0 + $gap}]
  set xdcdl [expr {$xsampler + $bw + $gap}]
  set xedge [expr {$xdcdl + $dw + 6.0}]
  set yvdd [expr {$ysampler + $bh + 2.0}]
  set yvss [expr {$yvdd + 3.0}]

  lassign [clkcore_place prsw xprsw [expr {-$pw / 2.0}] [expr {-$ph / 2.0}] ""] - - prsw
  lassign [clkcore_place bootsw xsap [expr {-$xsampler - $bw}] $ysampler "x"] - - sap
  lassign [clkcore_place bootsw xsan [expr {-$xsampler - $bw}] [expr {-$ysampler - $bh}] "xy"] - - san
  lassign [clkcore_place bootsw xsbp $xsampler $ysampler ""] - - sbp
  lassign [clkcore_place bootsw xsbn $xsampler [expr {-$ysampler - $bh}] "y"] - - sbn
  lassign [clkcore_place dcdl xdcdla [expr {-$xdcdl - $dw}] [expr {-$dh / 2.0}] "x"] - - dcdla
  lassign [clkcore_place dcdl xdcdlb $xdcdl [expr {-$dh / 2.0}] ""] - - dcdlb

  # SUPPLY RAILS
  # VDD inside, VSS outside, at the top and at the bottom, joined at both ends
  foreach side {1 -1} {
    geometry_rect metal3 [expr {-$xedge}] [expr {$side * $yvdd - 1.0}] $xedge [expr {$side * $yvdd + 1.0}]
    geometry_rect metal3 [expr {-$xedge}] [expr {$side * $yvss - 1.0}] $xedge [expr {$side * $yvss + 1.0}]
  }
  foreach side {1 -1} {
    set x [expr {$side * ($xedge - 1.0)}]
    clkcore_drop [list [expr {$x - 0.5}] [expr {-$yvss - 0.5}] [expr {$x + 0.5}] [expr {-$yvss + 0.5}]] $yvss 1.0
    set x [expr {$side * ($xedge - 3.0)}]
    clkcore_drop [list [expr {$x - 0.5}] [expr {-$yvdd - 0.5}] [expr {$x + 0.5}] [expr {-$yvdd + 0.5}]] $yvdd 1.0
  }
  foreach {pins half} [list $prsw 0 $sap 1 $san -1 $sbp 1 $sbn -1 $dcdla 0 $dcdlb 0] {
    foreach net {VDD VSS} rail [list $yvdd $yvss] {
      foreach rect [dict get $pins $net] {
        lassign [clkcore_centre $rect] x y
        set side $half
        if {$side == 0} { set side [expr {$y > 0 ? 1 : -1}] }
        clkcore_drop $rect [expr {$side * $rail}]
      }
    }
  }
  geometry_pin VDD [expr {-$xedge}] [expr {$yvdd - 1.0}] [expr {-$xedge + 1.0}] [expr {$yvdd + 1.0}]
  geometry_pin VSS [expr {-$xedge}] [expr {$yvss - 1.0}] [expr {-$xedge + 1.0}] [expr {$yvss + 1.0}]

  # VIP AND VIN
  # One Metal3 line each from the axis to the two samplers of its side, so all four see the same length
  foreach net {VIP VIN} side {1 -1} prswpin {VIP VIN} p {sap san} b {sbp sbn} {
    set y [expr {$side * $yvip}]
    set xa [lindex [clkcore_centre [clkcore_pin [set $p] VIN]] 0]
    set xb [lindex [clkcore_centre [clkcore_pin [set $b] VIN]] 0]
    geometry_rect metal3 [expr {$xa - 0.5}] [expr {$y - 0.5}] [expr {$xb + 0.5}] [expr {$y + 0.5}]
    clkcore_drop [clkcore_pin $prsw $prswpin] $y 1.0
    clkcore_drop [clkcore_pin [set $p] VIN] $y
    clkcore_drop [clkcore_pin [set $b] VIN] $y
    geometry_pin $net -0.5 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]
  }

  # DELAYED CLOCKS
  # The DCDL output runs on a Metal3 line across the middle to both samplers of its channel
  foreach net {PHIDA PHIDB} delay {dcdla dcdlb} p {sap sbp} n {san sbn} {
    set xo [lindex [clkcore_centre [clkcore_pin [set $delay] OUT]] 0]
    set xs [lindex [clkcore_centre [clkcore_pin [set $p] PHI]] 0]
    geometry_rect metal3 [expr {min($xo, $xs) - 0.3}] -0.3 [expr {max($xo, $xs) + 0.3}] 0.3
    clkcore_drop [clkcore_pin [set $delay] OUT] 0
    clkcore_drop [clkcore_pin [set $p] PHI] 0
    clkcore_drop [clkcore_pin [set $n] PHI] 0
    geometry_pin $net [expr {($xo + $xs) / 2.0 - 0.3}] -0.3 [expr {($xo + $xs) / 2.0 + 0.3}] 0.3
  }

  # PORTS ON THE LEAVES
  foreach {pins pin net} [list $sap VOUT TOPAP $san VOUT TOPAN $sbp VOUT TOPBP $sbn VOUT TOPBN \
      $dcdla IN PHIA $dcdlb IN PHIB $prsw EDGEP EDGEP $prsw EDGEN EDGEN $prsw POL POL $prsw CAL CAL] {
    geometry_pin $net {*}[clkcore_pin $pins $pin]
  }
  foreach {pins channel} [list $dcdla A $dcdlb B] {
    foreach bit {3 2 1 0} { geometry_pin C${channel}$bit {*}[clkcore_pin $pins C$bit] }
    foreach bit {7 6 5 4 3 2 1 0} { geometry_pin F${channel}$bit {*}[clkcore_pin $pins F$bit] }
  }
  save clkcore
}

# BUILD
draw_dcdl
draw_bootsw
draw_prsw
draw_clkcore
writeall force
quit -noprompt
