# Calibration engine and real-number model

begtwin_ctrl (rtl/begtwin_ctrl.sv) takes the codes of both channels on CK, runs the foreground skew calibration
after wake-up and then delivers both channels interleaved on DOUT at 40 MS/s. The real-number model
(model/begtwin_model.sv) stands in for begtwin_core around it in Icarus. Every figure of the converter in this
note comes from the model, none from the schematic or a layout.

## Sequence

- EN is the engine's reset. While it is low the core is asleep and every register of the engine is cleared.
  A two-flop synchroniser on CK releases the reset, so no separate reset input is needed.
- A code is captured on the CK rising edge that starts its channel's next track phase, two rising edges after
  its sample. At that edge PHA names the channel that now tracks, so the engine takes DA when PHA is high and
  DB when it is low, and only while that channel's DONE is high.
- CAL rises with the second captured code, so the first pair of codes is out and sampled with CAL low. POL
  is high and CB is 1000 with no fine unit at that point.
- Each half iteration is 18 captures. The first two are discarded. The first of them was sampled before the
  change of POL or codes, the second keeps A and B paired. The other 16 (8 of A, 8 of B) are summed as DA
  minus DB into S+ (POL high) or S- (POL low).
- At the end of every iteration B counts as early when S+ minus S- is above zero. Iterations 1 to 4 binary
  search CB from 1000 with FB at zero and keep the trial bit only while B is still early. FB is then set to
  four units (00001111) and iterations 5 to 12 step it up by one unit when B is early and down by one unit
  otherwise.
- S+ plus S- of iterations 9 to 12 is added up, and that sum divided by 16 and rounded is the offset
  correction in quarter LSB. It is added to B's codes.
- After iteration 12 CAL falls and CALDONE rises on the same edge. The engine's clock stops from the next
  edge, and CB, FB and the correction hold. The operand of the engine's sums is held at zero from then on,
  so its adders and comparisons no longer follow DA and DB, which the output path still takes on every
  capture.
- DVALID rises with the second capture after CAL fell, which is the first code sampled with CAL low. From then
  on every capture gives a word with DVALID high.

A whole calibration is 12 iterations of 36 captures, 216 conversions a channel, and takes 10.9 us from EN in
the model.

The output path clips both channels to the range that they share, from max(0, c) to min(1023, 1023 + c)
with c the correction, so an input beyond full scale gives the same word on both channels and never wraps.

The engine's clock passes through one sg13g2_lgcp_1 instance in the RTL, with GATE driven by not CALDONE.
It is instantiated by hand rather than left to synthesis. The stock flow's synthesis infers no clock gate,
and its OPENROAD_CLKGATE wrapper for this platform (cells_clkgate.v) is a plain wire unless a define is set. The reset
synchroniser and the output path run on CK itself.

## Ports

| Port | Direction | Description |
|---|---|---|
| CK | in | 40 MHz master clock |
| EN | in | asynchronous wake, low resets the engine |
| DA[9:0], DONEA | in | channel A code and done |
| DB[9:0], DONEB | in | channel B code and done |
| PHA | in | the channel that samples on the next falling CK edge (1 = A) |
| CAL, POL | out | calibration path and polarity, registered on CK |
| CB[3:0] | out | B's coarse delay code, 1000 after reset |
| FB[7:0] | out | B's fine delay code, a thermometer code of eight units, registered |
| DOUT[11:0] | out | code with two fractional bits (quarter LSB) |
| DVALID | out | DOUT holds a calibrated word captured on this edge |
| CALDONE | out | calibration finished, engine clock stopped |

## Registers

| Register | Bits | Clock | Function |
|---|---|---|---|
| wake | 2 | CK | reset synchroniser, cleared while EN is low |
| first_codes | 2 | gated | captures before CAL rises |
| slot | 5 | gated | capture within the half iteration, 0 and 1 are discards |
| iteration | 4 | gated | 0 to 11 |
| sum_pos, sum_neg | 14 signed | gated | S+ and S-, kept until the next half of the same polarity starts |
| offset_sum | 18 signed | gated | S+ plus S- of the last four iterations |
| correction | 13 signed | gated | offset correction in quarter LSB |
| CAL, POL, CB, FB, CALDONE | 15 | gated | outputs |
| DOUT, DVALID, flushed | 14 | CK | output path, flushed marks that the last calibration sample has gone |

`make engine-synth` reads the RTL with read_slang in yosys and runs `synth -top begtwin_ctrl`. It gave 939
generic cells, 100 flip-flops and the clock gate, with no latch (the target fails on any latch cell). The
target then runs engine_bench on the synthesised netlist, which gave the same figures as the RTL and no
failure. That netlist is not mapped to the kit's cells. The mapped and routed engine is described under
Hardening below.

