# begtwin datasheet

begtwin converts one differential input at 40 MS/s with two 10-bit SAR channels that sample on alternate
falling edges of a 40 MHz clock. It runs from 1.08 to 1.32 V and -20 to 85 C on IHP SG13G2 sg13_lv devices. A
0.9 V reference from outside sets the full scale at 1.8 V peak to peak differential.

Every figure here names the bench that made it. The clock core (both DCDLs, the four samplers and prsw) is
simulated from its extracted layout (capacitance only, Magic), and the other blocks from their schematics
with estimated wire loads on the routes between them. Only the two calibration curves come from the
real-number model, on parameters from block simulations at the typical corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP | reference | 0.9 V, full scale 1.8 V peak to peak differential |
| INP, INN | analog in | common mode 0.5 V, 0.05 to 0.95 V per side |
| CK | in | 40 MHz, the falling edge samples |
| EN | in | asynchronous wake |
| CAL, POL | in | calibration path on (signal switches off), edge polarity |
| CA[3:0], FA[7:0] | in | channel A delay code, held at 0111 with all fine units |
| CB[3:0], FB[7:0] | in | channel B delay code |
| DA[9:0], DONEA, DB[9:0], DONEB | out | codes, each valid from its DONE to the next sampling edge of its channel |
| PHA | out | the channel that samples on the next falling CK edge |

## How the design was chosen for this kit

**Rate.** Each channel has 50 ns a cycle, 12.5 ns to track and 37.5 ns to convert. The asynchronous loop needs
about 3 ns a decision at the slow corner (1.08 V, -20 C), where the PMOS input pair of the comparator sits near
threshold at the 0.5 V common mode, so ten decisions fit with margin only at 20 MS/s a channel. The channel
bench at slow converts in 31.4 ns (schematic, benches/channel.sp with the present holders), which leaves
6.1 ns of the 37.5 ns. The 64-sample record at slow converts in 30.0 to 31.5 ns and leaves at least 6.11 ns
before the next track phase (adc_sine at 1.08 V, block run).

**Unit capacitor.** The CDAC unit is a cap_cmim of 1.5 um square, 3.615 fF at typical (benches/cdac.sp). Each
binary weight is made of whole unit instances, never one larger instance and never m, because the kit's MIM
capacitor carries about 40 aF/um of perimeter: a single 24 um square for the MSB is only 240 units. With whole
units the cdac bench reads the MSB as 255.99 units at every corner. The kit's matching of 1 % over the square
root of the area in square microns gives the CDAC alone 0.15 LSB of DNL sigma at the MSB transition, and 512
units a side keep kT/C at 47 uV rms. The comparator's offset moves with its input common mode, which falls
during a conversion, so with mismatch the early and late decisions see different offsets, and codes can be
skipped at the major transitions.

**Switching.** Monotonic switching lets the first decision go with no capacitor switched and halves the array.
The bottom plates sit at VREFP while the channel tracks, and each decision pulls one weight to VSS. The common
mode falls during the conversion, which is why the comparator has a PMOS input pair.

**Asynchronous control.** A clocked SAR would need a 400 MHz clock sized for the slow corner. The loop is instead
timed by the comparator itself: its ready output clears the comparator, a delay cell holds the reset until the
DAC has settled, and a one-hot chain steps to the next bit. The sequencer is built from sg13g2_stdcell cells.

**DCDL range and step.** The delay line is an inverter that drives a node loaded by switched MOS capacitors, a
4-bit binary array and an 8-unit thermometer array, then a restoring inverter. The coarse bits are made of the
fine unit (7, 14, 28 and 56 copies), so a coarse step is seven fine units at every corner and the eight fine
units always span it. The range must cover plus and minus four sigma of the mismatch skew at the fast corner,
where the delay steps are smallest, and the fine step must stay under 1 ps at the slow corner, where they are
largest.

The first stage's PMOS (3.3 um) sets the step. It is sized so that the fine step at slow and the range at
fast sit equally far inside their limits on the extracted layout, where every unit also carries 0.3 fF of
switched wiring.

| Figure (benches/clkcore_dcdl.sp, extracted clock core, sign-off run) | limit | typical | slow | fast |
|---|---|---|---|---|
| range (ps) | 64 or more | 83.1 | 98.3 | 67.2 |
| least step (ps) | above 0 | 0.66 | 0.81 | 0.48 |
| largest fine step (ps) | 1 or less | 0.81 | 0.95 | 0.65 |
| fine span over largest coarse step | above 1 | 1.06 | 1.08 | 1.04 |

![DCDL delay against code](dcdl_delay.png)

