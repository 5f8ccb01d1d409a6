# DCDL layout

The DCDL is drawn by proc draw_dcdl in layout/clkcore.tcl from the kit's Magic generators. It is 72.5 um wide and 6.9 um high (500 um2), with its origin at the lower-left corner. The figures below come from `signoff run work/dcdl.toml --only drc,lvs,pex` and `signoff extract work/dcdl.toml dcdl` on the drawn cell. work/dcdl.toml is a private analog configuration with dcdl alone, and it is not in git.

## Floorplan

- The two inverters sit at the left end. MN1 and MN2 are single-finger NMOS on a substrate tie along the bottom edge, and MP1 and MP2 are two-finger PMOS (1.65 um and 2 um fingers) in one n-well with a 1 um wide well tie on VDD at the left.
- The capacitor units form two rows of 59 slots at a pitch of 1.1 um. The rows share one VSS rail in the middle, and the lower row is mirrored about it. Every unit is the same slice: the capacitor next to the rail, the switch beyond it, the switch drain on a Metal2 MID track over the switch contacts.
- The lower row holds C3 (56 units). The upper row holds C2, C1, C0 and F0 to F7 in that order, with the schematic dummies SFDL and SFDR at its ends. The lower row has one all-VSS dummy at its left end and two at its right end.
- Each code bit is one block. Its SC node is a Metal1 strap that runs on from unit to unit, and its gate strap does the same, so every unit carries one pitch of SC strap. A unit at the end of a block, and each fine unit, gets a strap that stops 0.21 um short of the next unit. Only the last C3 unit and SFDR, which are followed by a dummy or the row end, have their own piece of strap alone.
- The MID tracks of both rows join in a Metal2 column left of the array. The drains of the first inverter drive that column and the gate of the second inverter.
- Metal3 is used only for the pins, and Metal4 is not used.

We gave up the interleaved arrangement on purpose. An interleaved bit needs an SC track along the whole array, and that wire is switched with the bit whatever its weight (see the failures below).

## Pins

Every pin is a 0.6 um square of Metal3 on the cell edge, reached by Via2. Centres are in um from the cell origin.

| Pin | Edge | x | y |
|---|---|---|---|
| VDD | top | 0.70 | 6.60 |
| OUT | top | 1.89 | 6.60 |
| IN | bottom | 5.40 | 0.30 |
| VSS | bottom | 6.90 | 0.30 |
| C3 | bottom | 38.65 | 0.30 |
| C2 | top | 23.25 | 6.60 |
| C1 | top | 46.35 | 6.60 |
| C0 | top | 58.45 | 6.60 |
| F0 to F7 | top | 62.85 + 1.1 n (F7 at 70.55) | 6.60 |

## Extracted capacitance

Capacitance only, from `signoff extract work/dcdl.toml dcdl` on the layout. The pex check reports 88.96 fF of wiring in all.

| Net | Wiring (fF) | Per unit (fF) |
|---|---|---|
| MID | 34.07 | |
| SC3 | 24.86 | 0.444 |
| SC2 | 12.46 | 0.445 |
| SC1 | 6.23 | 0.445 |
| SC0 | 3.11 | 0.445 |
| SF0 to SF7 | 0.445 each | 0.445 |
| C3, C2, C1, C0 | 16.24, 8.19, 4.16, 2.14 | |

Of the 34.07 fF on MID, 15.05 fF couples to the SC and SF nodes and so switches with the code in proportion to the unit count. The rest is fixed: 8.74 fF to the code lines, 8.70 fF to VSS and 1.6 fF to VDD, IN and OUT. The schematic has no wire load on MID, so the delay at code 0 will rise in the extracted run. No simulation of the extracted netlist was run for this note.

Each unit's SC node also carries about 0.31 fF of wiring to nets other than MID (0.33 fF on a fine unit), and that wiring switches with the bit on top of the device capacitance. The fine step, 0.96 ps at slow on the schematic against a limit of 1 ps, grew to 1.05 ps at slow in the first clkcore_dcdl run on the extracted core, so MP1 was widened from 3 um to 3.3 um (doc/notes/layout-clkcore.md). A strap in Metal2 was tried in place of the Metal1 one. It cut that wiring by 15 % but doubled the coupling to MID (47 fF on MID), so the Metal1 strap was kept.

Magic gives one capacitor device a source area of 63 um2 (the VSS diffusion of the array lumped onto it). Its drain, source and bulk are all on VSS, so it changes no simulated current.

## Checks

- DRC: zero errors in the kit's KLayout deck (density and antenna rules not run, as signoff notes).
- LVS: 32 devices and 16 ports match the schematic netlist build/cells/dcdl.spice. The three extra dummy units (six devices with every terminal on VSS) are dropped as shorted dummies, and the parallel units merge into the m = 56, 28, 14 and 7 devices. The schematic is unchanged.

## Failures met

- The first cut had three rows of 40 units with the coarse bits interleaved and one full-length Metal2 track for each SC node. Extraction gave 90 to 107 fF on every SC node (SC0 with 7 units as much as SC3 with 56) and 99 fF on MID, 39 fF of it to each of the adjacent SC0 and C3 tracks. Because the SC wiring switches with its bit, every bit would have weighed about the same. We moved to one block per bit with a strap of one pitch per unit, which gives 0.445 fF per unit on every bit.
- M1.b flagged a notch at the inverter gates, where the Metal1 of a via stood 5 nm proud of the gate jog. The jog now has the via's Metal1 height.
- M1.e flagged the array ends, where an all-VSS dummy's Metal1 ran more than 1 um at 0.18 um from the neighbouring SC stub and 0.22 um is needed. The dummy Metal1 was narrowed.
- M2.b flagged the VSS pin of the first cut, whose Metal2 landing was 0.2 um from the first SC tracks. The tracks were started 0.3 um later.
- pSD.j flagged MN2 after the bottom substrate tie was moved inwards to keep its implant inside the cell origin. The tie was then 0.29 um from the MN2 gate, where 0.30 um is needed, so both NMOS were raised by 50 nm.
- M1.b then flagged the inverter gate links, which had kept their old lower end. They now start at the gate contact.