## Model

Each channel samples at its own instant, which is the CKS falling edge plus a fixed phase delay plus its
DCDL delay from the delay tables, and plus or minus its share of the initial skew. A holds CA 0111 and FA
with all eight units from its ports. Without CAL the channel samples the differential input, a sine plus DC
evaluated at the instant. Under CAL it samples the calibration edge, a ramp of slope K that crosses zero at
a fixed time after B's instant at CB 1000 with no fine unit, is negated with POL low and is clipped at
plus and minus VREF. The crossing does not move with either channel's code or skew. The channel then adds its
comparator offset (the value at VDD/2 under CAL, the one at 0.5 V otherwise), multiplies by its gain and
converts by monotonic switching with its nine CDAC weights and the dummy unit, adding seeded Gaussian noise
to every decision when noise_on is set. The code is unknown from the sampling instant until DONE.

Every parameter is a variable of the model with a typical default, and a file given as
`+model_parameters=FILE` replaces any of them at time zero. A line holds a name and a value, or a table name,
an index and a value, and `#` starts a comment. An unknown name, an index out of range or a line that does not
parse stops the run.

| Parameter | Default | Source of the default |
|---|---|---|
| vref | 0.9 V | the bench's reference |
| cks_delay_ns | 0.397 | CK falling to CKS falling, clkgen at typical |
| phase_delay_ns | 0.310 | CK falling to the latest sampling edge (0.795 ns, clkgen at typical) less the chain and B's longest delay |
| conversion_ns | 18.7 | sampling instant to DONE, from the 18.1 ns conversion margin of adc_sine at typical |
| coarse_ps[0:15], fine_ps[0:8] | 5.44 ps and 0.777 ps a step | DCDL range of 87.8 ps at typical, with a coarse step of seven fine units |
| weight_a, weight_b [0:8], dummy_a, dummy_b | 1 to 256, 1 | nominal CDAC |
| gain_a, gain_b | 1 | nominal |
| offset_{a,b}_{signal,cal}_mv | 0 | set by each bench |
| slope_pos_v_per_ns, slope_neg_v_per_ns | 3.21, 3.22 | cal_probe at typical |
| crossing_pos_ps, crossing_neg_ps | -1.8, 3.5 | cal_probe at typical |
| noise_mv, noise_on, seed | 0.372, 1, 1 | comparator noise at typical (.noise estimate) |
| skew_ps, skew_share_a | 0, 0.5 | B's instant less A's at equal codes, half of it moving A |

## Testbenches

`make engine` compiles both benches with iverilog -g2012 (with the kit's cell models as libraries for the
clock gate), runs them with the test of the model's parameter reader, and fails if any check failed, any
output was unknown or the reader misread a file. The command benches
engine_bench and engine_reset in signoff/begtwin.toml run the same benches through `make engine-bench` and
`make engine-reset`, and give the figures of the locked rows engine_bench_failures and
engine_reset_unknowns.

tb/engine_bench.sv records every captured code with the POL, CAL, CB and FB that the model saw at its sample,
and checks:
- that CAL rises only after a pair of codes (one of each channel) sampled with CAL low is out, with POL high,
  CB 1000 and FB zero;
- that every half iteration is 18 captures and that the 16 summed codes (8 of A) were all sampled under the
  setting that the half measures, and that the engine's S+ and S- equal the bench's sums;
- the search order: the first iteration at CB 1000, each coarse trial bit kept or cleared by the sign of the
  bench's S+ minus S-, FB at 00001111 after four iterations and one unit up or down after each later one;
- that CAL falls and CALDONE rises after exactly 12 iterations, that nothing changes after CALDONE and that
  the engine's gated clock has no edge after it;
- that the first DVALID word is the first code sampled after CAL fell, within 2 LSB of the input plus A's
  offset, that DVALID stays high from then on and that every valid word equals the captured code plus the
  bench's own correction, clipped to the common range;
- saturation with the correction forced to +5.75 and -5.75 LSB, at inputs of +0.95 and -0.95 V, in the order
  +5.75 then -5.75 and again -5.75 then +5.75, so that both A after B and B after A are seen. Every word must
  be the end of the common range and A and B must agree;
- a residual skew of at most 2 ps and an offset residual of at most 0.5 LSB after every calibration of the
  sweep.

The EN edge moves through the CK period from run to run. In three runs of the default sweep it lands 0.2 ns
after a rising edge, where the core's synchroniser takes it and the engine's does not, so the engine misses
the first code and starts from the second and third.

