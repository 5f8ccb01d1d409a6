# begtwin

begtwin is a two-channel time-interleaved 10-bit SAR ADC hard IP on IHP SG13G2, built from sg13_lv MOS at
1.2 V. The two channels convert at 20 MS/s each, 40 MS/s together, for one receive channel of a wearable
ultrasound patch. The patch powers the converter only for each echo window, so it wakes within 100 ns and then
calibrates the skew between its channels in the foreground. The calibration input is the sampling clock
itself: every CK falling edge is driven onto both channels through a polarity-reversing switch, so the
difference of the two polarity sums holds the skew and their sum holds the offset difference. Channel B's
digitally controlled delay line (DCDL) trims the skew.

## Block diagram

```
  CK ──► clkgen (chain to CKS) ──phiA──► dcdl A ──► samplers AP, AN ──► channel A (CDAC, drivers, comparator, SAR logic) ──► DA, DONEA
  EN ──►                       ──phiB──► dcdl B ──► samplers BP, BN ──► channel B                                    ──► DB, DONEB
                               ──phiS──► signal switches SP, SN ◄── INP, INN
  CK ──► caldrv (ahead of the chain) ──► prsw (crossbar by POL, line drivers on CAL) ──► VIP, VIN (the samplers' input)
```

The clock core is both DCDLs, the four channel samplers and prsw. It is the one drawn block, and every bench
simulates it from its extracted layout. The calibration engine and output path (begtwin_ctrl) runs in Icarus
with a real-number model of the core, which takes its parameters from block simulations at the same corner
(doc/model.md). The engine is hardened on sg13g2_stdcell by the stock OpenROAD flow (doc/notes/engine.md).

| Block | Kind | File |
|---|---|---|
| bootsw, cdac, cdacdrv, comparator, sarlogic, dcdl, clkgen, caldrv, prsw | xschem leaf | cells/NAME.sch, cells/NAME.sym |
| channel, clkcore, begtwin_core | SPICE | spice/NAME.spice |
| clock core layout (dcdl, bootsw, prsw and their placement) | Magic script | layout/clkcore.tcl, with the geometry helpers of layout/geometry.tcl |
| benches | ngspice decks | benches/NAME.sp |
| measurement code, netlist merge | numpy, Python | begtwin/ |
| begtwin_ctrl | SystemVerilog | rtl/begtwin_ctrl.sv |
| real-number model | SystemVerilog | model/begtwin_model.sv |
| engine testbenches | SystemVerilog, Icarus | tb/ |

![clock core layout](doc/clkcore_layout.png)

The clock core (about 300 um by 91 um) has prsw on the axis, the four samplers beside it with their boost
capacitors at the corners, and the DCDLs outside. VIP and VIN run from the axis to the four samplers with
equal lengths, and channel B is channel A mirrored (doc/notes/layout-clkcore.md). The picture is drawn by
layout/plot.py from the GDS of `signoff extract`.

## Views

The views of begtwin are listed below. Those without a make target are sources, and every built view lands
in build/, except the symbols, which are committed beside their schematics.

| View | Source | Make target | Output |
|---|---|---|---|
| schematic of each leaf | cells/NAME.sch | | |
| symbol of each leaf | cells/NAME.sch | make symbols | cells/NAME.sym |
| SPICE netlist of each leaf | cells/NAME.sch, cells/NAME.sym | make netlists | build/cells/NAME.spice |
| SPICE above the leaves (channel, clkcore, begtwin_core) | spice/NAME.spice | | |
| clock core layout | layout/clkcore.tcl | make layout | build/layout/clkcore.mag |
| extracted clock core, parallel devices merged | build/layout/clkcore.mag | make extracted | build/extracted/clkcore_merged.spice |
| real-number model of the core | model/begtwin_model.sv | make engine (Icarus) | build/engine/engine_bench.log |
| RTL of begtwin_ctrl | rtl/begtwin_ctrl.sv | make engine, make engine-synth | build/engine/begtwin_ctrl_synth.v |
| routed engine | rtl/begtwin_ctrl.sv, flow/ | make engine-flow or make engine-layout | build/engine_layout/results/ihp-sg13g2/begtwin_ctrl/base/6_final.odb |

Each symbol has its pins in the order of its schematic's ports (ipin, opin and iopin in file order), which
is the order by which spice/ instantiates the leaves. Inputs are on the left, outputs and the other inout
pins on the right, and the supplies at the bottom left. To place the cells in another schematic, xschem is
started with the kit's xschemrc and XSCHEM_USER_LIBRARY_PATH set to the cells folder.

