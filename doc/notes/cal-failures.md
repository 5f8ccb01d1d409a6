# Design failures: clkgen, caldrv and prsw

## Line driver polarity
The first prsw netlist drove VIP low for POL high with EDGEP high. The split-gate driver (NAND to the PMOS gate, NOR to the NMOS gate) does not invert, and the crossbar had been wired for an inverting tristate. We swapped the edge inputs of the crossbar NANDs, so VIP now follows EDGEP with POL high. An operating point of prsw alone at typical (EDGEP high, POL high, CAL high) shows VIP at VDD after the fix.

## Operating point of the edge bench
The first caledge run at typical stopped with "Transient op failed, timestep too small". The CDAC top plates connect only to off samplers at the operating point, so the matrix was close to singular. Both benches now set `.options rshunt=1e12`, which adds 1 pA/V to every node and is far below the figures they print.

## Run time of the benches
With `tran 2p` ngspice took the 2 ps step as its largest step and the clkgen bench needed 7.5 minutes at typical. The benches now use 10 ps (clkgen) and 5 ps (caledge) steps, and clkgen runs in about 2 minutes.

## Replica samplers held on
The first replica edge path in caledge kept its samplers on for the whole run. Their boost capacitors then never recharged, the on resistance drifted between the two measured edges, and the two polarities read crossings 52 ps apart (306 and 358 ps after the sampling instant, typical). The replica samplers now open one dlygate4sd3 after channel A's, so they recharge every cycle like the real ones, and the polarities agree within 9 ps (288 and 279 ps, typical).

## Calibration edge crossing too late
The caledge runs put the top-plate crossing 280 to 490 ps after the sampling instant, because caldrv started at the same CK edge as the shorter sampling path. clkgen now runs from CKS, CK through a common chain of twelve inverters (343 ps at typical, 539 ps at slow, 245 ps at fast in the clkgen runs work/clkgen1_*), and caldrv takes CK ahead of it.

The first cal_probe runs with that chain, the falling line two buffers ahead and the first line drivers (24u PMOS, 10u NMOS) still read the crossing 257 and 320 ps late at typical and 515 and 578 ps late at slow, with K of 2.25 and 1.84 V/ns at typical and 0.87 and 1.0 V/ns at slow (work/probe1_typical, work/probe1_slow, schematic, POL high and low). These runs had the first PMOS holders of cdacdrv.

## Held differential is not the top plate at the instant
- Case: in work/probe1_typical the top plates of B had already crossed when the sampler opened (+0.5 V), but the differential held 3 ns later was -0.58 V.
- Cause: the edge drags the bottom plates through the array, and they return to VREFP through the PMOS holders only after the sampler has opened. The trapped charge, not the top-plate voltage at the instant, is what a conversion reads. The sampler also opens about 190 ps after PHIDB crosses VDD/2 at slow (gate at VDD/2 + 0.4 V), so the true instant lies later than the phase edge.
- Fix: none needed in the cells. cal_probe reads the held differential 3 ns after the instant and interpolates it against the instants of adjacent codes, as planned. A copy of cdacdrv with four times wider holders moved the crossing at slow from +515 to +149 ps (work/probe4x_slow), which is why the chain was set only after the holders were frozen.

## Rising line limited by its driver
- Case: with the wider holders K at slow was still 1.69 and 1.47 V/ns (work/probe4x_slow).
- Cause: the waveforms of a run with the bottom plates saved (work/diag4x_slow) show the rising line 0.56 V below VDD while the rising sampler dropped 0.19 V. The 24u PMOS ran in saturation near 2.4 mA and slewed the 2 pF array at about 1.2 V/ns. The falling side is held by its sampler, which saturates with one boost of gate drive.
- Fix: line drivers of 72u PMOS and 20u NMOS, each gate driven through an inv_2 and an inv_8 or inv_4. At slow the crossing came to +33 and +39 ps and K to 2.03 and 2.07 V/ns (work/p4x_slow, five codes).

## Polarity changed during A's track
- Case: A's first sample after the change to POL low held 242 mV against 261 mV in the next two settings (work/diag4x_slow).
- Cause: POL changed 2 ns into the window, 4.5 ns after A's track had started, so A tracked the new polarity for only 8 ns.
- Fix: POL changes 10 ns before the window, after B's last sample and before A's track, in cal_probe and cal_codes.

## Sampling instants from coarse time steps
- Case: with a 100 ps largest step and trtol=20 the instant of B at CB 1000 (POL high) came 1.3 ps off the same instant with POL low, and the instants of 0111, 1000 and 1001 stepped by 6.7 and 4.0 ps where the DCDL steps evenly (work/probe1_typical). The slope from three codes 5 ps apart read 2.25 V/ns with POL high and 1.84 V/ns with POL low in that run.
- Cause: linear interpolation of PHIDB between time points 15 to 30 ps apart.
- Fix: cal_probe runs with the default trtol and a 20 ps largest step, and B steps through five codes (0100, 0111, 1000, 1001, 1100). In work/p4x_slow the instants of the two polarities agree within 0.4 ps at every code.

## Whole-converter run too short at slow
- Case: the first cal_codes run at slow (work/codes_slow) failed in its post with no DONE after B's last sample.
- Cause: a conversion under CAL takes about 31 ns at slow, because the comparator's PMOS pair starts near threshold at the 0.54 V common mode of the edge, and the run ended 31 ns after that sample.
- Fix: the run ends 40 ns after B's last sample. work/codes_slow2 read every setting.

## Crossing of the whole converter against cal_probe (open)
- Case: cal_codes puts the sign change of B's polarity difference between CB 0110 and 1000, about 10 ps (typical) and 15 ps (slow) ahead of B's reset instant, where cal_probe puts the crossing within 8 ps after it (work/codes_typical, work/codes_slow2, work/p3_typical, work/pl3c14_slow).
- Cause: not traced. The shift is common to A and B, so it does not bias the skew, and both benches agree on the slope.
- Fix: none yet. The probes of the whole converter (PHIDB, the sampler gates and the top plates) are the next waveforms to read.
