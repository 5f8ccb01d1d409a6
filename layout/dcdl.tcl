# DCDL GEOMETRY
# Lengths in um. Every unit of the capacitor array is the same slice of
# pitch dcdl_pitch, and rows repeat every dcdl_row_pitch.

set dcdl_pitch 1.44
set dcdl_row_pitch 4.7
set dcdl_rows 3
set dcdl_slots 40
set dcdl_x0 6.0
set dcdl_top 15.3

# track bottoms within a row, each track 0.2 high
array set dcdl_track {
    SC3 0.53  SC2 0.94  SC1 1.35  SC0 1.76
    MID 2.175
    C3 2.59  C2 3.0  C1 3.41  C0 3.82  VSS 4.23
}

proc dcdl_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc dcdl_rect {layer x1 y1 x2 y2} {
    box values [dcdl_snap $x1]um [dcdl_snap $y1]um [dcdl_snap $x2]um [dcdl_snap $y2]um
    paint $layer
}

# Via1 of 0.2 um. The Metal1 endcap runs along m1dir and the Metal2 endcap
# along m2dir (x or y), so that a via on a track never widens the track.
proc dcdl_via1 {x y m1dir m2dir} {
    set x1 [dcdl_snap [expr {$x - 0.1}]]
    set y1 [dcdl_snap [expr {$y - 0.1}]]
    set x2 [dcdl_snap [expr {$x + 0.1}]]
    set y2 [dcdl_snap [expr {$y + 0.1}]]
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

# Metal2 landing, Via2 and the 0.6 um Metal3 pin at the top or bottom edge
proc dcdl_pin {name x edge} {
    global dcdl_top
    if {$edge eq "top"} {
        dcdl_rect m2 [expr {$x - 0.3}] [expr {$dcdl_top - 1.05}] [expr {$x + 0.3}] $dcdl_top
        dcdl_via2 $x [expr {$dcdl_top - 0.3}]
        set y1 [expr {$dcdl_top - 0.6}]
    } else {
        dcdl_rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.05
        dcdl_via2 $x 0.3
        set y1 0
    }
    dcdl_rect m3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y1 + 0.6}]
    label $name c m3
    port make
}

proc dcdl_place {cell x y} {
    box values [dcdl_snap $x]um [dcdl_snap $y]um [dcdl_snap $x]um [dcdl_snap $y]um
    getcell $cell child 0 0
}

proc dcdl_device {type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type dcdl_proto {*}$args \
        nf 1 m 1 viasrc 0 viadrn 0 viagate 0 guard 0
    set cell [instance list celldef dcdl_proto]
    select cell dcdl_proto
    delete
    select clear
    return $cell
}

# SLOT ASSIGNMENT
# Coarse units are spread along the rows by largest deficit, so every code
# bit is interleaved over the whole array. The fine units sit in the middle
# of the top row, below their pins.

proc dcdl_assign {} {
    global dcdl_rows dcdl_slots
    set groups {C3 56 C2 28 C1 14 C0 7}
    set total 105
    foreach {group count} $groups {set placed($group) 0}

    for {set row 0} {$row < $dcdl_rows} {incr row} {
        for {set slot 0} {$slot < $dcdl_slots} {incr slot} {
            set kind($row,$slot) coarse
        }
        set kind($row,0) dummy
        set kind($row,[expr {$dcdl_slots - 1}]) dummy
    }
    set top [expr {$dcdl_rows - 1}]
    set kind($top,0) SFDL
    set kind($top,[expr {$dcdl_slots - 1}]) SFDR
    for {set bit 0} {$bit < 8} {incr bit} {
        set kind($top,[expr {16 + $bit}]) F$bit
    }
    set kind(0,[expr {$dcdl_slots - 2}]) dummy

    set index 0
    for {set row 0} {$row < $dcdl_rows} {incr row} {
        for {set slot 0} {$slot < $dcdl_slots} {incr slot} {
            if {$kind($row,$slot) ne "coarse"} continue
            incr index
            set best ""
            set best_deficit -1e9
            foreach {group count} $groups {
                set deficit [expr {double($index) * $count / $total - $placed($group)}]
                if {$deficit > $best_deficit + 1e-9} {
                    set best $group
                    set best_deficit $deficit
                }
            }
            incr placed($best)
            set kind($row,$slot) $best
        }
    }
    return [array get kind]
}

