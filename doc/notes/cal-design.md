# Clock generation and calibration edge path

## clkgen
The enable synchroniser is one sg13g2_dfrbp_1 clocked on the CK rising edge and cleared while EN is low. Its output ENS releases the divider flop, which is clocked by the inverted CK, so Q toggles on the CK falling edge while CK is low. ENS rises while CK is high and the divider still holds Q low, so the first track phase (channel B) is shortened by the flop delay and never becomes a runt.

The phase gates are two identical nand3_1 and inv_2 pairs (CK, ENS and Q or QN), with CK on the same pin and equal loads. PHA is Q, buffered from QN. phiS is (CK or CKD) and ENS and not CAL, where CKD is CK through a dlygate4sd1 and a dlygate4sd3, which sets the falling-edge stretch.

| Port | Direction | Function |
|---|---|---|
| CK | in | 40 MHz master clock, falling edge samples |
| EN | in | asynchronous wake, synchronised on CK rising |
| CAL | in | forces PHIS low |
| PHIA, PHIB | out | CK and Q, CK and not Q |
| PHIS | out | signal switch phase |
| PHA | out | Q, the channel that samples on the next falling CK edge (1 = A) |

## caldrv
caldrv is one nand2_2 (CK, CAL) giving EDGEP and an inv_2 giving EDGEN. With CAL low EDGEP holds high and EDGEN low. EDGEP rises after every CK falling edge and falls after every CK rising edge. caldrv has no further delay stage, because the edge path already reaches the top plate too late (see below). The delay can be raised later by a larger load or a weaker gate at EDGEP, or by a loaded inverter pair ahead of the gate.

## prsw
The crossbar is two identical NAND-NAND multiplexers (edge on pin A, POL or its inverse on pin B) giving DP and DN. Each line driver is a split-gate tristate: a nand2_2 (DP, CAL) drives the gate of one PMOS (24u, 8 fingers) and a nor2_2 (DP, not CAL) drives one NMOS (10u, 4 fingers). With CAL low both output devices sit at Vgs = 0, so each line carries only two drains. No transmission gate is in the path. VIP follows EDGEP and VIN follows EDGEN with POL high, and the edges swap with POL low, always through the same two drivers.

## Benches
- benches/clkgen.sp: CK through 50 ohm and sg13g2_buf_4, EN asserted 0.5 ns after a CK rising edge, CAL raised at 250 ns, PHIA and PHIB loaded by an inv_1 and 5 fF each, PHIS by two bootsw and 10 fF. clkgen has its own supply for the current figure.
- benches/caledge.sp: caldrv and prsw drive, through bootsw, one cdac per line. The samplers are clocked by clkgen's PHIA through a stand-in of the DCDL at its reset code (inv_1, a 2u x 1u NMOS gate load, inv_1). The sampling instant is taken where the sampler gate falls through vdd/2 + 0.4 V. A replica edge path (own caldrv and prsw, samplers opened one dlygate4sd3 later, a single cap_cmim of 1.85 pF per side) gives the crossing time and slope K past the sampling instant. Two prsw copies with CAL low and their lines held at 0.05 and 0.95 V give the off-state leakage.
- Both benches set rshunt to 1e12 ohm because the off samplers leave nodes without a DC path.

## Results
All figures are schematic simulations run with `signoff sim work/cal.toml BENCH --corner C`.

### clkgen (benches/clkgen.sp)

| Figure | typical | slow | fast |
|---|---|---|---|
| shortest phiA or phiB pulse (ns) | 12.195 | 12.003 | 12.284 |
| phiA and phiB pulses in 300 ns | 5 and 5 | 5 and 5 | 5 and 5 |
| PHA errors at mid-pulse | 0 | 0 | 0 |
| phiA and phiB overlap, peak of the lower (mV) | 1.6 | 1.4 | 1.9 |
| phase gate delay, CK falling to phiA or phiB falling (ps) | 78.6 | 125 | 54.9 |
| phiA minus phiB delay (ps) | 0 | 0 | 0 |
| phiS falling delay after CK falling (ns) | 0.638 | 0.922 | 0.500 |
| clkgen supply current (uA) | 9.03 | 7.82 | 10.69 |

The shortest pulse is the first phiB pulse after EN, shortened by the synchroniser delay. phiA, phiB and phiS stay below 8 mV before the synchroniser releases and phiS stays below 8 mV under CAL.

### Calibration edge (benches/caledge.sp)

| Figure | typical | slow | fast |
|---|---|---|---|
| caldrv delay, CK falling to EDGEP rising (ps) | 57.7 | 88.9 | 41.6 |
| caldrv delay, CK falling to EDGEN falling (ps) | 110.1 | 172.4 | 78.4 |
| CK falling to VIP at VDD/2, POL high and low (ps) | 379 and 372 | 587 and 585 | 274 and 268 |
| CK falling to the sampling instant (ps) | 362 | 563 | 260 |
| top-plate crossing after the sampling instant, POL high and low (ps) | 288 and 279 | 486 and 471 | 204 and 197 |
| K at the crossing, POL high and low (V/ns) | 3.01 and 2.99 | 1.73 and 1.72 | 4.54 and 4.51 |
| differential sampled by channel A, POL high and low (mV) | -1106 and 1106 | -1019 and 1020 | -1206 and 1201 |
| off-state line leakage, largest (nA) | 0.83 | 0.005 | 78 |

The crossing window (-30 to +100 ps) is missed at every corner and K is missed at slow. The off-state leakage at fast flows from the 50 ohm input source and moves VIP by about 4 uV. Each caledge run takes about 10 minutes of one core, most of it in the two 512-unit CDACs.
