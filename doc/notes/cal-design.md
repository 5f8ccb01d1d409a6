# Clock generation and calibration edge path

## clkgen
clkgen runs from CKS, which is CK through a chain of inverters. The chain is common to both phase gates, so it delays the sampling instants of A and B alike and adds no skew between them. Its only purpose is to make the sampling path longer than the calibration edge path, which takes CK ahead of the chain (see caldrv below).

The enable synchroniser is one sg13g2_dfrbp_1 clocked on the CKS rising edge and cleared while EN is low. Its output ENS releases the divider flop, which is clocked by the inverted CKS, so Q toggles on the CKS falling edge while CKS is low and the phase gates never see Q move under a high CKS. ENS rises while CKS is high and the divider still holds Q low, so the first track phase (channel B) is shortened by the flop delay and never becomes a runt.

The phase gates are two identical nand3_1 and inv_2 pairs (CKS, ENS and Q or QN), with CKS on the same pin and equal loads. PHA is Q, buffered from QN. phiS is (CKS or CKSD) and ENS and not CAL, where CKSD is CKS through three dlygate4sd3 cells. They set the falling-edge stretch of phiS past the latest sampling edge. The delay cell loses less of its delay at fast than an inverter does (one cell took about 360, 480 and 307 ps at typical, slow and fast against 25, 41 and 18 ps for an inv_1 at fan-out one, runs work/chainchar_*, read at 0.6 V), and fast is where that margin is thinnest.

| Port | Direction | Function |
|---|---|---|
| CK | in | 40 MHz master clock, falling edge samples |
| EN | in | asynchronous wake, synchronised on the CKS rising edge |
| CAL | in | forces PHIS low |
| PHIA, PHIB | out | CKS and Q, CKS and not Q |
| PHIS | out | signal switch phase |
| PHA | out | Q, the channel that samples on the next falling CK edge (1 = A) |

The chain also moves the synchroniser's edge, so benches/adc_wakeup.sp finds the CKS rising edge with a short first run and places EN against it (0.1 ns after it in the sign-off). CK rising to CKS rising at the synchroniser is 0.50 ns at typical, 0.78 ns at slow and 0.37 ns at fast in those first runs.

| Part | Cells | Reason |
|---|---|---|
| delay chain | 13 inv_1 and one inv_2 | fan-out one stages track the phase gates and the DCDL over the corners; the inv_2 drives the eight gate inputs on CKS |
| phiS stretch | 3 dlygate4sd3, nor2_1, nand2_1, nor2_2 | phiS falls at least 0.5 ns after the latest sampling edge at every corner |
| phase gates | nand3_1, inv_2 | one DCDL input and its wire, about 10 fF |

## caldrv
caldrv takes CK ahead of clkgen's chain. A nand2_1 of CK and CAL gives EDGEX, which rises on every CK falling edge while CAL is high. EDGEN is EDGEX through one inv_2, and EDGEP is EDGEX through three buf_1, so on each CK falling edge EDGEN falls first and EDGEP rises three buffers later. With CAL low EDGEP holds high and EDGEN low.

The falling line starts first because the sampler that passes it saturates. Its gate sits one boost above the falling input, so it carries a fixed current and slews its top plate at about 0.7 V/ns at slow whatever the driver does. Started early, that plate has done most of its swing when the rising plate starts, and the two top plates cross early in the rising edge, where its slope is highest. The lead was tried with two, three and four buffers at slow (see the results). Three put the crossing at B's reset code with fourteen chain stages, and the slope at the crossing was the same as with two.

## prsw
The crossbar is two identical NAND-NAND multiplexers (edge on pin A, POL or its inverse on pin B) giving DP and DN. Each line driver is a split-gate tristate. A nand2_2 (DP, CAL), an inv_2 and an inv_8 drive the gate of one PMOS (72u, 24 fingers), and a nor2_2 (DP, not CAL), an inv_2 and an inv_4 drive one NMOS (20u, 8 fingers). Both gate paths have three stages, so the two devices of a line switch together. With CAL low both output devices sit at Vgs = 0, so each line carries only their drains. No transmission gate is in the path. VIP follows EDGEP and VIN follows EDGEN with POL high, and the edges swap with POL low, always through the same two drivers.

The rising line charges a 2 pF array through the sampler and the PMOS holders of cdacdrv. With the first 24u PMOS the driver ran in saturation near 2.4 mA at slow and dropped three times the sampler's voltage, which held the rising top plate to about 1.2 V/ns. The 20u NMOS sinks the falling sampler's saturation current with under 0.1 V.