The sweep calibrates at initial skews from -30 to +30 ps in 5 ps steps at offset differences of -10, 0 and
+10 mV (half on each channel, the same at both common modes), with comparator noise on and the model at its
defaults. `make engine-bench ENGINE_BENCH_ARGS=+skew_step_ps=0.25` runs it in 0.25 ps steps.

tb/model_parameters.sv reads tests/cases/model/parameters.txt, whose values differ from the defaults, and
`make model-parameters` (part of `make engine`) compares what it prints with parameters.expected. The same
target feeds it a bad value, an unknown name, an index out of range, a missing value and a missing file, and
each must stop the model with its own message. A copy of the model that ignored unknown names, and one that
wrote crossing_neg_ps into crossing_pos_ps, both failed the target.

The planted fault tests/faults/one_discard.patch sets the discard count to one, so every half iteration is
17 captures. The sign-off applies it to a copy and expects engine_bench_failures to fail. Applied by hand to a
copy of commit ca0f428, `make engine-bench` printed failures = 960.

tb/engine_reset.sv holds EN low for three CK periods, then raises it with both DONE low and the codes unknown,
and prints every output that was X or Z at any of the falling edges it looked at.

## Results

All figures are from the model at its typical defaults, from runs of `make engine` and of the sweep in
0.25 ps steps on the code of commit 6891c5c. Both were run again after the two channels' conversion was
folded into one generate loop (commit cdaac01) and gave the same figures, and `make engine` printed the same
log line for line.

| Figure | default sweep (5 ps) | sweep in 0.25 ps steps |
|---|---|---|
| failures | 0 | 0 |
| residual_skew_ps, worst | 0.908 | 0.908 |
| offset_residual_lsb, worst | 0.311 | 0.311 |
| cal_conversions, per channel | 216 | 216 |
| cal_time_us, EN to CALDONE | 10.900 | 10.900 |
| CPU time | 4 s | 68 s |
| unknown_outputs (engine_reset) | 0 | |

The residual skew is up to one fine step (0.777 ps) plus what noise adds near zero, rather than the half step
(0.37 ps at typical) that the design review expected in R2. The fine search ends wherever its eighth step
leaves it, on either side of the crossing, and no step compares the last two codes. The limit of 2 ps is met
with room, so the fine search was kept as designed.

The offset residual is the quarter-LSB rounding plus the noise of 128 codes, because the model has the same
offsets at both common modes in this sweep.

## Model testbench

tb/model_bench.sv runs begtwin_ctrl and the model on one parameter file and writes what it measures into its
folder. It has no checks of its own, because engine_bench checks the engine. `python3 -m begtwin.modelrun
--parameters FILE --dir DIR` compiles it in DIR, runs it and prints the figures below as `name = number`
lines. The driver holds the sweep, the record lengths and the tone, and passes them to the testbench as
plusargs. It exits non-zero when iverilog or vvp fails, the model refuses the file, a file that the testbench should
have written is missing or garbled, or a figure can't be computed. Without --parameters the model runs at its
typical defaults. With --sample it runs the records only, for one mismatch sample.

| Figure | Mode | How it is made |
|---|---|---|
| cal_conversions | nominal | conversions under CAL of either channel, worst over the sweep |
| residual_skew_ps | nominal | B's sampling instant less A's after calibration, worst absolute value over the sweep |
| offset_residual_lsb | nominal | offset difference at the 0.5 V common mode, in each channel's own code step, less the correction, worst absolute value over the sweep |
| sndr_db | both | 4096 DOUT words after one calibration |
| image_spur_dbc | both | the image at fs/2 - fin of the same record against the tone |
| image_spur_uncal_dbc | both | the same with CB 1000, FB zero and no correction |
| sndr64_db | nominal | the 64-sample record of adc_sine, noise off, no calibration |

The sweep calibrates at initial skews from 30 ps below to 30 ps above the file's own skew in 0.25 ps steps,
half of the skew on A, at offset differences of -10, 0 and +10 mV. The difference is added half to each channel on top of the file's own
offsets at both common modes. The engine calibrates on the VDD/2 offsets and the residual is judged on the
0.5 V ones, so a difference between the two common modes in the file shows up in offset_residual_lsb. A vvp
run of the testbench in 10 ps steps on a file with A's offset at 1 mV at 0.5 V and 0 mV at VDD/2 (B at -0.5 mV
at both) read 0.66 LSB worst, which the 0.57 LSB between A's two offsets explains.

