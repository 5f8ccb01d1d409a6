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

Schematic, `signoff sim work/boot.toml bootsw_stress --corner C` and `signoff sim work/boot.toml bootsw --corner C`, with work/boot.toml a private copy of signoff/begtwin.toml that also defines benches/bootsw.sp. Runs work/final_stress_C and work/final_sine_C.

| Figure | typical | slow | fast |
|---|---|---|---|
| overstress_mv | 552 | 587 | 540 |
| worst device | MC, 1.75 V drain-source | MC, 1.67 V drain-source | MC, 1.86 V drain-source |
| sampling delay at 0.05 / 0.5 / 0.95 V (ps) | 97 / 90 / 86 | 148 / 137 / 131 | 73 / 66 / 63 |
| Ron at 0.05 / 0.5 / 0.95 V (ohm), bootsw.sp | 62.8 / 71.5 / 80.6 | 78.9 / 95.7 / 114.2 | 61.2 / 66.2 / 71.1 |
| SINAD of 32 samples (dB), bootsw.sp | 73.6 | 74.7 | 73.9 |
| CPU time of bootsw.sp (s) | 37 | 45 | 37 |
| CPU time of bootsw_stress.sp (s) | 99 | 113 | 94 |

At fast the worst cases are these, read from the waveforms of a rerun of the same deck that writes every node:

| Device | worst (V) | where |
|---|---|---|
| MC | 1.86 drain-source | fall, turn-off with the line still near VDD (GATE 2.32 V, CASC 0.46 V) |
| MS | 1.51 gate to output | alt, turn-on with the output held 0.9 V below the input |
| M1, M4 | 1.48 | rail, turn-on: M8 lifts CAPBOT and CAPTOP reaches 1.47 V while GATE is still at VSS |
| M7, M8 | 1.47 gate-source | q1, turn-on: CAPBOT pushed to -0.17 V |
| MD | 1.40 drain-source | turn-off, CASC pushed 0.08 V above VDD |
| M5, M6 | 1.36 to 1.39 | KICK 0.07 V above VDD at turn-on and 0.04 V below VSS at turn-off |
| MIP, MIN, MH, M3 | 1.37 | PHIB 0.05 V beyond either rail on the PHI edges |

The earlier copy of benches/bootsw.sp, with PHI from an 80 ps source through 50 ohm, gave 107 / 100 / 97 ps of sampling delay at typical. This bench drives PHI from a buffer instead, so its figures are shorter.

## Cause

The gate of MC is at VDD, so MC conducts only once CASC is a threshold plus overdrive below VDD. At that moment MC holds GATE minus CASC, which is the input plus the boost minus VDD plus its own gate-source voltage. With the input at VDD this exceeds VDD by about the gate-source voltage, whatever the sizes, so no cascode with its gate at VDD can take the first step of the turn-off. The first step must be a device in the boosted domain that brings GATE down to the input, with its gate one boost above CAPBOT. Its gate must be moved from CAPBOT to CAPTOP by an edge from the grounded domain. We found no device between the two domains that does this within VDD for every input, so the attempts below use capacitors.

## Attempts

All figures are schematic, from `signoff sim work/boot.toml bootsw_stress --corner C`, runs work/stress_C_aN. The cell of each attempt is not kept in the project.

1. Capacitively moved KICK (a1). MF (4 um) from GATE to CAPBOT with its gate on KICK, a 5 um square cap_cmim from PHIB to KICK, MP (0.5 um PMOS, CAPTOP to KICK, gate on GATE) to finish the step, M5 as a weak holder, and M6, M7 and M8 removed. The recharge (M3) and the GATE hold (MD) became stacks that release at once at turn-on and close two inverters after PHIB at turn-off. At fast the drain-source voltage of MC fell to 1.23 V, but overstress_mv was 198 (M2 at 1.52 V with CAPBOT kicked to -0.20 V at turn-on, KICK left 1.51 V above CAPBOT after the turn-off step, and the long-channel delay stage overshooting to 1.50 V). The sampling delay rose to 152 / 140 / 136 ps at fast. The operating point failed at typical and slow.
2. Larger write (a2, a3). An 8 um square capacitor and a stiffer PHI inverter gave 368 mV at fast, because KICK then lagged CAPTOP by 1.7 V at turn-on. Back at 5 um with the stacks reordered (delayed device on top) and a 25 fF load in the delay stage, 232 mV at fast, and at typical the 0.95 V input did not turn off before the recharge closed, because M1 stayed on against MF.
3. Floating latch (a4 to a9). KICK and its complement KICKB form a latch (MKP, MKN, MRP, MRN) powered by the boost capacitor itself, so it rides with the input and no device of it sees more than the boost. Two capacitors write it, from PHIB onto KICK and from a separate inverter (PHIR) onto KICKB, so the write stays off the PHI line. The recharge is one device on the delayed phase below a cascode on VDD (M3C), because the charge of GATE lifts CAPBOT above the input at turn-off. A 14 um square capacitor from CAPBOT to VSS (a8) takes that charge and the latch write at turn-on, which had moved CAPBOT by 0.3 V and 0.13 V. The best cell (a9: MF 6 um, MKP 3 um, MKN 2 um, MRP and MRN 0.5 um, both write capacitors 5 um square, the PHI and PHIR inverters 8/4 um and 10/5 um) gave 72 mV at fast (run work/stress_fast_a9) and 93 mV at typical (run work/stress_typical_a9r, with a 1e12 ohm shunt on every node, because the operating point of the latch failed without it). Slow was not run. The rest is capacitive: PHIR lifted to 1.39 V by the latch through its write capacitor, PHID to 1.37 V by the GATE hold at turn-on, and GATE and CAPBOT still 0.04 V below VSS at turn-on. Its sampling delay was 109 / 104 / 104 ps at fast and 166 / 160 / 159 ps at typical (spread 5 and 7 ps). In benches/bootsw.sp at typical (run work/sine_typical_a9r, with the same shunt) its SINAD was 85.2 dB, but Ron was 68 / 86 / 111 ohm, and in work/stress_typical_a9r the boost fell from 1.07 V at 0.05 V to 0.97 V at 0.95 V input. We take the main cause to be the write capacitor on KICKB, which follows CAPTOP and so is charged from the boost capacitor as the input rises. No run separated it. A smaller KICKB write capacitor with a weaker latch (a10) no longer wrote the latch at fast (213 mV).

In every attempt where the first step worked (all but a4 and a10) the drain-source voltage of MC stayed within VDD at fast (0.87 to 1.26 V), and none met the row at any corner while keeping Ron and the sampling instant. The latch of attempt 3 moves the sampling instant by about 70 ps at typical, which moves the calibration edge timing. It would still need stiffer internal phases against the write capacitors and a write that does not load the boost capacitor.

## Status

The row bootsw_overstress is listed in signoff/pending with the figure of the present cell and the best figure above. The present cell is kept, so Ron, pedestal, SINAD and the sampling instant are as before, and nothing above bootsw changes.