## Benches
- benches/clkgen.sp: CK through 50 ohm and sg13g2_buf_4, EN raised in the middle of a CKS high phase, CAL raised at 250 ns, PHIA loaded by an inv_1 and 5 fF, PHIB by B's DCDL at its longest code (CB 1111, all fine units) with one sampler and 25 fF, PHIS by two bootsw and 10 fF. clkgen has its own supply for the current figure. phis_hold_ns is phiS falling through VDD/2 less the gate of that sampler falling through VDD/2 + 0.4 V (the latest sampling edge).
- benches/cal_probe.sp: clkgen, caldrv, the signal switches and clkcore (both DCDLs, the four samplers, prsw and the wire loads), with the four cdac arrays, their cdacdrv held so that every bottom plate sits at VREFP, a comparator on each channel held in reset as the load of the top plates, VREFP through 1 ohm and 1 nH with 1.1 nF standing in for the core's decoupling, and CAL high. A holds 0111 with all fine units. B steps through CB 0100, 0111, 1000, 1001 and 1100 with no fine unit, with POL high and then low, one setting every two periods. begtwin/calprobe.py reads each channel's held differential 3 ns after its sampling instant. The instant is taken where PHIDA or PHIDB falls through VDD/2. The sampler opens about 190 ps later at slow, but that delay is the same for both channels and every code, so it drops out of every figure. The crossing is where B's held differential changes sign, interpolated against B's instants and given from B's instant at CB 1000. K is the change of held differential over the change of instant between those two codes. Where no two codes change sign, the crossing is extrapolated from the adjacent pair nearest zero. A's margin is vref less A's held differential moved by B's K of the same polarity times 30 ps either way, the worst of every setting. A and B sample the same lines through matched samplers and arrays, and the straight line overstates the swing away from the crossing.
- benches/cal_codes.sp: the whole converter (spice/begtwin_core.spice) under CAL at a 0.5 V DC input, B at CB 0110, 1000 and 1010 in both polarities. begtwin/calcodes.py prints each channel's code at each setting, B's polarity difference (code with POL high less code with POL low) at each CB, and sign_change, which is 1 when those differences take both signs. The codes are two coarse steps apart so that they bracket the crossing at typical and at slow.
- benches/caledge.sp, the earlier edge bench, ties the bottom plates straight to VREFP and stands in for the DCDL, so it reads the crossing early and K high. It is no longer run.
- clkgen and cal_probe set rshunt to 1e12 ohm because the off samplers leave nodes without a DC path. cal_probe and cal_codes ramp the supplies from zero and start from uic.

## Results
All figures are schematic simulations run with `signoff sim` on a copy of signoff/begtwin.toml under work/, with the cdacdrv holders frozen on the channel branch (24u PMOS on the MSB, scaled down to 0.5u) and the present bootsw.

### Calibration edge (benches/cal_probe.sp)
Runs work/p3_typical, work/pl3c14_slow and work/p3_fast, POL high and low.

| Figure | limit | typical | slow | fast |
|---|---|---|---|---|
| crossing after B's instant at CB 1000 (ps) | -30 to +100 | -1.8 and 3.5 | 0.6 and 7.7 | 2.6 and 6.4 |
| K at the crossing (V/ns) | 2.4 or more | 3.21 and 3.22 | 2.03 and 2.01 | 4.77 and 4.72 |
| A's margin, instant 30 ps early (mV) | 0 or more | 794 | 825 | 730 |
| A's margin, instant 30 ps late (mV) | 0 or more | 795 | 838 | 767 |
| A's held differential (mV) | | 4 to 9 and 9 | -4 to 1 and 14 | -12 to -10 and 28 |

The crossing lies at B's reset code at every corner, and A samples within a few millivolts of it, so A is far from clipping. K misses at slow. The two polarities are not exact negatives. At slow the held differentials of POL high and POL low at the same code add to about 14 mV in both channels, which puts the crossings of the two polarities 7 ps apart. The sum is common to A and B, so it drops out of DA - DB.

The slope at slow was tried four ways, each a cal_probe run at slow with the frozen holders:

| Attempt | Run | crossing (ps) | K (V/ns) |
|---|---|---|---|
| 24u / 10u line drivers, two-buffer lead, 12-stage chain | work/probe4x_slow | 149 and 179 | 1.69 and 1.47, 150 ps ahead of the crossing |
| 72u / 20u drivers, two-buffer lead, 12-stage chain | work/p4x_slow | 33 and 39 | 2.03 and 2.07 |
| 72u / 20u drivers, three-buffer lead, 14-stage chain (kept) | work/pl3c14_slow | 0.6 and 7.7 | 2.03 and 2.01 |
| 72u / 20u drivers, four-buffer lead, 14-stage chain | work/pl4c14_slow | 50 and 58 | 2.32 and 2.30, 50 ps ahead of the crossing |

