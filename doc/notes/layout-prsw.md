# prsw layout

prsw is drawn by `draw_prsw` in layout/clkcore.tcl from the kit's sg13g2_stdcell layouts and its sg13_lv_pmos and sg13_lv_nmos generators. The cell is 32.0 um by 24.4 um (780.8 um2) with its origin at the lower left. The upper half drives VIP and the lower half drives VIN. The lower half is the upper half mirrored about the horizontal centre line at y = 12.2 um. The schematic (cells/prsw.sch) is unchanged.

## Floorplan

Going out from the centre line, each half contains:
- a channel of six Metal1 tracks (0.26 um wide, 0.45 um pitch). Every cell pin drops to its track on a Metal2 stub.
- one row of ten standard cells, with its VSS rail facing the channel. The upper row holds polb and the P path (pa, pb, pd, pgp, pgn, buf0a, buf1a, buf0b, buf1b). The lower row holds calb and the N path in the same order.
- the line driver. The 24-finger PMOS sits over buf0b (inv_8) and the 8-finger NMOS over buf1b (inv_4), both with their gate contacts facing the row. Each gate line is therefore a Metal2 stub of 2 to 3 um from the inverter output to the gate bar (two stubs on the PMOS).
- a VDD strap (1.0 um of Metal1) over the PMOS sources, and a VSS strap over the NMOS sources with a substrate tie under it.

The drains of both driver transistors are joined by a Metal2 plate (2.3 um by 17.8 um). From the plate, a Metal2 line 3.8 um wide runs to the VIP or VIN pin at the middle of the edge. Six Metal2 bus columns on the left carry POL, EDGEP, EDGEN and CAL from their pins, and POLB and CALB from one half to the other. VDD runs along the left edge and VSS along the right edge, each 0.85 um of Metal1 with Metal2 over it. A substrate tie runs under the VSS line. Each power pin sits on a 3 um tall stack with fourteen Via1 and fourteen Via2 cuts. Metal3 is used only for the pins, and nothing is drawn on Metal4.

The standard cells carry their own taps (an ntap under the VDD rail, a ptap under the VSS rail). We painted n-well to join the driver PMOS well to the row well, so the row's ntaps tie it. No separate ntap is drawn, so NBL.a does not arise. Only VSS taps the substrate.

## Pins

Every pin is a Metal3 rectangle on the cell edge, reached from Metal2 by Via2. Centres are given from the cell origin.

| Port | Edge | x (um) | y (um) | Size (um) |
|---|---|---|---|---|
| EDGEP | top | 2.24 | 24.00 | 0.6 x 0.8 |
| EDGEN | bottom | 2.28 | 0.40 | 0.6 x 0.8 |
| POL | top | 1.40 | 24.00 | 0.6 x 0.8 |
| CAL | bottom | 3.12 | 0.40 | 0.6 x 0.8 |
| VIP | top | 16.00 | 23.90 | 3.0 x 1.0 |
| VIN | bottom | 16.00 | 0.50 | 3.0 x 1.0 |
| VDD | top and bottom | 0.425 | 22.90 and 1.50 | 0.85 x 3.0 |
| VSS | top and bottom | 31.575 | 22.90 and 1.50 | 0.85 x 3.0 |

## Matching

- The two halves use the same cells, track positions and driver geometry. In the extracted layout, VIP and VIN each carry 21.69 fF of wiring capacitance. GPP and GPN carry 9.93 fF each, GNP and GNN 3.72 fF each, and DP and DN 5.54 fF each.
- EDGEP and EDGEN are on neighbouring bus columns, between POL and CAL. Each of the POL and CAL columns also covers the mirror image of the other's span, so both edge columns see mirrored neighbours. The EDGEN tracks are extended under the EDGEP column, so the tracks of both inputs have equal length and cross the same columns. Extracted wiring capacitance is 12.18 fF on EDGEP and 12.23 fF on EDGEN. With the first column order (EDGEP, EDGEN, POL, CAL, and no extensions) it was 10.29 fF and 10.57 fF.
- polb and calb cannot be mirrored, because polb sits in the upper row and calb in the lower one. Their stubs reach different tracks, so POL, CAL, POLB and CALB carry different loads (11.18, 14.96, 9.59 and 12.81 fF). None of them is on the edge path.

## Checks

The checks were run with `signoff run work/prsw.toml --only drc,lvs,pex -v`. work/prsw.toml is a private analog configuration of this cell alone, kept out of git. It uses the typical, slow and fast corners, with layout build/layout/prsw.mag and schematic build/cells/prsw.spice.

| Check | Result |
|---|---|
| drc (KLayout, kit deck) | no violation. Density rules were not run (the cell has no density = true), and neither were antenna rules. |
| lvs | 64 devices and 8 ports match |
| pex (Magic, capacitance only) | 160.7 fF of wiring capacitance |

The per-net capacitances above are sums over the coupling capacitors of that pex netlist (build/signoff/prsw/netlists/prsw.spice). We also ran the pex check with parasitics = "rc" in a copy of the configuration (work/prsw_rc.toml). We then solved the resistor network of each supply net between a pin and the source terminals of the driver transistors, with the terminals shorted together. This gives 3.3 ohm from the lower VDD pin to the VIN PMOS and 4.2 ohm to the VIP PMOS. VSS gives 2.1 ohm to the VIN NMOS and 2.4 ohm to the VIP NMOS. The signed-off extraction is capacitance only, so these resistances do not appear in any simulation.

`make layout` rebuilds it with the rest of the clock core. The generated device cells and the standard cells are saved next to prsw.mag in build/layout. The standard cells keep a reference to the kit GDS.

## Failures met

- M1.e, two hits (one in each half). The outer channel track ran 0.20 um from the 0.44 um wide VSS rail over a long parallel run, but the wide-line spacing is 0.22 um. We reduced the track pitch from 0.46 um to 0.45 um, which leaves 0.25 um.
- M2.b, two hits. The 3.0 um VIP (VIN) line ended 0.205 um from a drain strip drawn by the PMOS generator. We widened the line to 3.81 um so that it merges with that strip. On its other side it keeps 0.27 um to the next strip.

- Supply resistance. The first power pins sat on a single Via1 and a single Via2 (9 ohm each). With these, the rc extraction gave 19.5 ohm between the VDD pin and the sources of both drivers taken together. We now use tall stacks of fourteen cuts a level, widen the VDD and VSS lines to 0.85 um with Metal2 over them, and widen the straps from 0.5 um to 1.0 um. This brought the resistance down to the figures given under Checks.

LVS matched on the first run.