Comparator noise is on in the sweep. Each calibration takes its run number as noise seed and as the phase of
EN against CK, as engine_bench does, so at the typical defaults the sweep repeats engine_bench's sweep in
0.25 ps steps run for run. The correction and both residuals of all 723 runs were compared with the run lines
of engine_bench and agreed.

The 4096-point records follow one calibration at the file's own skew_ps and offsets, with noise on and the
file's seed. The input is a sine at -1 dBFS of the model's vref with the DC at zero, so it sits at the signal
common mode. 9.404 MHz is not on a bin of 4096 points at 40 MS/s, so the tone is moved to the nearest odd bin,
963 (9.404296875 MHz). That bin shares no factor with 4096, so the record is coherent with no window, and the
image lands exactly on bin 1085. For the uncalibrated record the testbench holds the engine in reset and drives
the model with CAL low, CB 1000 and FB zero, and takes each code on the CK rising edge where the engine would
capture it, as four times the code. sndr_db and image_spur_dbc come from begtwin/spectrum.py's power spectrum.

sndr64_db repeats adc_sine at the model. The driver reads the record length, bin, rate, reference and pre-roll
from the .param lines of benches/adc_sine.sp. adc_sine starts each of its four segments from wake-up with the
sine moved on by the samples before it, so its joined record equals one run from EN at 5 ns with the sine from
time zero, less its first two conversions. The model bench runs exactly that, with A at 0111 and all fine units,
B at 1000 with no fine unit, CAL low and noise off, and the SNDR is computed by spectrum.sndr_db on bin 15, as
for the transistor record.

begtwin/modelrun.py is tested in tests/test_modelrun.py. Interleaved records with gains of 1.01 and 0.99 on
alternate samples (image at -40 dBc), with 1.02 and 0.98 (-33.98 dBc) and with B late by 20 ps (-64.57 dBc at
9.404296875 MHz) must read within 0.5 dB, also with tones of -30 and -35 dBc one bin either side of the image
and with the tone above fs/4. Copies of the code that read the image one bin off on either side, at fs/4 less
the tone, in 20 log10 of the power ratio or at four times its power each failed five tests, and copies that
took the largest residual skew with its sign or left out B's conversions each failed two. The sweep's worsts
are tested with unequal values in both orders, and missing, short or garbled files of every kind must fail,
as must a missing or refused parameter file in a real Icarus run.

### Model figures at the typical defaults

The nominal run of `make model-curves` on commit 71e55b8 (model at its typical defaults, no parameter file)
printed:

| Figure | Value |
|---|---|
| cal_conversions | 216 |
| residual_skew_ps | 0.908 |
| offset_residual_lsb | 0.311 |
| sndr_db | 59.10 |
| image_spur_dbc | -93.56 |
| image_spur_uncal_dbc | -89.29 |
| sndr64_db | 61.02 |

The sweep's figures equal engine_bench's in 0.25 ps steps. At the defaults the two channels differ only by the
0.78 ps that CB 1000 leaves against A's 0111 with all fine units, so both image figures sit at the noise floor
of one bin (about -92 dBc for 59 dB over 2048 bins). A run of the records alone, which start at another
phase of the sine, read -88.7 dBc after calibration and -90.7 dBc before it. sndr64_db is the ideal 10-bit figure at -1 dBFS, 4.3 dB above the 56.7 dB of the extracted
transistor run at typical, because the defaults hold no CDAC or comparator error.

Two nominal runs took 57 and 60 s of Icarus CPU, about 63 s with Python, on the loaded machine. A --sample run
on tests/cases/model/parameters.txt took 2.0 s of Icarus CPU.

### Datasheet curves

`make model-curves` runs the nominal run at the typical defaults with --curves, which adds one calibration at
20 ps and 5 mV of offset difference with its two 4096-point records, and begtwin/modelplot.py draws two PNGs
from that folder. doc/cal_convergence.png shows CB, the fine units of FB and B's instant less A's after every
iteration for the sweep's runs at -25, 0 and +25 ps with no added offset difference. doc/image_spur.png shows
the spectrum of the 20 ps records before and after calibration, with the image marked. The image reads
-65.1 dBc before calibration (the 20 ps less the 0.78 ps at CB 1000 predict -64.9 dBc) and -98.4 dBc after it.
Both curves are from the model at its typical defaults, and will be drawn again when the command bench supplies
parameters from block simulations.

## Model command bench

