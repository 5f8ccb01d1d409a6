# Engine and model failures

Each entry gives the case, its cause, the fix and the run that shows it. Unless an entry names another run,
the runs are Icarus runs of the RTL with the real-number model.

## Saturation words judged against the next correction
- Case: the first engine_bench run printed `failures = 2`, with DOUT 23 for A at code 0 and correction -23
  (0 expected), and DOUT 0 for B at code 0 and correction +23 (23 expected).
- Cause: the saturation task forced the new correction on the same falling edge on which the output monitor
  judged the word captured under the old one, and the monitor read the new value.
- Fix: the task forces the correction 1 ns after the falling edge. The same run printed `failures = 0` after it.

## Parameter file lines read as table entries
- Case: a model parameter file with the line `noise_mv 0.5` stopped the model with "unknown table noise_mv".
- Cause: the line was read with the format `%s %d %f`, which took 0 as an index and .5 as the value.
- Fix: each line is split into words first, and a line of three words is a table entry. A short model run
  with `noise_mv 0.5`, `coarse_ps 3 16.0`, a comment and a blank line reads all of them, and files with
  `noise_mv abc`, an unknown name or `coarse_ps 99 1` stop the run.

## Comment lines not recognised
- Case: the same file stopped at its comment line `# test`.
- Cause: a string read into a vector is right-justified, so the top byte that was tested for `#` is zero.
- Fix: the reader takes the highest non-zero byte as the first character.

## Latch check that could not fail
- Case: the first engine-synth target selected latches with `t:$*latch*`, which does not match yosys's
  `$_DLATCH_P_`. A small module with always_latch passed it.
- Cause: yosys matches cell types case-sensitively, and its gate-level latches are in capitals.
- Fix: the target asserts that `t:$_DLATCH* t:$_SR* t:$dlatch* t:$sr` is empty. A copy of the engine with one
  always_latch added fails `make engine-synth` with that selection, and the engine passes it.

## First valid word held to 1 LSB
- Case: the sweep in 0.25 ps steps (`make engine-bench ENGINE_BENCH_ARGS=+skew_step_ps=0.25`) printed
  `failures = 2`. The first valid word read 792.00 LSB against 793.10 LSB, and 797.00 against 795.94, for the
  0.5 V input.
- Cause: comparator noise (0.372 mV rms a decision) moves a single word by more than one LSB now and then.
  Both words equal the captured code plus the correction, so the engine was right.
- Fix: the first valid word is held within 2 LSB of the input, as the first code after wake-up is, which
  still tells it from the last calibration sample near code 512.

## Offset residual counted in the nominal LSB
- Case: the model bench on block parameters (`signoff sim signoff/begtwin.toml model`, nominal runs at all
  three corners) read offset_residual_lsb = 0.561 at every corner against 0.5, where the model at its typical
  defaults read 0.311. The worst runs were at -10 mV of offset difference, where the engine corrected by
  6.25 LSB against a difference of 5.69 nominal LSB.
- Cause: the bench divided the offset in millivolts by 2 VREF / 1024. The CDAC run puts 22 units of comparator,
  sampler and route capacitance on each top plate beside the 512 of the array, so one code is 1.684 mV at the
  comparator and 10 mV is 5.94 codes. The engine's correction was right in codes.
- Fix: tb/model_bench.sv takes each channel's code step from its own weights and dummy. On the same typical
  parameter file the sweep then reads 0.312 LSB.

## Mismatch samples not sharing their corner's nominal runs
- Case: in a block run of the model bench with five samples a corner (`signoff sim ... model --samples 5`),
  each sample simulated clkcore_skew and model_cal again instead of reading the nominal runs of its corner.
- Cause: the digest that names a shared run covered the header that the sample wrote, and a sample's header
  carries its own comment line ("* typical sample 2") and its own seed.
- Fix: the nominal header drops comment lines and the seed (begtwin/model.py, nominal_text), with a test that
  a sample's header and the nominal one give the same text. In the sign-off run of 1efb1ea the samples read
  every nominal deck from the shared folder.

## Engine logic following the codes after calibration
- Case: engine_idle_power read 0.271 mW (engine_flow on commit 4cbe10f, VCD of the routed netlist after
  CALDONE), 0.174 mW of it in combinational cells, nearly as much as the converter's 0.32 mW.
- Cause: the engine's sums took the captured code itself, so their adders and the comparison of S+ and S-
  followed DA and DB on every capture although the gated registers held.
- Fix: the operand of the sums is held at zero while CALDONE is high. `make engine-flow` on commit 885cd33 read
  0.163 mW, 0.066 mW of it combinational, and `make engine` still gave no failure and no unknown output.

## Density of the routed engine
- Case: with density = true on begtwin_ctrl, the drc of `signoff run --only drc,lvs signoff/clkcore.toml`
  (layout of commit dfe1b66, with the flow's metal fill) missed seven global density rules: Activ 22.7 % and
  GatPoly 13.8 % against 35 % and 15 %, and Metal1 to Metal5 between 14.1 and 32.1 % against 35 %.
- Cause: the flow's density_fill draws metal only, and its shapes (2 um by 5 um, 1 um from other metal) found
  no room in Metal1 and little in Metal2 and Metal3 among the cells and the routing.
- Fix: not made yet. The kit's filler, tried once out of tree after the flow's fill, brought GatPoly and Metal5
  over their limits and left Activ at 32.8 % and Metal1 to Metal4 between 21.6 and 32.7 % (doc/notes/engine.md),
  so the item stays in signoff/pending.

## Input delays set from a typical conversion
- Case: flow/begtwin_ctrl.sdc gave DA, DB, DONEA, DONEB and PHA 10 ns of input delay, as both the maximum
  and the minimum. adc_sine at slow on commit 1ff29ac (schematic blocks, extracted clock core, trtol=20, the
  corner's 1.08 V) read the codes and DONE arriving up to 20.28 ns after the CK rising edge ahead of their
  capture and PHA moving 13.53 ns after a rising edge. At fast DONE fell 0.85 ns after the capture edge. So
  the engine was timed for codes that come 10 ns earlier than they do, and for a DONE that holds 9 ns longer.
- Cause: the delay was set once from the typical conversion (18.7 ns) and PHA was given the same, and no bench
  compared the SDC with the converter's edges. The record's own figures at slow were taken at 1.2 V until
  commit 1ff29ac (integration.md), which put the codes at 11.72 ns and hid the fault.
- Fix: the maximum input delay of the codes and DONE is 21.0 ns, 0.7 ns over the slow arrival, the minimum
  0.5 ns, and PHA has 12.5 to 14.5 ns. adc_sine reads the SDC and holds it against every conversion of its
  record at every corner (engine_input_delay, engine_input_hold).
- Attempts with `make engine-flow`, out of tree: 20.0 ns closed at +0.079 ns at slow and 20.5 ns left
  -0.31 ns, from DB[0] through the negated term, the sums and the offset adder into correction[11]. At 21.0 ns
  the flow's hierarchical mode with arithmetic swapping (OPENROAD_HIERARCHICAL, SWAP_ARITH_OPERATORS) left
  -0.62 ns and broke the idle-power VCD, and an ABC delay target of 3.5 ns left -0.96 ns. The sums were then
  reordered so that the code's term enters last (the same values, since no sum can wrap; engine_bench and the
  nominal model run, 723 calibrations, gave the same output files), and 21.0 ns closed at +0.490 ns (slow)
  and +2.569 ns (fast), hold 0.213 and 0.124 ns, no routing violation. 21.5 ns closed at +0.193 ns.