# UNIT
# Capacitor below, switch above, with the switch drain on the MID track,
# its gate stub crossing the code tracks and its source tied to the
# capacitor gate through the SC stub.

proc dcdl_unit {switch cap kind left base} {
    global dcdl_track
    set cx [expr {$left + 0.54}]
    set cap_y [expr {$base + 0.905}]
    set switch_y [expr {$base + 2.43}]
    dcdl_place $cap $cx $cap_y
    dcdl_place $switch $cx $switch_y

    # capacitor source and drain to the rail
    dcdl_rect m1 [expr {$cx - 0.415}] [expr {$base + 0.15}] [expr {$cx - 0.155}] [expr {$cap_y - 0.025}]
    dcdl_rect m1 [expr {$cx + 0.155}] [expr {$base + 0.15}] [expr {$cx + 0.415}] [expr {$cap_y - 0.025}]

    if {$kind eq "dummy"} {
        dcdl_rect m1 [expr {$cx - 0.39}] [expr {$base + 0.15}] [expr {$cx + 0.415}] [expr {$switch_y + 0.315}]
        return
    }

    # switch drain on MID
    dcdl_rect m1 [expr {$cx - 0.45}] [expr {$base + 2.05}] [expr {$cx - 0.135}] [expr {$base + 2.38}]
    dcdl_via1 [expr {$cx - 0.29}] [expr {$base + $dcdl_track(MID) + 0.1}] x x

    # SC node
    dcdl_rect m1 [expr {$cx - 0.13}] [expr {$cap_y + 0.185}] [expr {$cx + 0.81}] [expr {$cap_y + 0.345}]
    dcdl_rect m1 [expr {$cx + 0.155}] [expr {$switch_y - 0.215}] [expr {$cx + 0.81}] [expr {$switch_y - 0.055}]
    dcdl_rect m1 [expr {$cx + 0.6}] [expr {$base + 0.48}] [expr {$cx + 0.81}] [expr {$switch_y - 0.055}]
    if {[string match C? $kind]} {
        dcdl_via1 [expr {$cx + 0.705}] [expr {$base + $dcdl_track(S$kind) + 0.1}] y x
    }

    # gate stub
    dcdl_rect m1 [expr {$cx - 0.15}] [expr {$switch_y + 0.155}] [expr {$cx + 0.15}] [expr {$base + 4.48}]
    switch -glob -- $kind {
        C? {dcdl_via1 $cx [expr {$base + $dcdl_track($kind) + 0.1}] x x}
        SFD? {dcdl_via1 $cx [expr {$base + $dcdl_track(VSS) + 0.1}] x x}
    }
}

# INVERTERS
# MN1/MP1 drive MID, MN2/MP2 restore it to OUT. Both gates are contacted
# between the NMOS and the PMOS, and the drains are joined in Metal2.

proc dcdl_inverter {nmos pmos nwidth pwidth cx} {
    set ntop 2.65
    set pbottom 3.9
    set nbottom [expr {$ntop - $nwidth}]
    set ptop [expr {$pbottom + $pwidth}]
    dcdl_place $nmos $cx [expr {$ntop - $nwidth / 2.0 + 0.095}]
    dcdl_place $pmos $cx [expr {$pbottom + $pwidth / 2.0 - 0.095}]

    # sources to the rails
    dcdl_rect m1 [expr {$cx + 0.125}] 0.15 [expr {$cx + 0.385}] [expr {$nbottom + 0.2}]
    dcdl_rect m1 [expr {$cx + 0.125}] [expr {$ptop - 0.2}] [expr {$cx + 0.385}] 8.7

    # gate link
    dcdl_rect m1 [expr {$cx - 0.13}] 2.79 [expr {$cx + 0.13}] 3.76

    # drains
    for {set y [expr {$nbottom + 0.27}]} {$y < $ntop - 0.25} {set y [expr {$y + 0.5}]} {
        dcdl_via1 [expr {$cx - 0.255}] $y y x
    }
    for {set y [expr {$pbottom + 0.27}]} {$y < $ptop - 0.25} {set y [expr {$y + 0.5}]} {
        dcdl_via1 [expr {$cx - 0.255}] $y y x
    }
    dcdl_rect m2 [expr {$cx - 0.4}] [expr {$nbottom + 0.12}] [expr {$cx - 0.11}] [expr {$ptop - 0.12}]
}

