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
The caledge runs put the top-plate crossing 280 to 290 ps after the sampling instant at typical and 470 to 490 ps at slow, against a window of -30 to +100 ps, and K at slow is 1.73 V/ns against 2.4 V/ns. Channel A samples a differential of about -1.1 V (POL high), far past full scale. The top plate reaches its crossing about 600 ps after EDGEP at typical, because its time constant is about 400 ps at typical and 620 ps at slow (VDD over K) instead of 300 ps, and the crossbar and predrivers add about 120 ps ahead of the RC. caldrv adds only one gate (58 ps typical) after CK, so it cannot lead any further. This is not fixed. The split of the time constant between the line driver and the sampler has not been measured yet.

Later caledge runs (schematic, typical and slow) with the real clkgen, DCDL and samplers found two causes:
- The sampler that passes the falling line sits in saturation, so its top plate falls at about 1 V/ns at slow
  whatever the driver does. Line drivers four times wider still gave K = 2.07 V/ns at slow. Starting the
  falling line about two inverter pairs before the rising one raised K at slow to 2.70 V/ns in the same bench.
- The edge path cannot start before CK falls, so the sampling instant has to move later. Six inverter pairs
  after each phase gate in clkgen, with the phiS stretch lengthened to match, put the crossing at -5 to +18 ps
  at typical and slow.
These changes are not in the cells here, because the whole converter has not been run with them and the fast
corner has not been simulated.