Note that xschem takes the port order of a schematic's .subckt line from the symbol beside it, so a symbol
with its pins out of order reorders build/cells too. tests/test_symbols.py (in `make test`) therefore
netlists each schematic alone, with no symbol beside it, and fails when a symbol's pin names, order or
directions differ from that netlist, when tests/cases/symbols.sch (every symbol placed once) netlists an
instance with its nets in another order, or when build/cells/NAME.spice differs from it below its first
line. After a change to a schematic's pins, `make symbols` writes the symbols and tests/cases/symbols.sch
again.

## Results

The clock core (both DCDLs, the four samplers and prsw) is simulated from its extracted layout (Magic,
capacitance only, identical parallel devices merged), and every other block from its xschem netlist with
estimated wire loads on the routes between blocks. The rows of the engine come from the RTL and the
real-number model in Icarus.

The figures come from the last sign-off run, one run of .ci/run in a clean clone with an empty HOME at commit
1efb1ea, unless a row names another run. It ended SIGNOFF OPEN for signoff/begtwin.toml (every failed item on
the pending list, all three planted faults caught) and SIGNOFF PASS for signoff/clkcore.toml, with exit 0, but
it took 124.5 minutes of wall time (885 minutes of CPU), over CI's 120. The benches were made cheaper after it
and were not run whole again (Run time below). The record's figures come from gear with trtol=20, which is not
safe at fast (Integration setting below), so they are not yet true figures of the circuit.