The bench model in signoff/begtwin.toml runs `python3 -m begtwin.model` at each corner and for each mismatch
sample. It simulates the blocks of doc/model.md through the corner's header and netlist, writes parameters.txt
and runs begtwin.modelrun on it. The decks that run on nominal devices (clkcore_dcdl, clkcore_skew, model_cal and
comparator) are made once for every run that reads the same deck, header and cells. Their folder is
model_blocks beside the sign-off's spec folder, named by a digest of those inputs, so the mismatch samples of a
corner share them, and a planted fault's copy reruns only the decks whose cells its patch changes.

| Figure (block runs, extracted clock core) | limit | typical | slow | fast |
|---|---|---|---|---|
| cal_conversions | 384 or less | 216 | 216 | 216 |
| residual_skew_ps | 2 or less | 0.917 | 1.147 | 0.703 |
| offset_residual_lsb (after the fix of the code step) | 0.5 or less | 0.312 | | |
| sndr_db, 4096 points, stretch | 57 or more | 59.35 | 60.11 | 58.33 |
| sndr64_db | goal: within 2 dB of adc_sine | 62.48 | 60.06 | 62.50 |
| skew at equal codes (ps), nominal | | -0.087 | | |
| crossing (ps), POL high and low | | -3.63, -9.19 | | |
| slope (V/ns), POL high and low | | 3.31, 3.32 | | |

The rows come from `signoff sim signoff/begtwin.toml model --corner typical,slow,fast --samples 0` before the
code-step fix of the testbench (offset_residual_lsb read 0.561 at every corner, doc/notes/engine-failures.md)
and from begtwin.modelrun on the typical parameter file of that run after it. The planted fault
tests/faults/phib_inverter_chain.patch puts four inverters ahead of phiB's buffer in clkgen. The sweep then runs
about a skew that the DCDL cannot take back, and model_residual_skew must fail. Applied by hand to a copy of
commit aa9c20d and run with `signoff sim ... model --samples 0` at every corner, it read a skew at equal codes
of 108 / 172 / 76 ps (B late, typical / slow / fast) and model_residual_skew of 152.6 ps at slow and 72.7 ps at
fast, so every corner missed. Each corner's run took about 12 minutes of wall time on the loaded machine
(comparator_offset 75 s, model_cdac 36 s, model_dcdl 150 s, clkcore_skew 85 s, model_cal 344 to 370 s,
comparator 24 s, Icarus 67 s). In the sign-off the fault's copy takes model_dcdl and comparator from the clean
run's shared folder, since the patch does not reach their cells, and reruns the other two.

In the sign-off run of commit 1efb1ea (clean clone, .ci/run) the rows read as in the table above at every
corner, the goal model_agreement_db read 5.81 dB against 2, and the faults check caught the inverter chain with
the other two planted faults (3 of 3, 554 s for the three).

The mismatch samples of model_image_spur read -80.2, -90.9, -84.4, -89.8 and -79.4 dBc at typical and -78.0 and
-91.5 dBc in the first two samples at slow (block run of commit 663de66, ended before the other samples,
because the samples did not yet share their corner's nominal runs, so each ran them again). The uncalibrated
image of the same samples lies within 5 dB of the calibrated one, because gain mismatch from the CDAC sets it
once the skew is gone.

The block runs took, on the loaded machine, 47 to 58 s (comparator_offset) and 25 to 28 s (model_cdac) for
each run, and 126 to 132 s (model_dcdl), 66 to 73 s (clkcore_skew), 313 to 330 s (model_cal) and 15 to 19 s
(comparator) once a corner. model_dcdl and model_cal load the top plates with each weight as one cap_cmim of m
units, which took model_dcdl from 198 to 130 s with the same table to 0.001 ps at typical. model_dcdl was
clkcore_dcdl with its table printed; clkcore_dcdl now prints the table itself and serves the model.

## Hardening

`make engine-flow` runs flow/run.sh, which hardens the engine with the stock OpenROAD flow for ihp-sg13g2 out
of tree in build/engine_layout, on two threads. The flow reads the RTL with read_slang and times and repairs at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell together, with a hold margin of 0.1 ns.
The script then reads 6_final.odb and the flow's SPEF in one OpenROAD session for each corner and prints the
worst setup and hold slack, and it takes the count of violations left by detailed routing from the flow's
metrics. It fails only when the flow stops or a figure can't be read, so the command bench engine_flow
leaves the verdict to the rows engine_setup_slack, engine_hold_slack and engine_route_violations.

The SDC (flow/begtwin_ctrl.sdc) has one 25 ns clock on CK and a derate of 5 % early and late on every path.
A channel's code and DONE are captured on the CK rising edge that starts the channel's next track phase, so
they are timed from the rising edge one period earlier. At slow they arrive up to 20.3 ns after it (a
sampling edge 1.1 ns after CK falls, up to 31.4 ns of conversion, and the last bit up to 0.28 ns after DONE),
so their maximum input delay of 21.0 ns keeps 0.7 ns over that. Their minimum of 0.5 ns sits under the
0.85 ns after the capture edge at which DONE falls at fast, and PHA, which moves 12.9 to 13.5 ns after a
rising edge, is given 12.5 to 14.5 ns. adc_sine measures these arrivals on every conversion of its record and
holds the SDC's numbers against them (rows engine_input_delay and engine_input_hold, begtwin/sdc.py reads the
SDC). Outputs keep 40 % of the period, because the delay codes
act on the next sample and DOUT is taken on a later CK edge. No path from EN is timed,
because EN clears the reset synchroniser asynchronously and its release is retimed by two flops. The clock
tree is clustered by 8 at most, as the Liberty fanout limit of 8 binds the tree too, and the platform's
routing tracks are replaced by pitches on the cells' grid (0.48 um in x, 0.42 um in y), which shortens
detailed routing.

