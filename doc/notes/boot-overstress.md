# Device voltage in the bootstrapped sampler

## Case

Every device of bootsw must see no more than VDD between any two of its drain, gate and source (1.32 V at fast). In the present cell the cascode MC reaches 1.90 V drain-source at fast, on the turn-off edge with the input at VDD. Several other devices exceed VDD by smaller amounts on the edges.

The stress runs used a copy of the bootsw bench (not kept in the project) with two additions: the sampling delay (falling PHI at mid-supply to GATE 0.4 V above a DC input of 0.05, 0.5 and 0.95 V, second edge) and the worst drain-source, gate-source and gate-drain voltage of every device over all six instances, printed as vmax_DEVICE_v, vmax_ds_v, vmax_gs_v, vmax_gd_v and vmax_v. It also prints the worst junction voltage (vmax_junction_v) for reference. The cell under test was an exact copy of bootsw, so these figures describe the present design.

## Figures of the present design

Schematic, fast corner. Ron, pedestal, SINAD and delay come from signoff sim runs of that bench copy at fast and typical. The device voltages come from the same deck cut to 120 ns, and the times of the worst cases from a reduced deck (the ramp instance and the 0.05 V and 0.95 V pedestal instances, 125 ns).

| Figure | typical | fast |
|---|---|---|
| Ron at 0.05 / 0.5 / 0.95 V (ohm) | 62.8 / 71.5 / 80.6 | 61.2 / 66.2 / 71.1 |
| pedestal at 0.05 / 0.5 / 0.95 V (mV) | -4.6 / -5.7 / -6.7 | -5.9 / -7.1 / -8.2 |
| SINAD, 32 samples (dB) | 73.6 | 73.9 |
| sampling delay at 0.05 / 0.5 / 0.95 V (ps) | 107 / 100 / 97 | 83 / 77 / 74 |

| Device | worst (V, fast) | where |
|---|---|---|
| MC | 1.90 drain-source | turn-off with the input at VDD |
| MS | 1.53 gate-source | first turn-on, output not yet at the input |
| M7, M8 | 1.49 gate-source | turn-on at 0 V input, CAPBOT pulled below VSS |
| M1, M4 | 1.46 | turn-on with the input at VDD |
| M6, MD, M5, M2 | 1.33 to 1.39 | edges |
| M3, MH, MIP, MIN | 1.34 to 1.35 | PHIB overshoot from the PHI edge |

The junction figure is 2.51 V. It is the drain-to-substrate voltage of the NMOS devices on GATE, which is inherent to a switch whose bodies are at VSS, and is not part of the check above.

## Cause

The gate of MC is at VDD, so MC conducts only once CASC is a threshold plus overdrive below VDD. At that moment MC holds GATE minus CASC, which is the input plus the boost minus VDD plus the gate-source voltage of MC. With the input at VDD this is the boost plus that gate-source voltage, about 1.6 V at fast, whatever the sizes. A single cascode with its gate at VDD therefore cannot meet the check on the calibration edge. For inputs up to 0.95 V it can, but only if CASC falls no faster than GATE.

In the present sequence MD pulls CASC to VSS within about 30 ps of PHIB rising, while GATE is brought down mostly by M3 pulling CAPBOT to VSS through the boost capacitor (M1 stays on, because KICK only reaches VDD while CAPTOP is the input plus the boost).

## Attempt

We made M3 four times wider (8 um) and MD a quarter of its width (1 um), so that the capacitor drops GATE by the input before CASC falls. In the reduced deck at fast, MC fell to 1.45 V, still above VDD, and the sampling delay became 147 / 97 / 81 ps at 0.05 / 0.95 V / VDD against 83 / 74 / 71 ps. Low inputs are then sampled by the cascode path and high inputs by the capacitor, a spread of 66 ps, which by estimate would cost far more distortion than the SINAD figure allows. The change was dropped, and the cell was not modified.

## Status

The check is unmet. No turn-off sequence with the cascode gate at VDD keeps MC within VDD on the calibration edge, and delaying MD against M3 trades the overstress for a signal-dependent sampling instant. A fix needs a first step that brings GATE down to the input (not to VSS) for every input, so that the sampling instant stays independent of the input and MC then discharges from at most VDD. One form is a device from GATE to CAPBOT whose gate is lifted by VDD above CAPBOT only at turn-off, with M3 held off until that step ends. It has not been designed or simulated.

The other edge cases (M1, M4, M7, M8 and MS on turn-on, and the PHIB overshoot) were not worked on.

The stress section of that bench copy was too slow on the full 1.672 us run, so the device voltages above come from the shortened decks, and the slow corner was not run. benches/bootsw.sp does not print device voltages.