The last whole run, .ci/run in a clean clone with an empty HOME at commit 56d2fc2, ended SIGNOFF OPEN for both
configurations (every failed item on the pending list, every planted fault caught) with exit 0, in 41 minutes
of wall time on 8 cores. Its adc_sine, engine and model figures equal those of the rows below that name block
runs of the present deck, RTL and SDC, to the digits printed: 57.36 dB at typical, 48.66 dB at fast, 6.11 ns of
least margin, engine_input_delay 0.76 ns, engine_input_hold 0.35 ns, setup slack 0.490 ns, hold slack
0.124 ns, and model_agreement_db 4.95 dB (model_sndr64 62.31 dB).

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| sndr_typical, sndr_corners (dB), extracted clock core; block runs of the present deck (gear, trtol=20, 100 ps largest step), each corner at its own supply | 54 at typical, 50 at every corner | 57.4 | 58.9 | 48.7 (pending) | adc_sine |
| conversion_margin (ns), same runs | 0 or more | 17.8 | 6.11 | 20.7 | adc_sine |
| power (mW), same runs | 2.0 or less at typical | 0.32 | 0.24 | 0.55 | adc_sine |
| VREFP droop (mV), project figure (1 ohm line), same runs | 0.44 or less | 0.27 | 0.28 | 0.31 | adc_sine |
| wakeup (ns), EN just after the CKS edge | 100 or less (stretch 50) | 57.1 | 69.1 | 51.8 | adc_wakeup |
| dcdl_range (ps), extracted clock core | 64 or more | 83.1 | 98.3 | 67.2 | clkcore_dcdl |
| dcdl_monotonic, least step (ps) | 0 or more | 0.66 | 0.81 | 0.48 | clkcore_dcdl |
| dcdl_fine_step (ps), extracted clock core | 1 or less | 0.81 | 0.95 | 0.65 | clkcore_dcdl |
| dcdl_fine_span | 1 or more | 1.06 | 1.08 | 1.04 | clkcore_dcdl |
| skew_mismatch_sigma (ps), 30 seeds, extracted clock core (6.57 in a block run after the CDAC loads were lumped) | stretch, 8 sigma inside the range | 6.20 | | | clkcore_skew |
| clkcore_range (ps), the clock core alone (signoff/clkcore.toml) | 64 or more | 83.8 | 99.0 | 68.1 | clkcore_delay |
| channel_carry (LSB), project row | 1 or less | 0 | 0 | 0 | channel_carry |
| dac_settling (LSB), project row | 0.25 or less | 0.135 | 0.102 | 0.204 | channel_carry |
| cal_crossing (ps), project row, POL high and low | -30 to +100 | -3.7, -9.4 | 16.8, 5.5 | -0.3, -4.3 | cal_probe |
| cal_slope (V/ns), project row, POL high and low | 2.4 or more | 3.29, 3.45 | 2.05, 2.04 | 4.88, 4.90 | cal_probe |
| cal_a_margin (mV), project row, early and late | 0 or more | 809, 765 | 799, 849 | 753, 731 | cal_probe |
| bootsw_overstress (mV), project row | 0 or less | 552 | 587 | 540 | bootsw_stress |
| cdac MSB weight (units), project row | 255.9 to 256.1 | 255.99 | 255.99 | 255.99 | cdac |
| cdac_msb_dnl (LSB), sigma of 30 seeds, stretch | 0.25 or less | 0.173 | | | cdac |
| comparator offset sigma (mV), A and B at 0.5 V, 30 seeds (2.17, 2.68 in a block run with 1 mV ramp steps) | 2.4 or less | 2.18, 2.71 | | | comparator_offset |
| comparator offset sigma (mV), A and B at VDD/2, 30 seeds (1.85, 2.14 with 1 mV steps) | 2.4 or less | 1.76, 2.10 | | | comparator_offset |
| comparator noise (uV rms, .noise estimate), project row | 440 or less | 372 | 291 | 435 | comparator |
| comparator first decision at 0.9 mV (ns), project row | 3 or less | 0.71 | 1.48 | 0.46 | comparator |
| shortest phiA or phiB pulse (ns), project row | 10 or more | 12.19 | 12.00 | 12.28 | clkgen |
| phiS fall after the latest sampling edge (ns), project row | 0.5 or more | 0.85 | 1.10 | 0.74 | clkgen |
| engine_bench_failures, RTL and model | 0 | 0 | | | engine_bench |
| engine_reset_unknowns, RTL | 0 | 0 | | | engine_reset |
| engine_setup_slack (ns), routed engine, 5 % derate (make engine-flow on the present RTL and SDC, out of tree) | 0 or more | | 0.490 | 2.569 | engine_flow |
| engine_hold_slack (ns), routed engine, 5 % derate (same run) | 0 or more | | 0.213 | 0.124 | engine_flow |
| engine_route_violations, routed engine (same run) | 0 | 0 | | | engine_flow |
| engine_idle_power (mW), routed engine after CALDONE, VCD of the routed netlist (same run) | stretch, in the goal below | 0.172 | | | engine_flow |
| power_with_engine_mw, goal: power plus engine_idle_power | 2.0 or less | 0.49 | | | adc_sine, engine_flow |
| engine_input_delay (ns), project row: the SDC's maximum input delays less the latest arrival of the codes, DONE and PHA (the adc_sine block runs above) | 0 or more | 1.36 | 0.76 | 1.55 | adc_sine |
| engine_input_hold (ns), project row: the first change of the codes, DONE and PHA after their capture edge less the SDC's minimum delays (same runs) | 0 or more | 0.63 | 0.99 | 0.35 | adc_sine |
| DRC and LVS of the routed engine with its metal fill (signoff/clkcore.toml, --only drc,lvs on make engine-layout with the present SDC) | no error | main rules and LVS clean, 7 density rules missed | | | |
| antenna markers on the routed engine's GDS (make engine-antenna, same layout) | 0 | 0 | | | |
| model_cal_conversions, model on block parameters | 384 or less | 216 | 216 | 216 | model |
| model_residual_skew (ps), worst over the sweep | 2 or less | 0.92 | 1.15 | 0.70 | model |
| model_offset_residual (LSB), worst over the sweep, with one comparator offset a channel (the row fails once the offsets follow the common mode, signoff/pending) | 0.5 or less | 0.31 | 0.42 | 0.29 | model |
| model_image_spur (dBc), after calibration, worst of 5 fixed-seed samples | -60 or less | -79.4 | -78.0 | -78.1 | model |
| model_sndr_corners (dB), 4096 points after calibration, stretch | 57 or more | 59.3 | 60.1 | 58.3 | model |
| model_sndr64 (dB), goal model_agreement_db against sndr_typical (4.95 dB apart in the run of commit 56d2fc2) | within 2 dB | 62.3 | | | model |
| the 64-sample record with bin 13 and bin 23 at typical, with the 1 nH line (outside the sign-off, block runs) | | 54.9, 55.5 dB | | | adc_sine |

