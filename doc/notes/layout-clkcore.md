# Clock core layout

The clock core is drawn by layout/clkcore.tcl, one Magic script that draws the three leaves (draw_dcdl,
draw_bootsw, draw_prsw) and then places and routes them (draw_clkcore). Every leaf and the top draw their
rectangles, vias and pins with the one set of helpers in layout/geometry.tcl, which snaps each corner to the 5
nm grid. They replaced a set of their own in each leaf, and the layout built before and after that change gave
the same GDS (strmcmp and strmxor found no difference) and the same build/extracted/clkcore_merged.spice, byte
for byte. `make layout` runs it into build/layout, and doc/clkcore_layout.png is drawn from the GDS of
`signoff extract` by layout/plot.py (`$PYTHON_EXE layout/plot.py build/extracted/clkcore.gds
doc/clkcore_layout.png`). The core is about 300 um by 91 um (27357 um2).

## Floorplan

- prsw sits on the vertical axis. The four samplers sit beside it, the P samplers above the VIP line and the N
  samplers below the VIN line. Channel B is channel A mirrored about the axis, and the N samplers are the P
  samplers mirrored about the horizontal centre line.
- Each sampler has its input towards the axis and its boost capacitor outwards, so the four capacitors sit
  symmetrically at the four corners of the sampler block.
- VIP and VIN are one Metal3 line each, 1 um wide, running from prsw's pin on the axis to the input pins of
  the two samplers of its side. All four samplers therefore see the same length of input line, and the
  signal switches (outside the core) join the lines at the axis, where the ports VIP and VIN are labelled.
- The DCDLs sit outside the samplers, in the middle band, with their inverters towards the axis. Each
  output runs on a Metal3 line along the centre line to a Metal4 column that joins the PHI pins of its two
  samplers, at equal length to both.
- VDD and VSS run as Metal3 rails at the top and the bottom (VDD inside), joined by Metal4 columns at both
  ends. Every leaf pin drops to its rails on Metal4.
- The leaves keep Metal3 for their pins and leave Metal4 free, so the core routes over them without a
  router. Each route is a Metal3 line and Metal4 drops with Via3 at both ends.
- The control ports (CA, FA, CB, FB, PHIA, PHIB, EDGEP, EDGEN, POL, CAL) and the top plates are labelled on
  the leaf pins, where the blocks around the core connect to them.

## Checks

`signoff run signoff/clkcore.toml --only drc,lvs` passes for clkcore and for each leaf: no error in the kit's
KLayout deck, and netgen matches every device and port with the schematics unchanged (spice/clkcore.spice
and the leaves' xschem netlists). The top level passed both on its first run.

## Extracted netlist in the benches

Every bench of signoff/begtwin.toml takes clkcore from its layout. Magic's extraction gives each finger of a
transistor, and each DCDL unit, its own device: 764 PSP devices in place of about 210 in the schematic, and
a clkcore_dcdl run at typical took 7.5 minutes of CPU in place of about 2. begtwin/merge.py therefore merges
identical devices in parallel into one instance with m (764 become 231), and begtwin.toml points clkcore's
`extracted` key at that netlist, which signoff matches against the schematic. The run then takes 2.5
minutes, with the same figures within 0.1 ps of delay and 0.03 of the fine span ratio (clkcore_dcdl at
typical, extracted, merged and unmerged). signoff/clkcore.toml judges Magic's own netlist.

## Failures met

### Fingers merged into one device read 30 % less gate capacitance
- Case: the first merge wrote each group as one device with the total width and ng equal to the finger
  count. clkcore_dcdl at typical then read a range of 79.2 ps against 92.8 ps unmerged.
- Cause: PSP does not treat a many-finger device as its fingers drawn apart. A charge test at typical gave
  19.5 fF for 56 MOS capacitors of 0.27 um drawn apart and 13.8 fF for one device of 15.12 um with ng = 56,
  and 10.2 fF against 8.7 fF on the drain of 56 switches of 0.15 um.
- Fix: identical devices are merged with m, which ngspice evaluates as the same device repeated.

### DCDL fine step over 1 ps at slow on the extracted core
- Case: clkcore_dcdl at slow on the extracted core read a fine step of 1.052 ps (limit 1 ps), against 0.96 ps
  on the schematic.
- Cause: each unit's SC node carries about 0.31 fF of switched wiring on top of its device capacitance
  (doc/notes/layout-dcdl.md), so every step grows by about 10 %.
- Fix: MP1, whose rising edge carries the delay, went from 3 um to 3.3 um. At 3.4 um the fine step at slow
  read 0.906 ps but the range at fast only 65.2 ps against 64 ps; 3.3 um leaves both about 5 % inside.
- Run (extracted, merged, signoff sim): fine step 0.813 / 0.946 / 0.649 ps and range 83.1 / 98.3 / 67.2 ps at
  typical / slow / fast, fine span ratio 1.06 / 1.08 / 1.04.

### Coarse steps of 28 ps and a negative fine span at slow
- Case: the first extracted run at slow read a least step of -7.1 ps, a largest coarse step of 28.4 ps and a
  fine span ratio of -0.02, while typical and fast were regular.
- Cause: clkcore_dcdl changed each code 0.5 ns after a falling clock edge. At slow the extracted line delays
  that edge by 0.53 to 0.68 ns, so every code changed while the edge it was meant to follow was still in the
  line. The printed delays showed the last fine unit and CB 1111 off their neighbours.
- Fix: each code now changes 2.5 ns after the falling edge, halfway to the next one.