# DRAWING

proc draw_dcdl {} {
    global dcdl_pitch dcdl_row_pitch dcdl_rows dcdl_slots dcdl_x0 dcdl_top dcdl_track

    load dcdl -force
    set switch [dcdl_device sg13_lv_nmos w 0.15 l 0.13 topc 1 botc 0]
    set cap [dcdl_device sg13_lv_nmos w 0.27 l 0.13 topc 1 botc 0]
    set mn1 [dcdl_device sg13_lv_nmos w 1.5 l 0.13 topc 1 botc 0]
    set mn2 [dcdl_device sg13_lv_nmos w 2.0 l 0.13 topc 1 botc 0]
    set mp1 [dcdl_device sg13_lv_pmos w 3.0 l 0.13 topc 0 botc 1]
    set mp2 [dcdl_device sg13_lv_pmos w 4.0 l 0.13 topc 0 botc 1]

    set x_end [expr {$dcdl_x0 + $dcdl_slots * $dcdl_pitch}]
    set x_mid 4.5
    set x_spine 5.2
    set c2 1.5
    set c1 3.1
    set x_in [expr {$c1 + 0.75}]

    # rails and spine
    for {set row 0} {$row < $dcdl_rows} {incr row} {
        set base [expr {$row * $dcdl_row_pitch}]
        set start [expr {$row == 0 ? 0 : $x_spine}]
        dcdl_rect psd $start $base $x_end [expr {$base + 0.3}]
        dcdl_rect psc [expr {$start + 0.07}] [expr {$base + 0.07}] [expr {$x_end - 0.07}] [expr {$base + 0.23}]
        dcdl_rect m1 $start [expr {$base + 0.02}] $x_end [expr {$base + 0.28}]
    }
    set last_base [expr {($dcdl_rows - 1) * $dcdl_row_pitch}]
    dcdl_rect m1 $x_spine 0 [expr {$x_spine + 0.6}] [expr {$last_base + 4.48}]

    # array
    array set kind [dcdl_assign]
    for {set row 0} {$row < $dcdl_rows} {incr row} {
        set base [expr {$row * $dcdl_row_pitch}]
        for {set slot 0} {$slot < $dcdl_slots} {incr slot} {
            dcdl_unit $switch $cap $kind($row,$slot) [expr {$dcdl_x0 + $slot * $dcdl_pitch}] $base
        }
    }

    # tracks
    set sc_column(SC3) [expr {$x_end + 0.2}]
    set sc_column(SC2) [expr {$x_end + 0.62}]
    set sc_column(SC1) [expr {$x_end + 1.04}]
    set sc_column(SC0) [expr {$x_end + 1.46}]
    set code_column(C3) [expr {$x_end + 2.0}]
    set code_column(C2) [expr {$x_end + 2.9}]
    set code_column(C1) [expr {$x_end + 3.8}]
    set code_column(C0) [expr {$x_end + 4.7}]
    for {set row 0} {$row < $dcdl_rows} {incr row} {
        set base [expr {$row * $dcdl_row_pitch}]
        foreach net {SC3 SC2 SC1 SC0} {
            set y [expr {$base + $dcdl_track($net)}]
            dcdl_rect m2 [expr {$dcdl_x0 + 0.3}] $y [expr {$sc_column($net) + 0.25}] [expr {$y + 0.2}]
            dcdl_via1 [expr {$sc_column($net) + 0.105}] [expr {$y + 0.1}] y x
        }
        foreach net {C3 C2 C1 C0} {
            set y [expr {$base + $dcdl_track($net)}]
            dcdl_rect m2 [expr {$dcdl_x0 + 0.3}] $y [expr {$code_column($net) + 0.25}] [expr {$y + 0.2}]
            dcdl_via1 [expr {$code_column($net) + 0.105}] [expr {$y + 0.1}] y x
        }
        set y [expr {$base + $dcdl_track(MID)}]
        dcdl_rect m2 $x_mid $y $x_end [expr {$y + 0.2}]
        set y [expr {$base + $dcdl_track(VSS)}]
        dcdl_rect m2 $x_spine $y $x_end [expr {$y + 0.2}]
        dcdl_via1 [expr {$x_spine + 0.3}] [expr {$y + 0.1}] y x
    }

    # columns joining the rows
    foreach net {SC3 SC2 SC1 SC0} {
        dcdl_rect m1 $sc_column($net) [expr {$dcdl_track($net) - 0.05}] \
            [expr {$sc_column($net) + 0.21}] [expr {$last_base + $dcdl_track($net) + 0.25}]
    }
    foreach net {C3 C2 C1 C0} {
        dcdl_rect m1 $code_column($net) [expr {$dcdl_track($net) - 0.05}] \
            [expr {$code_column($net) + 0.21}] [expr {$dcdl_top - 0.75}]
        dcdl_via1 [expr {$code_column($net) + 0.105}] [expr {$dcdl_top - 0.9}] y x
        dcdl_pin $net [expr {$code_column($net) + 0.105}] top
    }
    dcdl_rect m2 $x_mid $dcdl_track(MID) [expr {$x_mid + 0.4}] [expr {$last_base + $dcdl_track(MID) + 0.2}]

    # fine pins straight above their units
    set top_base [expr {($dcdl_rows - 1) * $dcdl_row_pitch}]
    for {set bit 0} {$bit < 8} {incr bit} {
        set cx [expr {$dcdl_x0 + (16 + $bit) * $dcdl_pitch + 0.54}]
        dcdl_rect m1 [expr {$cx - 0.105}] [expr {$top_base + 4.4}] [expr {$cx + 0.105}] [expr {$dcdl_top - 0.75}]
        dcdl_via1 $cx [expr {$dcdl_top - 0.9}] y x
        dcdl_pin F$bit $cx top
    }

    # inverters
    dcdl_inverter $mn2 $mp2 2.0 4.0 $c2
    dcdl_inverter $mn1 $mp1 1.5 3.0 $c1

    # well tie on VDD, at least 1 um wide for NBL.a
    dcdl_rect nwell 0 3.59 [expr {$c1 + 0.8}] 9.9
    dcdl_rect nsd 0.35 8.6 [expr {$c1 + 0.5}] 9.6
    dcdl_rect nsc 0.42 8.67 [expr {$c1 + 0.43}] 9.53
    dcdl_rect m1 0.1 8.6 [expr {$c1 + 0.7}] 9.6

    # IN to the first gate and down to its pin
    dcdl_rect m1 [expr {$c1 - 0.13}] 3.145 [expr {$x_in + 0.15}] 3.355
    dcdl_via1 $x_in 3.25 x y
    dcdl_rect m2 [expr {$x_in - 0.145}] 0 [expr {$x_in + 0.145}] 3.35
    dcdl_pin IN $x_in bottom

    # MID from the first drain to the column and to the second gate
    dcdl_rect m2 [expr {$c1 - 0.4}] 5.0 [expr {$x_mid + 0.4}] 5.3
    dcdl_rect m1 [expr {$c2 - 0.13}] 3.145 [expr {$c2 + 0.555}] 3.355
    dcdl_via1 [expr {$c2 + 0.4}] 3.25 x x
    dcdl_rect m2 [expr {$c2 + 0.255}] 3.15 [expr {$c1 - 0.11}] 3.35

    # OUT from the second drain up to its pin
    dcdl_rect m2 [expr {$c2 - 0.4}] 2.0 [expr {$c2 - 0.11}] $dcdl_top
    dcdl_pin OUT [expr {$c2 - 0.255}] top

    # supply pins
    dcdl_via1 0.3 9.1 y x
    dcdl_rect m2 0 9.0 0.6 $dcdl_top
    dcdl_pin VDD 0.3 top
    dcdl_via1 [expr {$x_spine + 0.3}] 0.8 y x
    dcdl_pin VSS [expr {$x_spine + 0.3}] bottom

    select top cell
    save dcdl
    writeall force $switch $cap $mn1 $mn2 $mp1 $mp2
}