| Item | Value |
|---|---|
| die | 235.0 um by 235.0 um, core utilisation 45 % requested, 48 % after repair |
| cells, without fill | 1494, of which 100 flip-flops, the clock gate, 38 clock buffers, 4 clock inverters and 133 repair buffers |
| clock tree | 16 sinks on CK, 84 behind the clock gate |
| metal fill | 4314 shapes (Metal2 362, Metal3 431, Metal4 1317, Metal5 1724, TopMetal1 and TopMetal2 240 each), none in Metal1 |

The flow draws metal fill (USE_FILL in flow/config.mk) with the platform's rules in fill.json, so that the
sign-off can run the kit's density rules on the GDS (DRC and LVS below).

The late codes set the engine's arithmetic. The sums of the registered S+, S- and offset are formed first,
and the term of the captured code enters each result through one last adder or comparison
(rtl/begtwin_ctrl.sv), which takes the same values because no sum can wrap.

The figures below are from `make engine-flow` with the input delays above and the RTL of this design, out of
tree (4 minutes of wall time on two threads beside other simulations), and the clean-clone sign-off run of
commit 56d2fc2 printed the same. No slew, capacitance or fanout limit was
broken at either corner. They are from the routed layout with the flow's own RC extraction (one SPEF for both
corners), so the corners differ only in their cells. The bench allows 90 minutes, because a whole sign-off
once stopped the flow at 25 minutes in detailed routing.

| Figure | slow | fast |
|---|---|---|
| setup slack (ns) | 0.490 | 2.569 |
| hold slack (ns) | 0.213 | 0.124 |
| route violations | 0 | |

The die and cell counts in the table above are from the run of commit dfe1b66, whose input delays were
10 ns. With the engine clock running, as during calibration, and the data inputs toggling on one CK edge in
ten, the routed engine of that run drew 0.962 mW from the typical Liberty (power_mw), of which 0.192 mW was
the clock tree. Runs before the operand was held printed 0.149 mW, and flow/run.sh on commit fc9ef14 (out of
tree, in /tmp) printed 0.1488 mW again. That figure did not have the engine clock running. OpenSTA propagates
the input activity through the registers, and an OpenROAD session on each routed database found CALDONE at a
duty of 1 with no activity in the old netlist, so the clock gate's GCLK carried none, and at a duty of 0 in
the new one, where GCLK switches 8e7 times a second. The run above printed 0.109 mW, near the figure without
the engine clock, and CALDONE's propagated duty in its netlist was not read. power_mw is no row and gates
nothing.

### Power after calibration

The power that adds to the converter's is the engine's after CALDONE, with the gated clock stopped and the
output path taking a code on every CK edge. run.sh computes it after the timing sessions and prints it as
idle_power_mw, which the project row engine_idle_power records at typical. The goal power_with_engine_mw adds
it to the core's power row and holds the sum to the specification's 2.0 mW.

- tb/engine_idle.sv simulates the routed netlist (6_final.v) with the kit's cell models and the real-number
  model in Icarus. The model converts a 0.85 V sine at 9.404 MHz, with 12 ps of skew, 4 mV of offset
  difference and its noise on (seed 1). The engine wakes and calibrates, and CALDONE rises at 10.96 us, as in
  the RTL. After 16 more CK periods the engine alone is dumped to a VCD for 400 periods (10 us).
- The testbench counts the gated clock's edges, the invalid words and the words that changed in that window.
  run.sh fails unless the first two are zero and some word changed.
