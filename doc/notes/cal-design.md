# Clock generation and calibration edge path

## clkgen
The enable synchroniser is one sg13g2_dfrbp_1 clocked on the CK rising edge and cleared while EN is low. Its output ENS releases the divider flop, which is clocked by the inverted CK, so Q toggles on the CK falling edge while CK is low. ENS rises while CK is high and the divider still holds Q low, so the first track phase (channel B) is shortened by the flop delay and never becomes a runt.

The phase gates are two identical nand3_1 and inv_2 pairs (CK, ENS and Q or QN), with CK on the same pin and equal loads. Each gate is followed by the same phase delay of five inverter pairs (inv_1, the last stage inv_2). The delay holds every sampling instant back behind the calibration edge, which starts at the same CK falling edge and is built from the same gates, so the lead scales with gate delay over corners. A chain of 11 such inverters measured 333, 526 and 238 ps at typical, slow and fast (scratch deck, build/work/edge_x/pd_*.sp).

PHA is Q, buffered from QN. phiS is (CK or CKD) and ENS and not CAL, where CKD is CK through one dlygate4sd1 and three dlygate4sd3. The chain sets the falling-edge stretch, which must reach 0.5 ns past the latest sampling edge (CB 1111 with all fine units, slow).

| Port | Direction | Function |
|---|---|---|
| CK | in | 40 MHz master clock, falling edge samples |
| EN | in | asynchronous wake, synchronised on CK rising |
| CAL | in | forces PHIS low |
| PHIA, PHIB | out | CK and Q, CK and not Q, after the phase delay |
| PHIS | out | signal switch phase |
| PHA | out | Q, the channel that samples on the next falling CK edge (1 = A) |

## caldrv
A nand2_2 (CK, CAL) gives EDGE0, which rises after every CK falling edge. EDGEN is EDGE0 through an inv_2. EDGEP is EDGE0 through two inverter pairs (inv_1) and a buf_2, so it rises about 150 ps (typical) after EDGEN falls. With CAL low EDGEP holds high and EDGEN low.

The lag is there for the slope. A sampler passing a falling line is in saturation (its source is the line and its gate sits only one boost above it), so its top plate falls at about 1 V/ns at slow whatever the driver does. The sampler on the rising line has its source on the top plate and is fast at first. Starting the falling line first puts the crossing early in the rising plate's edge, where both plates are moving fast. Each polarity uses the falling EDGEN on one line and the delayed EDGEP on the other, through the same two drivers, so the negative edge stays the exact negative of the positive one.

## prsw
The crossbar is two identical NAND-NAND multiplexers (edge on pin A, POL or its inverse on pin B) giving DP and DN. Each line driver is a split-gate tristate. A nand2_2 (DP, CAL), an inv_4 and an inv_16 drive the gate of one PMOS (96u, 32 fingers), and a nor2_2 (DP, not CAL), an inv_4 and an inv_16 drive one NMOS (40u, 16 fingers). The two inverters keep the state of the enable gates, so with CAL low both output devices sit at Vgs = 0. No transmission gate is in the path. VIP follows EDGEP and VIN follows EDGEN with POL high, and the edges swap with POL low, always through the same two drivers.

The line now moves from rail to rail in about 50 ps at slow, so the top-plate edge is set by the samplers. Four times the old driver width raised K at typical from 2.94 to 3.88 V/ns, and a further four times (400u and 160u) only to 4.33 V/ns (scratch runs c96 and big, build/work/edge_x). Off, each line carries 136 um of drain, about 0.14 pF, which lags the input by about 7 ps behind the 50 ohm source. The off leakage has not been simulated at the new size. Scaled from the old figure by width, it is about 0.3 uA at fast, 15 uV across the 50 ohm source.

## Benches
- benches/clkgen.sp: CK through 50 ohm and sg13g2_buf_4, EN asserted 0.5 ns after a CK rising edge, CAL raised at 250 ns, PHIA loaded by an inv_1 and 5 fF, PHIB by B's DCDL at CB 1111 with all fine units and one sampler, PHIS by two bootsw and 10 fF. It prints the shortest phase pulse and phis_after_latest_ns, the phiS fall after the latest sampling edge. clkgen has its own supply for the current figure.
- benches/caledge.sp: clkgen, caldrv and clkcore (real DCDLs, A at CA 0111 with all fine units, B at CB 1000 and FB 0, samplers, prsw and wire loads), with a cdac on each top plate. A replica clkcore with its own caldrv opens its B samplers two dlygate4sd3 later, so the crossing and K are read past B's sampling instant on plates of one cap_cmim (1.85 pF) each. It prints crossing_ps, K and A's held sample, and A 30 ps early and late (late by the slope before the instant), per polarity. The sampling instant is the sampler gate falling through vdd/2 + 0.4 V.
- Both benches set rshunt to 1e12 ohm because the off samplers leave nodes without a DC path.

## Results

### Present design, scratch decks
These are schematic runs of hand-written scratch decks (build/work/edge_x, gen.py), not of the benches. They use the real dcdl and bootsw, clkcore's wire loads, one cap_cmim of 1.85 pF per top plate, and the replica path with two dlygate4sd3, at the POL high edge only. They were run with the present prsw and caldrv, and with no phase delay in clkgen.

| Figure | typical | slow |
|---|---|---|
| CK falling to B's sampling instant, no phase delay (ps) | 335 | 514 |
| top-plate crossing after that instant (ps) | 326 | 532 |
| K at the crossing (V/ns) | 4.78 | 2.70 |

With one inverter pair in caldrv instead of two, slow gave K = 2.51 V/ns (run l1). Both rows at typical used a replica with one dlygate4sd3. At slow such a replica closed before the crossing and gave a wrong crossing, so the typical crossing still has to be confirmed on the bench. The phase delay of five inverter pairs was chosen from these leads and the chain delays above. We expect it to put the crossing near +25 ps at typical and +50 ps at slow. The fast corner was not run.

The benches have not yet run on the present design. The runs `signoff sim work/edge.toml caledge --corner slow|typical` (build/work/edge_slow, build/work/edge_typical) were started and had not finished when these notes were written. clkgen (R12, phis_after_latest_ns), the fast corner and cal_probe have not been run.

### Previous design, run cal3
The figures below belong to the earlier prsw (24u and 10u drivers, one predriver gate), the one-gate caldrv and clkgen without a phase delay. They were made with `signoff sim work/cal.toml BENCH --corner C`, with a stand-in for the DCDL.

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