The curves are channel B's delay from the falling clock to its sampler's gate, from the model bench's
benches/clkcore_dcdl.sp, which prints the table, at each corner on the extracted clock core (block run, the same figures as the sign-off's
clkcore_dcdl to 0.01 ps at typical).

The mismatch skew between the channels at equal codes is 6.20 ps sigma over 30 fixed-seed samples at
typical on the extracted clock core (benches/clkcore_skew.sp, sign-off run, computed from its sample logs), so
the least range (67.2 ps at fast) covers eight sigma (49.6 ps) with 17.6 ps to spare. With the CDAC loads of the bench as one cap_cmim of m units a weight, which draws other mismatch, a block run of the 30 seeds read 6.57 ps, eight sigma 52.6 ps, 14.6 ps to spare.

**Layout.** The clock core is drawn by one Magic script (layout/clkcore.tcl) from the kit's device
generators and standard cells, about 300 um by 91 um. prsw sits on the axis, VIP and VIN run from it to the
four samplers with equal lengths, and channel B is channel A mirrored. Each DCDL row has a dummy unit at both
ends. It is DRC and LVS clean in the sign-off run (signoff/clkcore.toml).

![clock core layout](clkcore_layout.png)

**Sampler.** Each channel side samples through a bootstrapped NMOS switch whose boost capacitor is a 16 um square
cap_cmim. Ron is 63 to 81 ohm over the input range at typical and up to 114 ohm at slow, and a 32-sample
-1 dBFS tone through the switch alone reads 73.6 dB SINAD at typical (benches/bootsw.sp).

## Main figures

The table of results in the README holds every row of the specification at every corner. The spectrum below
is the 64-sample record at typical on the extracted clock core (adc_sine, block run, 56.66 dB). It ran with
gear and trtol=20, which integrates the comparator's regeneration from a residue under one LSB wrongly at fast
(doc/notes/integration-settings.md), so its figures are not yet true figures of the circuit.

![spectrum of the 64-sample record at typical](spectrum_typical.png)

## Calibration

The engine searches B's coarse code in four iterations and then steps its fine code in eight. Both curves are
from the real-number model with the engine's RTL in Icarus, on the parameter file that the model bench wrote
from block simulations at typical (`make model-curves MODEL_PARAMETERS=...`, doc/model.md).

![convergence of the skew calibration](cal_convergence.png)

From -25, 0 and +25 ps of initial skew B ends within 0.5 ps of A. The model bench's sweep over -30 to +30 ps
in 0.25 ps steps at offset differences up to 10 mV leaves at most 0.92 / 1.15 / 0.70 ps of skew (typical /
slow / fast) and 0.31 LSB of offset, after 216 conversions a channel. These figures take one comparator offset
a channel. The comparator's offset moves with its input common mode, and the engine measures the offset
difference on the calibration edge, whose conversions end at a higher common mode than those of the signal.
With each comparator's offset following the common mode decision by decision, the offset row fails.

![image spur before and after calibration](image_spur.png)

With 20 ps of skew and 5 mV of offset difference the image at fs/2 - fin reads -64.6 dBc before calibration
and -89.3 dBc after it, and the SNDR of the 4096 points rises from 46.9 to 59.4 dB.

## Known limits of this cut

- The record reads 57.4 dB at typical, 58.9 dB at slow and 48.7 dB at fast on the extracted clock core
  (adc_sine, block runs, each corner at its own supply). The bench runs gear with trtol=20 and a 100 ps
  largest step, which is not safe at fast (doc/notes/integration-settings.md), so the figures are not yet
  true figures of the circuit. With trtol=10, which matched a tight reference, the record at fast reads
  58.9 dB (block run, doc/notes/integration.md).
- The calibration edge crosses within 17 ps of B's sampling instant at its reset code at every corner, but its
  slope at slow is 2.05 V/ns against 2.4 V/ns, so a fine step moves B's code by less than one LSB there
  (cal_probe, extracted clock core, sign-off run, doc/notes/cal-design.md).
- Under calibration the sampler's devices see up to 587 mV more than VDD, the cascode of its gate discharge
  worst (bootsw_stress, doc/notes/boot-overstress.md).
- Channel B's comparator offset is 2.71 mV sigma at 0.5 V against a 2.4 mV budget (30 fixed seeds, typical).
- At crossings of the corners beyond the locked three, the DCDL range, the DAC settling and the calibration
  edge's crossing miss (doc/notes/crossed-corners.md).
- The real-number model on typical block parameters reads 62.5 dB on the 64-sample record against 56.7 dB
  from the transistors, so it does not yet agree within 2 dB. It holds the CDAC weights, offsets, skew, DCDL
  tables and calibration edge, but none of the sampler, settling or kickback errors (model bench, block run).
