# Device voltage in the bootstrapped sampler

## Case

Every device of bootsw must see no more than VDD between any two of its drain, gate and source, with its input anywhere from VSS to VDD, in normal operation and under calibration. The junction to a grounded body is not part of the check. The row is bootsw_overstress (figure bootsw_stress.overstress_mv, at most 0 mV at every corner). It is not met. The cell in the project is the one described in doc/notes/clk-design.md, unchanged, because none of the attempts below kept the sampling instant and still met the check.

## Stress bench

benches/bootsw_stress.sp drives eight bootsw instances, each with its own sg13g2_buf_4 on PHI (50 ns period, 12.42 ns track phase) and a 1.84 pF cap_cmim on the output (30 fF on the off switch), and every input through 50 ohm.

| Instance | Input | What it covers |
|---|---|---|
| q1, q2, q3 | 0.05, 0.5, 0.95 V | the signal range; also the sampling delay |
| rail | VDD | a calibration line that has not yet moved at the sampling instant |
| alt | 0.05 and 0.95 V in turn, changed while holding | every track phase starts a full signal range from the held sample |
| rise, fall | VSS to VDD and VDD to VSS every 25 ns, crossing mid-rail 100 ps after PHI | the calibration lines as prsw drives them |
| off | 0.5 V, PHI low, output side swung VSS to VDD | SP or SN under CAL |

The first track phase starts from the operating point with the outputs at no held sample, so the bench keeps the run from 40 ns to 170 ns (three turn-on and three turn-off edges). It prints the worst drain-source, gate-source and gate-drain voltage of every device of every instance, the worst of every device over all instances (vmax_DEVICE_v), vmax_v, and overstress_mv (vmax_v less the corner's VDD). The sampling delay is taken from PHI at mid-supply to GATE 0.4 V above the input, on the first turn-off edge of the window. A run takes about 95 s of one core.

## Figures of the present cell

Schematic, `signoff sim work/boot.toml bootsw_stress --corner C` with work/boot.toml a private copy of signoff/begtwin.toml that defines the bench. Runs work/stress_C_orig.

| Figure | typical | slow | fast |
|---|---|---|---|
| overstress_mv | 552 | 587 | 540 |
| worst device | MC, 1.75 V drain-source | MC, 1.67 V drain-source | MC, 1.86 V drain-source |
| sampling delay at 0.05 / 0.5 / 0.95 V (ps) | 97 / 90 / 86 | 148 / 137 / 131 | 73 / 66 / 63 |

At fast the worst cases are these (instance and edge read from the waveforms of the same run):

| Device | worst (V) | where |
|---|---|---|
| MC | 1.86 drain-source | turn-off, input at VDD (fall and rail) |
| MS | 1.51 gate-drain | turn-on in alt, output held 0.9 V below the input |
| M1, M4 | 1.48 | turn-on with the input at VDD, CAPTOP ahead of GATE and KICK |
| M7, M8 | 1.47 gate-source | turn-on, CAPBOT pushed below VSS |
| MD | 1.40 drain-source | turn-off, CASC pushed below VSS |
| MIP, MIN, MH, M3 | 1.36 to 1.37 | PHIB overshoot from the PHI edge |

The sampling delay in this bench is shorter than in benches/bootsw.sp, because PHI comes from a buffer and not from an 80 ps source through 50 ohm.

## Cause

The gate of MC is at VDD, so MC conducts only once CASC is a threshold plus overdrive below VDD. At that moment MC holds GATE minus CASC, which is the input plus the boost minus VDD plus its own gate-source voltage. With the input at VDD this exceeds VDD by about the gate-source voltage, whatever the sizes, so no cascode with its gate at VDD can take the first step of the turn-off. The first step must be a device in the boosted domain that brings GATE down to the input, with its gate one boost above CAPBOT. Its gate must be moved from CAPBOT to CAPTOP by an edge from the grounded domain, and the only way to do that without a device between the domains is a capacitor.

## Attempts

All figures are schematic, from `signoff sim work/boot.toml bootsw_stress --corner C`, runs work/stress_C_aN. The cell of each attempt is not kept in the project.

1. Capacitively moved KICK (a1). MF (4 um) from GATE to CAPBOT with its gate on KICK, a 5 um square cap_cmim from PHIB to KICK, MP (0.5 um PMOS, CAPTOP to KICK, gate on GATE) to finish the step, M5 as a weak holder, and M6, M7 and M8 removed. The recharge (M3) and the GATE hold (MD) became stacks that release at once at turn-on and close two inverters after PHIB at turn-off. At fast MC fell to 1.35 V, but overstress_mv was 198 (M2 at 1.52 V with CAPBOT kicked to -0.20 V at turn-on, KICK left 1.51 V above CAPBOT after the turn-off step, and the long-channel delay stage overshooting to 1.50 V). The sampling delay rose to 152 / 140 / 136 ps at fast. The operating point failed at typical and slow.
2. Larger write (a2, a3). An 8 um square capacitor and a stiffer PHI inverter gave 368 mV at fast, because KICK then lagged CAPTOP by 1.7 V at turn-on. Back at 5 um with the stacks reordered (delayed device on top) and a 25 fF load in the delay stage, 232 mV at fast, and at typical the 0.95 V input did not turn off before the recharge closed, because M1 stayed on against MF.
3. Floating latch (a4 to a7). KICK and its complement KICKB form a latch (MKP 2 um, MKN 2 um, MRP and MRN 0.5 um) powered by the boost capacitor itself, so it rides with the input and no device of it sees more than the boost. Two 5 um square capacitors write it, from PHIB onto KICK and from a separate inverter (PHIR) onto KICKB, so the write stays off the PHI line. The recharge is one device on the delayed phase below a cascode on VDD (M3C), because the charge of GATE lifts CAPBOT about 0.3 V above the input at turn-off. The best of these (a7) gave 130 mV at fast and 208 mV at typical. The remaining excess is CAPBOT and GATE kicked 0.13 V below VSS at turn-on by the latch write through the gate of MF, and the write capacitors kicking their drivers. The sampling delay was 190 / 123 / 125 ps at fast and 194 / 184 / 189 ps at typical, a 68 ps input-dependent spread at fast.

Every attempt cut the turn-off figure of MC, and none kept the sampling delay. Attempt 3 would need the turn-on kick of CAPBOT cancelled (for example by a capacitor from a rising internal phase onto CAPBOT) and the write at low inputs made as fast as at mid-range before it could replace the present cell. Its delay is about 100 ps longer at typical, which moves the calibration edge timing. That was not tried.

## Status

The row bootsw_overstress is listed in signoff/pending with the figure of the present cell and the best figure above. The present cell keeps Ron, pedestal, SINAD and sampling delay as in doc/notes/clk-design.md.
