# Layout of bootsw

The sampler is drawn by proc draw_bootsw in layout/clkcore.tcl from the kit's Magic generators, with wires painted in Metal1 and Metal2. The cell is 46.07 um wide and 24.60 um tall (1133.3 um²), with its origin at the lower-left corner. It is placed four times in the clock core, twice mirrored. Nothing in it depends on orientation, so its mirror image is as good as the cell.

## Floorplan

- The transistors sit in two rows on the left and the boost capacitor XCB (cap_cmim, 16 um x 16 um) on the right.
- Horizontal wires are Metal2 tracks in channels and vertical wires are Metal1, so no two wires of one layer cross. Channel C1 below the NMOS row takes the NMOS sources and drains, C2N and C2P between the rows take the gates, and C3 above the PMOS row takes the PMOS sources and drains.
- Nets that appear in several channels are joined by Metal1 links in a column between the rows and the capacitor. GATE is the exception. Its devices (XMS, XM2, XM5, XMC) are grouped at the left of the NMOS row and its link crosses the rows in the gap between the two n-wells.
- XM1 and XM4 sit in their own n-well, tied to CAPTOP by its own ntap. XM6, XMH and XMIP sit in the VDD well. The wells are at least 2.2 um apart (NW.b1 asks for 1.8 um).
- Every tie is 1.2 um square. Two ptaps on VSS close the NMOS row at both ends, and they are the only substrate ties in the cell.
- VOUT takes the 1.0 um Metal2 track nearest the switch, so the stripes of XMS that reach it are short. VIN takes a 1.0 um track 0.8 um below it. VOUT leaves up and VIN down a 1.2 um Metal2 strap on the left edge.
- The capacitor's bottom plate (Metal5) reaches the CAPBOT track through a Metal5 tab and a staggered Via4, Via3, Via2 stack. The top plate (TopMetal1) leaves the capacitor upwards to a TopVia1 on a Metal5 island and comes down the same kind of stack to a Metal2 jog on the CAPTOP track.

## Pins

Every pin is a Metal3 rectangle on Via2, labelled and made a port in the schematic's order.

| Pin | Edge | Metal3 size (um) | Centre x (um) | Centre y (um) |
|---|---|---|---|---|
| VIN | bottom | 1.2 x 1.0 | 1.00 | 0.50 |
| VOUT | top | 1.2 x 1.0 | 1.00 | 24.10 |
| PHI | bottom | 0.8 x 0.7 | 25.17 | 0.35 |
| VDD | top | 0.8 x 0.85 | 26.67 | 24.175 |
| VSS | bottom | 0.8 x 0.85 | 22.67 | 0.425 |

Metal3 and Metal4 are also used in two places apart from the pins. These are the plate stacks of the capacitor, because its plates on Metal5 and TopMetal1 can only reach Metal2 through them. Routing above the cell must keep clear of them.

| Net | Metal3 (um) | Metal4 (um) |
|---|---|---|
| CAPBOT | x 27.12 to 27.92, y 4.35 to 4.65 | x 27.62 to 28.42, y 4.35 to 4.65 |
| CAPTOP | x 28.12 to 28.92, y 21.65 to 21.95 | x 28.62 to 29.42, y 21.65 to 21.95 |

## Checks

The cell was checked alone with a private analog configuration (work/bootsw.toml, kept out of git) that lists bootsw with layout build/layout/bootsw.mag and schematic build/cells/bootsw.spice. `signoff run work/bootsw.toml --only drc,lvs,pex -v` passed all three. The kit's KLayout deck reports no violation, and netgen matches 15 devices and 5 ports. Density and antenna rules were not run, since signoff runs density only on cells marked density = true and runs no antenna rules. The schematic was not changed.

Extracted wiring capacitance of the present layout, from `signoff extract work/bootsw.toml bootsw` (extracted layout, capacitance only, each net's sum over all its coupling capacitors):

| Net | fF |
|---|---|
| VSS | 35.6 |
| PHIB | 16.0 |
| CASC | 15.4 |
| CAPBOT | 15.3 |
| KICK | 13.8 |
| VDD | 12.8 |
| GATE | 11.0 |
| VIN | 10.2 |
| CAPTOP | 9.3 |
| PHI | 8.4 |
| VOUT | 6.0 |

The whole cell has 76.84 fF of wiring (wiring_fF). Of this, 3.58 fF couples VIN to VOUT, 0.81 fF couples VIN to GATE and 0.31 fF couples VOUT to GATE. No simulation was run on the extracted netlist.

## Failures met

- First DRC run, 3 NW.b and 9 M1.b. The bounding box of a PMOS generator cell includes its n-well, which is not centred on the device, so the centre of the box lies 0.065 um above the device origin. Gate wires placed from that estimate came 0.175 um from the source and drain stripes (M1.b asks for 0.18 um), and the drawn well left 0.025 um notches below the generator's own wells. We now take the origin from the child cell's own bounding box and draw the well 0.45 um below the diffusion.
- The first clean layout coupled VIN to VOUT with 8.09 fF (extracted layout), because both wide tracks lay at the bottom of C1 and every stripe of XMS ran the whole height of the channel. Moving VOUT to the track nearest the switch, with VIN below it, brought this to 3.58 fF.
- After that change GATE carried 21.3 fF of wiring (17.7 fF before it), because its tracks ran across the whole row to the link column. Grouping its devices and crossing the rows between the wells brought it to 11.0 fF.
