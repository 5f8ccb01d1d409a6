# DCDL GEOMETRY
# Lengths in um. The two rows of capacitor units share the VSS rail at
# dcdl_rail, and the lower row is mirrored about it.

set dcdl_pitch 1.1
set dcdl_slots 59
set dcdl_rail 3.45
set dcdl_x0 7.3
set dcdl_top 6.9

proc dcdl_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc dcdl_rect {layer x1 y1 x2 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [dcdl_snap $x1]um [dcdl_snap $y1]um [dcdl_snap $x2]um [dcdl_snap $y2]um
    paint $layer
}

# Via1 of 0.2 um. The Metal1 endcap runs along m1dir and the Metal2 endcap
# along m2dir (x or y), so that a via on a track never widens the track.
proc dcdl_via1 {x y m1dir m2dir} {
    set x1 [expr {$x - 0.1}]
    set y1 [expr {$y - 0.1}]
    set x2 [expr {$x + 0.1}]
    set y2 [expr {$y + 0.1}]
    dcdl_rect via1 $x1 $y1 $x2 $y2
    if {$m1dir eq "x"} {
        dcdl_rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.005}] [expr {$x2 + 0.05}] [expr {$y2 + 0.005}]
    } else {
        dcdl_rect m1 [expr {$x1 - 0.005}] [expr {$y1 - 0.05}] [expr {$x2 + 0.005}] [expr {$y2 + 0.05}]
    }
    if {$m2dir eq "x"} {
        dcdl_rect m2 [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2
    } else {
        dcdl_rect m2 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    }
}

proc dcdl_via2 {x y} {
    dcdl_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    dcdl_rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    dcdl_rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

# Metal2 landing from y_from, Via2 and the 0.6 um Metal3 pin on the edge
proc dcdl_pin {name x edge y_from} {
    global dcdl_top
    if {$edge eq "top"} {
        dcdl_rect m2 [expr {$x - 0.3}] $y_from [expr {$x + 0.3}] $dcdl_top
        dcdl_via2 $x [expr {$dcdl_top - 0.3}]
        set y1 [expr {$dcdl_top - 0.6}]
    } else {
        dcdl_rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y_from
        dcdl_via2 $x 0.3
        set y1 0
    }
    dcdl_rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y1 + 0.6}]
    label $name c m3
    port make
}