- OpenROAD reads 6_final.odb, the typical Liberty (sg13g2_stdcell_typ_1p20V_25C, 1.2 V, 25 C), the SDC and the
  flow's SPEF, and takes every pin's activity from the VCD with read_vcd (flow/idle_power.tcl). All 5181 pins
  were annotated, and run.sh fails if any is not.

Icarus ignores the cells' specify blocks, so the simulation has zero delay. Glitches, and their power, are
not in the figure.

Every code of the sine changes about half of its bits on each capture (1960 bit changes on DA and 2044 on DB
in the 400 periods, an activity of 0.49), and DONEA, DONEB and PHA toggle every period. At first the engine's
sums took the captured code directly, so their adders and the comparison of S+ and S- followed every capture
although the gated registers held, and combinational cells took 0.174 of the 0.271 mW. The operand of the sums
is now held at zero while CALDONE is high (CALIBRATION OPERAND in rtl/begtwin_ctrl.sv), and only the output
path (the code multiplexer, the correction adder and the clip) still follows the codes.

| Figure | operand following the codes | operand held after CALDONE |
|---|---|---|
| idle_power_mw | 0.2711 mW | 0.1626 mW |
| sequential, combinational, clock | 0.047, 0.174, 0.049 mW | 0.048, 0.066, 0.049 mW |
| internal, switching, leakage | 0.151, 0.120, 0.0002 mW | 0.109, 0.053, 0.0002 mW |
| words in the window, changed | 400, 399 | 400, 399 |
| CALDONE | 10.96 us | 10.96 us |

The first column is from `signoff sim signoff/begtwin.toml engine_flow --corner typical --out work/flow_idle` on
commit 4cbe10f, and `make engine-layout` on that commit and the same bench on commit 0533395 printed the same.
The second is from `make engine-flow` on commit 885cd33 and `make engine-layout` on commit dfe1b66 (with the
fill), which printed the same figures. All are from the routed layout, the flow's own extraction and the
typical Liberty. Both runs had 10 ns of input delay. With the present input delays and arithmetic,
`make engine-flow` (run above) printed idle_power_mw = 0.1719 mW, so with the core's 0.32 mW at typical
(adc_sine block run, README) the goal power_with_engine_mw comes to 0.49 mW against 2.0 mW.

### DRC and LVS

The routed engine is a cell of signoff/clkcore.toml, of kind analog, which was the smallest setup that the
sign-off command offers for it. Its layout is the flow's 6_final.gds from `make engine-layout`, which takes the
routed engine and writes the netlist of its routed database as CDL (flow/cdl.tcl, OpenROAD's write_cdl with the
platform's cell CDL). engine-layout and engine-flow share build/engine_layout under a lock (flock), and the
second to come keeps the routed engine while no file of rtl/ or flow/ is newer than it, so CI runs the flow
once. The sign-off's drc runs the kit's KLayout decks, the main and the maximal rules, on the GDS, and the
density rules as well, because the cell has density = true. Its lvs extracts the flattened GDS with Magic and
matches it against the CDL at transistor level with netgen, and its pex extracts the wiring capacitance.

| Check | Without fill (commit 4cbe10f) | With fill (commit dfe1b66) |
|---|---|---|
| drc, main and maximal rules | no violation | no violation |
| drc, density rules | not run | 7 of the global rules missed (table below) |
| lvs | 11176 devices and 55 ports match | 11520 devices and 55 ports match |
| pex | 10331 fF of wiring, capacitance only | not run |
| area, bounding box | 53694 um2 | 55223 um2 |

The first column is from `signoff run -j 2` of a private configuration with the engine alone (the corners of
signoff/clkcore.toml and this cell, kept out of git) on the layout of `make engine-layout` at commit 4cbe10f,
and from `signoff run -j 2 --only drc,lvs,pex signoff/clkcore.toml --out work/clk_decks` on commit 2af0c05,
which also passed the four cells of the clock core. The second is from `signoff run -j 2 --only drc,lvs
signoff/clkcore.toml` on the layout of `make engine-layout` at commit dfe1b66, which passed the four cells of
the clock core too. Magic's technology file reads the fill (datatype 22) as fill types of its own (m1fill and
the like), and LVS matched with it.

The density rules are global here, since the die is smaller than their 800 um window. The kit's density deck
reported:

| Layer | Density | Limits |
|---|---|---|
| Activ | 22.7 % | 35 to 55 % |
| GatPoly | 13.8 % | 15 % or more |
| Metal1 | 19.5 % | 35 to 60 % |
| Metal2 | 14.1 % | 35 to 60 % |
| Metal3 | 14.5 % | 35 to 60 % |
| Metal4 | 25.0 % | 35 to 60 % |
| Metal5 | 32.1 % | 35 to 60 % |
| TopMetal1 | 34.4 % | 25 to 70 % |
| TopMetal2 | 34.5 % | 25 to 70 % |