Read at the crossing, the slope stays near 2.0 V/ns at slow whatever the lead, because the falling top plate is held by its own sampler. The sampler that passes the falling line saturates with one boost of gate drive, and the holders pull the dragged bottom plates back with only the 0.9 V of VREFP as gate drive. The four-buffer lead reads a higher slope only because it is read ahead of a crossing that lies beyond B's coarse range at slow. A faster falling plate needs a stronger sampler or holders, which are outside these cells.

### Calibration codes (benches/cal_codes.sp)
Runs work/codes_typical and work/codes_slow2, whole converter, 0.5 V DC input. The typical run ended at 357 ns, the slow run at 365 ns.

| Figure | typical | slow |
|---|---|---|
| B at CB 0110, POL high and low | 513, 520 | 514, 517 |
| B at CB 1000, POL high and low | 535, 499 | 528, 501 |
| B at CB 1010, POL high and low | 556, 478 | 544, 488 |
| B's polarity difference at 0110, 1000, 1010 | -7, 36, 78 | -3, 27, 56 |
| A, POL high and low (after the first sample) | 533 to 536, 497 to 498 | 530 to 531, 500 to 501 |
| sign_change (row cal_codes_sign_change, 1 needed) | 1 | 1 |

The difference changes sign between CB 0110 and 1000 at both corners, and it steps by about 21 codes a coarse step at typical and 15 at slow, which agrees with K from cal_probe (two polarities, two LSB of 1.76 mV each). On the whole converter the crossing lies about 10 ps (typical) to 15 ps (slow) ahead of where cal_probe puts it against B's instant, and A sits after the crossing by a similar amount (A's polarity difference is +36 at typical). The shift is common to both channels and its cause is not traced. The first A sample after wake-up read 522 at slow against 530 for the next ones.

### clkgen (benches/clkgen.sp)
Runs work/clkgen2_typical, work/clkgen2_slow and work/clkgen2_fast, fourteen-stage chain.

| Figure | limit | typical | slow | fast |
|---|---|---|---|---|
| shortest phiA or phiB pulse (ns) | 10 or more | 12.194 | 12.003 | 12.284 |
| phiS fall after the latest sampling edge (ns) | 0.5 or more | 0.834 | 1.087 | 0.731 |
| CK falling to CKS falling (ps) | | 397 | 624 | 283 |
| CK falling to phiA falling (ps) | | 482 | 760 | 342 |
| CK falling to the latest sampling edge (ns) | | 0.795 | 1.218 | 0.576 |
| phiA and phiB pulses in 300 ns, PHA errors | | 5, 5, 0 | 5, 5, 0 | 5, 5, 0 |
| phiA, phiB and phiS before the synchroniser releases and phiS under CAL, peak (mV) | | 5.5 | 4.3 | 7.7 |
| clkgen supply current (uA) | | 16.2 | 14.0 | 19.2 |

phiB falls 4.6 ps (fast) to 8.1 ps (slow) after phiA in this bench because phiB drives a whole DCDL and phiA an inv_1. In the core both drive identical DCDLs. The twelve-stage chain gave the same pulse and phiS figures (work/clkgen1_*).

### Cost
A cal_probe run takes 10 to 14 minutes of one core, a cal_codes run about 22 minutes at slow, and a clkgen run about 3 minutes.

## cal_probe on three codes
To save CPU time, cal_probe was tried with B at 0111, 1000 and 1001 only (6 windows in place of 10). At slow,
where the POL-high crossing lies 17 ps past B's instant at 1000 and so past 1001, the slope then came from the
pair 1000 and 1001 and read 1.87 V/ns against 2.05 V/ns from the pair that brackets the crossing (block run).
The five codes were kept, so that the slope row reads the edge at its crossing.

## Instants of the probe move between runs
With the CDAC loads of cal_probe lumped into one cap_cmim of m units a weight (same capacitance), a block run
at slow read the POL-low crossing at 7.07 ps and the slope at 1.83 V/ns, against 5.46 ps and 2.04 V/ns in the
sign-off run of 1efb1ea. The held values at 1000 and 1001 moved by under 2 mV, but B's instants, read where
PHIDB falls through VDD/2, lay 7.7 ps apart against 5.9 ps. The slope over one coarse step is only as good as
that spacing, so the slow slope rows carry about 15 % of run-to-run spread. Not mended: reading the instants
from the DCDL table of the same corner in place of the waveform would remove it.