proc dcdl_place {cell x y {flip 0}} {
    box values [dcdl_snap $x]um [dcdl_snap $y]um [dcdl_snap $x]um [dcdl_snap $y]um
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
    dcdl_rect $layer $x1 [dcdl_y $row $y1] $x2 [dcdl_y $row $y2]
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
    dcdl_via1 [expr {$cx - 0.29}] [dcdl_y $row 1.765] x x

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
    dcdl_via1 $cx [dcdl_y $row 2.6] x x
    if {$row == 0} {
        dcdl_pin $name $cx bottom [dcdl_y $row 2.455]
    } else {
        dcdl_pin $name $cx top [dcdl_y $row 2.455]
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
    dcdl_rect m1 [expr {$cx + 0.125}] 0.15 [expr {$cx + 0.385}] [expr {$nbottom + 0.2}]
    dcdl_rect m1 [expr {$cx - 0.13}] [expr {$ptop - 0.2}] [expr {$cx + 0.13}] 6.35

    # gates
    dcdl_rect m1 [expr {$cx - 0.13}] [expr {$ntop + 0.14}] [expr {$cx + 0.13}] 3.76
    dcdl_rect m1 [expr {$cx - 0.385}] 3.6 [expr {$cx + 0.385}] 3.76

    # drains
    for {set y [expr {$nbottom + 0.27}]} {$y < $ntop - 0.25} {set y [expr {$y + 0.5}]} {
        dcdl_via1 [expr {$cx - 0.255}] $y y x
    }
    foreach side {-1 1} {
        set x [expr {$cx + $side * 0.51}]
        for {set y [expr {$pbottom + 0.27}]} {$y < $ptop - 0.25} {set y [expr {$y + 0.5}]} {
            dcdl_via1 $x $y y x
        }
        dcdl_rect m2 [expr {$x - 0.145}] [expr {$pbottom + 0.02}] [expr {$x + 0.145}] [expr {$ptop - 0.02}]
    }
    dcdl_rect m2 [expr {$cx - 0.4}] [expr {$nbottom + 0.12}] [expr {$cx - 0.11}] [expr {$pbottom + 0.3}]
    dcdl_rect m2 [expr {$cx - 0.655}] [expr {$pbottom + 0.02}] [expr {$cx - 0.11}] [expr {$pbottom + 0.3}]
    dcdl_rect m2 [expr {$cx - 0.655}] [expr {$pbottom + 0.6}] [expr {$cx + 0.655}] [expr {$pbottom + 0.9}]
}

# DRAWING

proc draw_dcdl {} {
    global dcdl_pitch dcdl_slots dcdl_rail dcdl_x0 dcdl_top

    load dcdl -force
    set switch [dcdl_device sg13_lv_nmos w 0.15 l 0.13 nf 1 topc 1 botc 0]
    set cap [dcdl_device sg13_lv_nmos w 0.27 l 0.13 nf 1 topc 1 botc 0]
    set mn1 [dcdl_device sg13_lv_nmos w 1.5 l 0.13 nf 1 topc 1 botc 0]
    set mn2 [dcdl_device sg13_lv_nmos w 2.0 l 0.13 nf 1 topc 1 botc 0]
    set mp1 [dcdl_device sg13_lv_pmos w 1.5 l 0.13 nf 2 topc 0 botc 1]
    set mp2 [dcdl_device sg13_lv_pmos w 2.0 l 0.13 nf 2 topc 0 botc 1]

    set x_end [expr {$dcdl_x0 + $dcdl_slots * $dcdl_pitch}]
    set c2 2.4
    set c1 4.6
    set x_in [expr {$c1 + 0.8}]
    set x_mid 6.0
    set x_spine 6.7

    # VSS rails and spine
    dcdl_rect psd 0.03 0.03 [expr {$x_spine + 0.4}] 0.33
    dcdl_rect psc 0.1 0.1 [expr {$x_spine + 0.33}] 0.26
    dcdl_rect m1 0.03 0.05 [expr {$x_spine + 0.4}] 0.31
    set rail_end [expr {$x_end + 0.3}]
    dcdl_rect psd $x_spine [expr {$dcdl_rail - 0.15}] [expr {$rail_end - 0.05}] [expr {$dcdl_rail + 0.15}]
    dcdl_rect psc [expr {$x_spine + 0.07}] [expr {$dcdl_rail - 0.08}] [expr {$rail_end - 0.12}] [expr {$dcdl_rail + 0.08}]
    dcdl_rect m1 $x_spine [expr {$dcdl_rail - 0.13}] $rail_end [expr {$dcdl_rail + 0.13}]
    dcdl_rect m1 $x_spine 0 [expr {$x_spine + 0.4}] [dcdl_y 1 2.215]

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
        dcdl_rect m2 $x_mid [expr {$y - 0.1}] [expr {$x_end - 0.5 * $dcdl_pitch - 0.145}] [expr {$y + 0.1}]
    }
    dcdl_rect m2 $x_mid [expr {[dcdl_y 0 1.765] - 0.1}] [expr {$x_mid + 0.4}] [expr {[dcdl_y 1 1.765] + 0.1}]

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
    dcdl_inverter $mn1 $mp1 1.5 1.5 $c1

    # well tie on VDD, 1 um wide for NBL.a
    dcdl_rect nwell 0.1 3.59 [expr {$c1 + 0.97}] 6.21
    dcdl_rect nsd 0.4 3.9 1.4 5.9
    dcdl_rect nsc 0.47 3.97 1.33 5.83
    dcdl_rect m1 0.4 3.9 1.4 6.35
    dcdl_rect m1 0.4 6.05 [expr {$c1 + 0.13}] 6.35
    dcdl_via1 0.7 5.6 y x
    dcdl_pin VDD 0.7 top 5.5

    # IN to the first gate
    dcdl_rect m1 [expr {$c1 - 0.13}] 3.145 [expr {$x_in + 0.15}] 3.355
    dcdl_via1 $x_in 3.25 x y
    dcdl_rect m2 [expr {$x_in - 0.15}] 1.0 [expr {$x_in + 0.15}] 3.395
    dcdl_pin IN $x_in bottom 1.05

    # MID from the first drains to the array and to the second gate
    dcdl_rect m2 [expr {$c1 + 0.365}] 4.5 [expr {$x_mid + 0.4}] 4.8
    dcdl_rect m1 [expr {$c2 - 0.13}] 3.145 [expr {$c2 + 0.95}] 3.355
    dcdl_via1 [expr {$c2 + 0.8}] 3.25 x x
    dcdl_rect m2 [expr {$c2 + 0.655}] 3.15 [expr {$c1 - 0.11}] 3.35

    # OUT from the second drains
    dcdl_rect m2 [expr {$c2 - 0.655}] 3.92 [expr {$c2 - 0.365}] 5.9
    dcdl_pin OUT [expr {$c2 - 0.51}] top 5.85

    # VSS pin on the spine
    dcdl_via1 [expr {$x_spine + 0.2}] 0.8 y x
    dcdl_pin VSS [expr {$x_spine + 0.2}] bottom 1.05

    select top cell
    save dcdl
    writeall force $switch $cap $mn1 $mn2 $mp1 $mp2
}