The flow's density_fill draws metal only. Its shapes are 2 um by 5 um (10 um by 5 um on the top metals) and
keep 1 um from other metal, so they found no place in Metal1 and few in Metal2 and Metal3, where the cells
and the routing lie closest. Activ and GatPoly take no fill from the flow at all.

The kit's own fillers were tried once, out of tree, on a copy of that GDS:
libs.tech/klayout/tech/scripts/filler.py with its Activ and GatPoly, metal and top metal macros, run in
KLayout after the flow's fill. The macros fill only inside the holes of EdgeSeal (39/0), so a frame of
EdgeSeal was drawn around the die for the run and removed afterwards. The kit's density deck, run by hand on
the result, read:

| Layer | Flow's fill | Flow's fill and the kit's filler |
|---|---|---|
| Activ | 22.7 % | 32.8 % |
| GatPoly | 13.8 % | 19.9 % |
| Metal1 | 19.5 % | 25.7 % |
| Metal2 | 14.1 % | 21.6 % |
| Metal3 | 14.5 % | 21.9 % |
| Metal4 | 25.0 % | 32.7 % |
| Metal5 | 32.1 % | 39.3 % |

GatPoly and Metal5 then pass, and Activ and Metal1 to Metal4 still miss 35 %. The kit's filler alone, without
the flow's fill, drew less metal fill (in Metal3, 12.0 % of the die against 15.1 % with both, summed with
KLayout's Python module). The main rules and LVS were not run on that copy, and the filler is not part of the
flow. We take it that at 48 % utilisation the cells and the routing leave too little room for either fill, so
the density item stays in signoff/pending with the sign-off's figures above.

The sign-off's drc leaves the antenna rules out, so `make engine-antenna` runs the kit's antenna deck
(run_drc.py --antenna_only, one thread) on the same GDS and fails on any marker or on a report that is cut
short. It found 0 markers on the layout of commit 4cbe10f, as did OpenROAD's check_antennas after detailed
routing (5_2_route.json). The target was also seen to fail on a copy of the report with one marker added and
on one cut short. On the filled layout of commit dfe1b66 the target, run as `env -i PATH=$PATH HOME=$(mktemp -d)
PDK_ROOT=/opt/pdk make -s engine-antenna` with no PYTHON_EXE in the environment, found 0 markers too.

The CDL and the GDS come from the same database, so LVS shows that the GDS holds the database's cells and
wiring, not that the database does what the RTL does. The simulation of the routed netlist above calibrates
and reaches CALDONE at the same instant as the RTL, which is one run and no proof of equivalence.

The sign-off's own simulation of the routed netlist, with its proof that the routed netlist equals the RTL and
its own timing, is not run. Those checks belong to a configuration of kind block, and the logic of begtwin
gets none: its bench and its flow are command benches of signoff/begtwin.toml, and its layout is a cell of
signoff/clkcore.toml. The gate-level bench runs engine_bench on yosys's netlist instead (`make engine-synth`).

### Run time

The steps below were timed with /usr/bin/time on this machine, shared with other work, with a load average
near 8 on its eight cores during the flow runs.

| Step | Wall | CPU |
|---|---|---|
| `make engine-layout`, the second flow run and its CDL, two threads | 8 min 50 s | 746 s |
| drc, lvs and pex of the engine alone, `signoff run -j 2` | 2 min 27 s | 283 s |
| `make engine-antenna`, one thread | 39 s | 37 s |
| idle simulation and power inside engine_flow | 3 s | 3 s |
| clkcore.toml's planted fault with the engine in it, `signoff run -j 2 --only faults` | 2 min 49 s | 178 s |

The planted fault of clkcore.toml runs lvs on a clean copy and on the planted one, and the engine is
extracted in both. We did not time the fault without the engine. In .ci/run the layout target starts in the
background before the netlists and the tests. Once it has finished, the antenna target runs and then
signoff/clkcore.toml starts. The other configurations start at once, since none reads build/engine_layout.
The added work is about 18 CPU minutes and the fault's share, beside a run of about 95 minutes on eight
cores, and
signoff/begtwin.toml, the longest configuration, does not wait for it. The whole of .ci/run was not run here,
because its benches run ngspice.

## Not built yet

- Fill of Activ and GatPoly, and a denser metal fill, so that the engine's GDS meets the kit's density rules
  (signoff/pending).
