# Clock core blocks: samplers, DCDL and clkcore

## Sampling switch (bootsw)

The sampler is an NMOS switch (MS, 12 um) whose gate is lifted by its own boost capacitor (cap_cmim, 16 um square, about 390 fF). While PHI is low, M4 charges CAPTOP to VDD and M3 holds CAPBOT at VSS. When PHI rises, M7 pulls KICK to the released CAPBOT, M1 connects the capacitor to GATE, and M2 and M8 put the input under the capacitor, so GATE sits one boost above the input. M5 then holds KICK at CAPBOT, so M1 never sees more than the boost.

The gate is discharged through a cascode (MC, gate at VDD) and MD. MH holds the cascode node at VDD while tracking, so MC sees at most the input in the steady state. M6 turns M1 off directly from PHI, one inverter delay before MD pulls GATE down, so the capacitor is never discharged through MC.

Body terminals are at VSS, so Ron grows with the input (body effect). M1 and M4 have their well on CAPTOP, the highest node.

## CDAC weights

The cdac bench holds TOP at 0.5 V and steps each bottom plate from 0 V to vref in its own window, and takes the weight as the charge through the TOP source over that of BOT0. It runs with reltol 1e-7, because at 1e-4 the integration error alone made w8 read 255.7 units. The kit's cap_cmim model has no plate-to-substrate capacitance, so the parasitic ratio (top-plate capacitance outside the switched array over the array) is the dummy unit alone. The wire and plate parasitics are added as estimated capacitors in clkcore.

## DCDL

The first inverter (3 um PMOS) drives MID, which carries the code load, and the second inverter restores the edge. Each load unit is an NMOS switch (0.15 um) in series with an NMOS gate capacitor (0.27 um) to VSS, with the switch gate on the code bit. The fine array has eight such units and an off dummy unit at each end. The coarse bits use the same unit with m = 7, 14, 28 and 56, so a coarse LSB is seven fine units at every corner, the weights are exactly binary, and eight fine units span a coarse step. Copies made with m share one mismatch draw. Only the coarse DNL sees that draw, and the monotonic row covers it.

The delay that matters is the sampling instant. The clkcore_dcdl bench measures from the falling clock at the DCDL input to the gate of sampler BP falling through 0.4 V above the 0.5 V input.

## clkcore

clkcore holds dcdl A and B, the samplers AP, AN (PHIDA) and BP, BN (PHIDB), and prsw on VIP and VIN. The two paths are identical instances. Wire loads are plain capacitors estimated from the floorplan: 40 fF on VIP and VIN, 25 fF on PHIDA and PHIDB, and 50 fF on each top plate. They go away when the extracted layout replaces this level.

prsw now drives VIP and VIN with 72u PMOS and 20u NMOS devices (doc/notes/cal-design.md). With CAL low they sit at Vgs = 0, and their drains and overlap add an estimated 60 fF to each line, outside the top plates.

The phase edges reach the DCDLs from clkgen's CKS, which is CK through a chain of fourteen inverters common to both channels. The chain moves both sampling instants later by the same amount (397 ps at typical, 624 ps at slow and 283 ps at fast in the clkgen runs work/clkgen2_*), so it changes no skew figure. The DCDL delays below are measured from the DCDL input and do not include it.

The clkcore benches start from uic. With four boost capacitors the operating point has no unique solution, and every gmin and source stepping attempt failed, so the benches run settling cycles first.

## Results

Schematic with estimated wire loads, one `signoff sim work/clk.toml BENCH --corner C` run per bench and corner (no mismatch except the skew row).

| Figure | typical | slow | fast |
|---|---|---|---|
| bootsw Ron at 0.05 / 0.5 / 0.95 V (ohm) | 63 / 71 / 81 | 79 / 96 / 114 | 61 / 66 / 71 |
| bootsw Ron at 1.05 V, calibration edge (ohm) | 83 | 119 | 72 |
| bootsw pedestal at 0.05 / 0.5 / 0.95 V (mV) | -4.6 / -5.7 / -6.7 | -3.6 / -4.5 / -5.4 | -5.9 / -7.1 / -8.2 |
| bootsw tracking error at the end of track (mV) | 4.2 | 6.2 | 3.1 |
| bootsw differential SINAD of 32 samples, -1 dBFS, 9.375 MHz (dB) | 73.6 | 74.7 | 73.9 |
| bootsw worst device voltage (V) | 1.81 (MC) | 1.71 (MC) | 1.90 (MC) |
| cdac w8 ... w0 (units) | 255.99, 128, 64 ... 1 | 255.99, 128, 64 ... 1 | 255.99, 128, 64 ... 1 |
| cdac top-plate capacitance (pF) | 1.851 | 2.023 | 1.679 |
| cdac parasitic ratio | 0.0020 | 0.0020 | 0.0020 |
| clkcore_dcdl range_ps | 87.8 | 104.1 | 72.3 |
| clkcore_dcdl least_step_ps | 0.76 | 0.90 | 0.58 |
| clkcore_dcdl fine_step_ps | 0.82 | 0.96 | 0.66 |
| clkcore_dcdl fine_span_ratio | 1.13 | 1.14 | 1.11 |
| clkcore_dcdl delay at CB 0000 (ps) | 218 | 344 | 156 |

The tracking error is mostly the linear lag of the 50 ohm source and Ron into 1.9 pF, which is common to all samplers.

clkcore_skew, 30 fixed-seed mismatch samples at typical: skew sigma 5.69 ps (goal 6 ps or less), spread -9.0 to +17.8 ps. With the least range of 72.3 ps (fast) the range covers 8 sigma with 26.8 ps to spare.

## Open items

- Device voltage. Every device must see no more than VDD across any pair of terminals. The cascode MC sees up to 1.90 V drain-source at fast during the turn-off edge, because MD pulls CASC to VSS faster than GATE falls from the input plus the boost. M1, M4, M7, M8 and MS exceed VDD by up to 0.17 V at fast in edge transients. The check is unmet.
- The bootsw bench takes about 45 s a corner and clkcore_skew about 6 min for 30 samples, most of it in the four 512-unit CDAC loads.
## Design failures met

- Boost node below VSS. With the input at VDD at the start of track, M1 took charge from the capacitor before M2 conducted, and CAPBOT was pushed about 0.3 V below VSS (1.64 V across M2 at fast in the first bootsw run). M8, an NMOS from the input to CAPBOT on PHI, now holds CAPBOT at track start. The bootsw run at fast shows 1.33 V on M2 afterwards.
- Binary weights from single wide devices. A coarse bit drawn as one device of 2^k times the unit width gave 7.1 ps at the 0111 to 1000 step against 5.2 ps elsewhere, and multi-finger devices gave the opposite error. The coarse bits now use m copies of one unit.
- Fine span at slow. With a separate coarse unit (1.1 um switch, 2.0 um capacitor) the largest coarse step at slow was 8.4 fine steps, and fine_span_ratio read 0.93. Building the coarse bits from the fine unit fixed the ratio at seven.
- Unsettled first cycle. With one settling cycle after uic, the first coarse step at slow read 7.9 ps against 6.4 ps for the others, because the boost capacitors were not yet in their steady state. The bench now runs three settling cycles.
