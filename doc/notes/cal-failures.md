# Design failures: clkgen, caldrv and prsw

## Line driver polarity
The first prsw netlist drove VIP low for POL high with EDGEP high. The split-gate driver (NAND to the PMOS gate, NOR to the NMOS gate) does not invert, and the crossbar had been wired for an inverting tristate. We swapped the edge inputs of the crossbar NANDs, so VIP now follows EDGEP with POL high. An operating point of prsw alone at typical (EDGEP high, POL high, CAL high) shows VIP at VDD after the fix.

## Operating point of the edge bench
The first caledge run at typical stopped with "Transient op failed, timestep too small". The CDAC top plates connect only to off samplers at the operating point, so the matrix was close to singular. Both benches now set `.options rshunt=1e12`, which adds 1 pA/V to every node and is far below the figures they print.

## Run time of the benches
With `tran 2p` ngspice took the 2 ps step as its largest step and the clkgen bench needed 7.5 minutes at typical. The benches now use 10 ps (clkgen) and 5 ps (caledge) steps, and clkgen runs in about 2 minutes.

## Replica samplers held on
The first replica edge path in caledge kept its samplers on for the whole run. Their boost capacitors then never recharged, the on resistance drifted between the two measured edges, and the two polarities read crossings 52 ps apart (306 and 358 ps after the sampling instant, typical). The replica samplers now open one dlygate4sd3 after channel A's, so they recharge every cycle like the real ones, and the polarities agree within 9 ps (288 and 279 ps, typical).

## Calibration edge crossing too late (open)
The earlier design put the top-plate crossing 288, 486 and 204 ps after the sampling instant (typical, slow, fast) against a window of -30 to +100 ps, and K at slow was 1.73 V/ns against 2.4 V/ns (run cal3). Two things caused it. The edge path (caldrv, crossbar, predrivers, line and top-plate RC) is longer than the sampling path, and caldrv cannot start before CK falls. We moved the sampling instant later instead, with five inverter pairs after each phase gate in clkgen. The crossing on the bench is not confirmed yet (see cal-design.md).

## Slope limited by the samplers
Quadrupling the line drivers (96u and 40u, with an inv_4 and inv_16 predriver) raised K at slow only to 2.07 V/ns (scratch run c96). The lines then move in about 50 ps, and the waveforms show that the sampler on the falling line is in saturation. Its source is the line, its gate sits one boost above it, and its top plate falls at about 1 V/ns at slow. The rising plate moves at 2 to 3 V/ns. The fix is to start the falling line first. caldrv now delays EDGEP by two inverter pairs behind EDGEN, and K at slow rose to 2.70 V/ns (run l2b), 12 % above the limit. More margin must come from the sampler (a wider MS or a stronger boost), which belongs to bootsw.

## Replica closing before the crossing
With one dlygate4sd3 the replica samplers opened about 700 ps after CK at slow, before the crossing, and a slow run gave K = 1.68 V/ns and a wrong crossing (run l2). The replica now waits two dlygate4sd3.