Channel B's comparator offset at 0.5 V, the slope of the calibration edge at slow, the sampler's device
voltage, the agreement of the model with the transistors and the density of the engine's layout miss and stand in signoff/pending. doc/spectrum_typical.png is drawn by
begtwin/plot.py from the codes of the typical adc_sine block run with the extracted clock core. The runs of the other tones
are in doc/notes/integration.md, and engine_bench's skew sweep in doc/notes/engine.md.

## Integration setting

adc_sine, adc_wakeup and cal_codes run gear with trtol=20, adc_sine with a 100 ps largest step, and the
record's figures above come from that setting. A comparison on one channel against a 5 ps reference (make integration,
doc/notes/integration-settings.md) showed that trtol=20 is not safe at fast, and that gear with trtol=10
converts every input next to a code transition to the reference's codes at every corner. A clean-clone
.ci/run with trtol=10 did not fit CI's 120 minutes, so the decks keep trtol=20 until the sign-off is made
cheaper, and the record's figures are not yet true figures of the circuit (signoff/pending). adc_sine now
also prints each channel's own sine fit (amplitude, offset, skew against A, rms residual) and the record's
SNDR with the comparator's .noise estimate and kT/C folded in, stated as an estimate.

## Crossed corners

Beyond the three locked corners, each block's shortest bench ran once at five crossings of the supply,
temperature and passive ranges (`make crossed`, doc/notes/crossed-corners.md). Every block works at all of
them. Three rows miss there and stand in signoff/pending: the DCDL cannot hold both its range at fast and
cold (60.1 ps) and its fine step at slow and hot (1.096 ps) with 113 unit steps, the DAC settles to 0.32 to
0.37 LSB at fast and hot against 0.25, and the calibration edge crosses 34 to 41 ps ahead of B's sampling
instant with slow transistors and fast passives, against 30 ps.

## Sign-off

The project needs the `signoff` command that this machine provides. It runs every bench at the typical, slow
and fast corners and holds each figure to the specification's limits in signoff/begtwin.limits.toml. Only a
run whose last line is SIGNOFF PASS is signed off. Until every row is met the run ends in SIGNOFF OPEN, and
signoff/pending lists every open row and part with its reason. Four planted faults, each a patch applied to a
copy, must be caught: clkgen's divider on the wrong clock edge (clkgen_min_pulse), four inverters ahead of phiB's
buffer (model_residual_skew, through the model bench), one discard in the engine (engine_bench_failures) and the
clock core's coarse-code labels reversed (LVS of signoff/clkcore.toml).

## Use

Two commands do all the set-up on a fresh machine with the kit in $PDK_ROOT:

```
make sine    # adc_sine at the typical corner, and doc/spectrum_typical.png
make test    # the leaf netlists, then the tests of the measurement code and of the symbols
make engine  # the engine's testbench around the model, its reset test and the model's parameter reader
make model-curves  # the model's calibration curves, doc/cal_convergence.png and doc/image_spur.png
                   # (MODEL_PARAMETERS=FILE takes a parameters.txt that the model bench wrote)
make engine-synth  # the engine in yosys, with the testbench run on the synthesised netlist
make engine-flow  # the engine through the stock OpenROAD flow in build/engine_layout, with its slack, routing and power
make symbols  # the leaves' symbols from their schematics' pins
make engine-layout  # the same routed engine, with the CDL that signoff/clkcore.toml checks it against
make engine-antenna  # the kit's antenna deck on that GDS
make layout  # the clock core drawn by Magic into build/layout
make extracted  # its extraction, with parallel fingers merged, as the benches take it
make crossed  # each block's shortest bench at five crossed corners, outside the sign-off
make other-tones  # the 64-sample record with two other tones at typical, outside the sign-off
make integration  # integration settings against a 5 ps reference on one channel at every corner
```

`make sine` runs the four segments side by side (about 35 minutes on an idle machine), says every two minutes
how many have finished, then prints the figures and the rows with their verdict and draws the plot. It fails
only when the bench could not run. `make signoff` runs the whole sign-off, and .ci/run is what CI runs.

## Run time

One whole-converter transient costs about 20 ms of CPU a time step, nearly all in the 1400 PSP devices. The
CPU times below were read from the process table during the sign-off runs, with about twenty simulations
sharing the 8 cores, so they include the slowdown of a loaded machine.

