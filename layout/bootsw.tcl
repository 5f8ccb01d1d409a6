# GEOMETRY HELPERS

proc bootsw_snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc bootsw_rect {layer x1 y1 x2 y2} {
    box values [bootsw_snap $x1]um [bootsw_snap $y1]um [bootsw_snap $x2]um [bootsw_snap $y2]um
    paint $layer
}

proc bootsw_via {via lower upper x y} {
    bootsw_rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bootsw_rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bootsw_rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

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
    box values [bootsw_snap $x]um [bootsw_snap $bottom]um [bootsw_snap $x]um [bootsw_snap $bottom]um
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
    bootsw_rect $diffusion [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    bootsw_rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    bootsw_rect $contact [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Terminal to track
proc bootsw_drop {channel net x y_from} {
    set y_track [bootsw_track_centre $channel $net]
    if {$y_track < $y_from} {
        bootsw_rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.15}] [expr {$x + 0.13}] $y_from
    } else {
        bootsw_rect metal1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y_track + 0.15}]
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
    bootsw_rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# PINS

# Label the Metal3 under the box as a port, numbered in the schematic's order
proc bootsw_port {net} {
    label $net c metal3
    select area label
    port make [expr {[lsearch {VIN VOUT PHI VDD VSS} $net] + 1}]
    select clear
}

proc bootsw_pin {net x y_track edge} {
    bootsw_via via2 metal2 metal3 $x $y_track
    if {$edge == 0} {
        set low 0
        set high [expr {$y_track + 0.15}]
    } else {
        set low [expr {$y_track - 0.15}]
        set high $edge
    }
    bootsw_rect metal3 [expr {$x - 0.4}] $low [expr {$x + 0.4}] $high
    bootsw_port $net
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
            bootsw_rect nwell $well_left $well_bottom $well_right $well_top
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
    bootsw_rect nwell $well_left $well_bottom [expr {$x + 1.2 + 0.35}] $well_top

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
    box values [bootsw_snap $cap_left]um [bootsw_snap $cap_bottom]um [bootsw_snap $cap_left]um [bootsw_snap $cap_bottom]um
    magic::gencell sg13g2::cap_cmim XCB w 16 l 16
    set cap_right [expr {$cap_left + 17.2}]
    set cap_top [expr {$cap_bottom + 17.2}]

    # Bottom plate to CAPBOT
    set y_bot [bootsw_track_centre C1 CAPBOT]
    set x_stack [expr {$cap_left - 1.6}]
    bootsw_reach C1 CAPBOT $x_stack
    bootsw_via via2 metal2 metal3 $x_stack $y_bot
    bootsw_rect metal3 [expr {$x_stack - 0.15}] [expr {$y_bot - 0.15}] [expr {$x_stack + 0.65}] [expr {$y_bot + 0.15}]
    bootsw_via via3 metal3 metal4 [expr {$x_stack + 0.5}] $y_bot
    bootsw_rect metal4 [expr {$x_stack + 0.35}] [expr {$y_bot - 0.15}] [expr {$x_stack + 1.15}] [expr {$y_bot + 0.15}]
    bootsw_via via4 metal4 metal5 [expr {$x_stack + 1.0}] $y_bot
    bootsw_rect metal5 [expr {$x_stack + 0.85}] [expr {$y_bot - 0.3}] [expr {$cap_left + 0.1}] [expr {$y_bot + 0.3}]

    # Top plate to CAPTOP
    # The plates are on Metal5 and TopMetal1, so each needs a small Via2 to Via4 stack beside the capacitor.
    set y_top [bootsw_track_centre C3 CAPTOP]
    set y_island [expr {$cap_top + 1.0}]
    set x_island [expr {$cap_left + 1.62}]
    bootsw_rect metal6 [expr {$cap_left + 0.8}] [expr {$cap_top - 1.2}] [expr {$cap_left + 2.44}] [expr {$y_island + 0.82}]
    bootsw_rect metal5 [expr {$x_island - 0.41}] [expr {$y_island - 0.41}] [expr {$x_island + 0.41}] [expr {$y_island + 0.41}]
    bootsw_rect via5 [expr {$x_island - 0.31}] [expr {$y_island - 0.31}] [expr {$x_island + 0.31}] [expr {$y_island + 0.31}]
    set x_stack [expr {$cap_left - 0.6}]
    bootsw_rect metal5 [expr {$x_stack + 0.85}] [expr {$y_island - 0.15}] $x_island [expr {$y_island + 0.15}]
    bootsw_via via4 metal4 metal5 [expr {$x_stack + 1.0}] $y_island
    bootsw_rect metal4 [expr {$x_stack + 0.35}] [expr {$y_island - 0.15}] [expr {$x_stack + 1.15}] [expr {$y_island + 0.15}]
    bootsw_via via3 metal3 metal4 [expr {$x_stack + 0.5}] $y_island
    bootsw_rect metal3 [expr {$x_stack - 0.15}] [expr {$y_island - 0.15}] [expr {$x_stack + 0.65}] [expr {$y_island + 0.15}]
    bootsw_via via2 metal2 metal3 $x_stack $y_island
    bootsw_rect metal2 [expr {$x_stack - 0.15}] [expr {$y_top - 0.15}] [expr {$x_stack + 0.15}] $y_island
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
        bootsw_rect metal2 [expr {[lindex $xs 0] - 0.15}] $low [expr {[lindex $xs end] + 0.15}] $high
        set centre [expr {($low + $high) / 2.0}]
        if {![info exists bootsw_taps($key)]} {
            continue
        }
        foreach x $bootsw_taps($key) {
            if {$high - $low >= 1.0} {
                bootsw_via via1 metal1 metal2 $x [expr {$centre - 0.25}]
                bootsw_via via1 metal1 metal2 $x [expr {$centre + 0.25}]
            } else {
                bootsw_via via1 metal1 metal2 $x $centre
            }
        }
    }

    # PINS
    lassign $bootsw_tracks(C1,VIN) vin_low vin_high
    lassign $bootsw_tracks(C1,VOUT) vout_low vout_high
    set cell_top [expr {max($cell_top, $cap_top + 2.4)}]
    bootsw_rect metal2 0.4 $vout_low 1.6 $cell_top
    bootsw_rect metal3 0.4 [expr {$cell_top - 1.0}] 1.6 $cell_top
    bootsw_rect via2 0.5 [expr {$cell_top - 0.9}] 1.5 [expr {$cell_top - 0.5}]
    box values 0.4um [bootsw_snap [expr {$cell_top - 1.0}]]um 1.6um [bootsw_snap $cell_top]um
    bootsw_port VOUT

    bootsw_rect metal2 0.4 0 1.6 $vin_high
    bootsw_rect metal3 0.4 0 1.6 1.0
    bootsw_rect via2 0.5 0.5 1.5 0.9
    box values 0.4um 0um 1.6um 1.0um
    bootsw_port VIN
    bootsw_pin VSS $vss_pin_x [bootsw_track_centre C1 VSS] 0
    bootsw_via via1 metal1 metal2 $phi_x 0.55
    bootsw_rect metal2 [expr {$phi_x - 0.15}] 0.4 [expr {$phi_x + 0.75}] 0.7
    bootsw_pin PHI [expr {$phi_x + 0.6}] 0.55 0
    bootsw_pin VDD $vdd_pin_x [bootsw_track_centre C3 VDD] $cell_top

    # BOUNDARY
    box values 0 0 [bootsw_snap $cap_right]um [bootsw_snap $cell_top]um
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