| Bench | Runs | CPU of one run |
|---|---|---|
| adc_sine | four 500 ns segments at each corner | 36 to 45 min on the schematic clock core; over 24.5 min when the last sign-off run was ended, at 66 min of wall time |
| adc_wakeup, one converter | one at each corner | about 16 min |
| cal_codes (make cal-codes) | typical and slow | about 25 min |
| channel_carry | one at each corner | about 14 min |
| cal_probe | one at each corner | 10 to 14 min |
| clkcore_skew | 30 seeds at typical | about 1 min with the 100 ps print step |
| comparator_offset | 30 seeds at typical | about 1 min |
| bootsw_stress, clkgen, comparator, clkcore_dcdl, cdac | each corner, cdac also 30 seeds | 2.5 min or less |
| clkcore_delay (signoff/clkcore.toml, Magic's unmerged extraction) | one at each corner | about 8 min |
| engine_bench, engine_reset (Icarus, idle machine) | once, no corner | 4 s and under 1 s |
| begtwin.modelrun (Icarus, model and engine) | nominal, or --sample for one mismatch sample | 57 to 67 s, 2 s |
| model bench: comparator_offset and model_cdac | each run, 3 nominal and 15 samples | 75 to 115 s together |
| model bench: clkcore_dcdl, clkcore_skew, model_cal and comparator on nominal devices | once a corner | 8.5 to 10 min together |
| engine_flow (OpenROAD flow on two threads, wall time) | once, slow and fast inside | 7 to 8 min idle; 13 to 15 min at a load average of 15 to 19; over 25 min in the sign-off run |
| make engine-layout, before signoff/clkcore.toml (two threads, half-loaded machine) | once | 8 min 50 s of wall, 12.5 min of CPU |
| drc, lvs and pex of the engine in signoff/clkcore.toml (-j 2, half-loaded machine) | once | 2.5 min of wall, 4.7 min of CPU |
| make engine-antenna (one thread) | once | 39 s |

The previous sign-off run, on the schematic clock core, took 85 minutes of wall time on 8 cores. The last one
ran the clock core extracted, the clkcore configuration beside the main one and the engine's flow, and had
about twenty simulations on the cores for its first hour. Each adc_sine segment then got about a third of a
core, so the whole run would have taken about 100 minutes, against CI's limit of 120. Merging the extracted
fingers (begtwin/merge.py) keeps the clock core at about the schematic's cost: unmerged, it tripled the
clkcore_dcdl run. The whole run does not fit on 2 cores.

The sign-off run of commit 1efb1ea took 124.5 minutes of wall time and 885 minutes of CPU on 8 cores: 115
minutes for the spec check and 9 for the planted faults, of which the model fault took the most. After it the
following were made cheaper, each checked in a block run and none in a whole run:

| Change | Check | CPU saved, estimated |
|---|---|---|
| clkcore_delay reads its range from two codes, 33 ns in place of 148 ns | 83.80 ps at typical, as before | 18 min |
| comparator_offset steps its ramps 1 mV an evaluation in place of 0.5 mV | -0.18 mV with no mismatch | 20 min over its 30 samples and the model bench |
| clkcore_skew, clkcore_dcdl and cal_probe load the top plates with one cap_cmim of m units a weight | clkcore_dcdl 83.0996 ps against 83.0995 ps, cal_probe -3.66 / -9.34 ps and 3.29 / 3.49 V/ns at typical | about 25 min |
| the model bench runs its block decks side by side | one nominal run and two samples at typical | about 3 min of the faults' wall time |

The estimate for the next whole run is about 115 minutes, which leaves little margin under CI's 120.

One adc_sine segment with trtol=10 at fast, in the clean-clone run with trtol=10 and the settling and
comparator repairs, took 33918 time points (31 % of them rejected) and 135732 Newton iterations, with 84 %
of the analysis in device load, and 2850 to 3050 s of CPU on the loaded machine. Its spec check took 7389 s.
A 150 ns cut of the same deck at fast took 722 s of ngspice CPU with the default trtol and 525 s with
trtol=20, run side by side.

## References

- X. Yan, K. Qin, X. Zheng, W. Hu, W. Ma and H. Cui, "A Two-Channel Interleaved ADC With Fast-Converging
  Foreground Time Calibration and Comparison-Based Control Logic", IEEE Transactions on VLSI Systems, 2024,
  section III (the calibration algorithm).
- Y. Cao, P. Miao, F. Li and H. Wang, "An efficient background timing skew calibration technique for
  time-interleaving analog-to-digital converters", IEICE Electronics Express, 2019.
