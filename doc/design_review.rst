Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by
hand and with short numpy calculations and ran no circuit simulation. A second reading of the plan added the
cases D1 to D4. Each row names the bench, test or run that covers it and where it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - R1
     - serious
     - cap_cmim carries about 40 aF/um of perimeter. One instance per weight makes the 256 weight 240 units,
       code 512 goes missing and an ideal SAR with those weights gives 56 dB.
     - Every weight is whole unit instances of 1.5 um square, never m, so perimeter scales with the weight.
     - cdac bench (weights in units, every corner) and adc_sine. Built.
   * - R2
     - serious
     - A coarse search with four fine units on leaves up to one coarse step on one side, which four units
       cannot reach: 2.4 ps at typical and 3.2 ps at slow against 2 ps.
     - Coarse search with no fine units, then the fine code set to four and stepped for eight iterations.
     - engine_bench checks the search order, built and met. The model bench on block parameters reads a
       worst residual of 0.92 / 1.15 / 0.70 ps (typical / slow / fast) over 30 ps either way in 0.25 ps
       steps, up to one fine step, because the fine search ends on either side of the crossing
       (model_residual_skew, block runs, met).
   * - R3
     - serious
     - The calibration edge reaches the top plate through the driver and sampler RC, so a replica-aligned
       edge crosses 130 to 210 ps late and both channels clip.
     - caldrv leads the sampling instant by the crossing delay. The crossing lies from -30 to +100 ps of the
       sampling instant with K of at least 2.4 V/ns at every corner.
     - cal_probe at every corner with rows on the crossing, the slope and A's margins. Built. The crossing
       (-1.8 to 7.7 ps) and A's margins are met at every corner; K is 2.0 V/ns at slow (pending).
   * - R4
     - serious
     - At slow Vtn + abs(Vtp) exceeds 1.08 V, so a transmission gate is off at mid-rail, where both the input
       and the calibration edge sit.
     - Bootstrapped signal switches SP and SN, and a crossbar of logic gates ahead of two tristate line
       drivers for the polarity reversal.
     - adc_sine and cal_probe at slow. Built.
   * - R5
     - serious
     - A margin taken as end to next track reads +49.5 ns for a conversion 0.5 ns late, and a conversion with
       no DONE drops out of the minimum.
     - Margin per sampling edge as the next track start less the first DONE after the edge. A missing DONE or
       fewer than 32 conversions a channel fails the run.
     - tests/test_measure.py (late DONE gives -0.5 ns, missing DONE fails, both orders). Built.
   * - R6
     - serious
     - DOUT wraps when code 1023 meets a +5.75 LSB correction.
     - Both channels saturate to the common range from max(0, c) to min(1023, 1023 + c).
     - engine_bench at codes 0 and 1023 with c = +5.75 and -5.75 LSB, both orders. Built and met.
   * - R7
     - serious
     - 0.42 pC per MSB step behind 1 ohm and 1 nH with 100 pF of decoupling gives 2.4 LSB of error.
     - About 1 nF of MOS decoupling with MIM above it in begtwin_core.
     - adc_sine prints vrefp_droop_mv at every corner. Built.
   * - R8
     - serious
     - A noisy model against a noiseless transient misses 2 dB agreement in 70 % of phases.
     - model_sndr64 runs with comparator noise off and the CDAC weights of the cdac bench.
     - goal model_agreement_db. Built: 62.5 dB from the model on typical block parameters against 56.7 dB
       from the transistors, 5.8 dB apart (pending, block runs).
   * - R9
     - serious
     - About 2,000 PSP devices and 1e5 steps put the 64-sample run near 30 minutes a corner.
     - The CPU time is measured and recorded. Above 20 minutes a corner the bench runs as four segments
       side by side.
     - The CPU time in the README. Built.
   * - R10
     - minor
     - A held at 1000 with four fine units sits half a coarse step off centre, so B's reach misses +30 ps at
       fast by 0.2 ps.
     - A holds 0111 with all eight fine units.
     - adc_sine and adc_wakeup hold A there. model_residual_skew covers +30 ps at every corner (met, block
       runs).
   * - R11
     - minor
     - The discard at a polarity change depends on an unstated capture latency.
     - Capture two CK rising edges after the sample, the discard follows from it.
     - engine_bench checks that every half iteration is two discards and 16 codes sampled under its own
       setting. Built and met.
   * - R12
     - minor
     - A divider toggling on the rising CK edge makes a 100 to 300 ps runt on phiA in B's track phase.
     - Q toggles on the falling CK edge, and the synchroniser releases it while CK is high.
     - clkgen bench (shortest phase pulse) and every conversion of adc_sine. Built.
   * - R13
     - minor
     - CAL set right after wake-up puts the first input code after the calibration.
     - CAL rises only after the first pair of codes.
     - adc_wakeup runs with CAL low. engine_bench checks that CAL rises only after a pair sampled with CAL
       low. Built and met.
   * - D1
     - serious
     - The calibration edge crosses at VDD/2 (0.66 V at fast) while the signal sits at 0.5 V. With 1 %
       current-factor mismatch the offset difference moves by about 1.6 mV (0.9 LSB) between the two, and a
       model with one offset per channel cannot see it.
     - The model is to take each channel's offset at both common modes, calibrate with the VDD/2 value and
       judge the residual at 0.5 V. If that fails, the calibration edge is centred on 0.5 V.
     - model_offset_residual. Built as stated. It reads 0.31 LSB on the typical block parameters, where
       the nominal offsets differ by 0.006 mV between the common modes; the mismatch samples judge the
       image spur only (block run).
   * - D2
     - serious
     - At fast with a 210 ps edge and the crossing 100 ps after B's sample, A 20 ps early samples 120 ps
       before the crossing and clips. B clips too past 109 ps, the difference is zero and the search ends
       8 ps or more off.
     - cal_probe requires A unclipped with its sampling instant moved 30 ps either way, at every corner. The
       model applies the initial skew to A as well as to B.
     - cal_probe rows cal_a_margin_early and cal_a_margin_late, built and met at every corner. The model
       sweep moves half of the initial skew on A (built).
   * - D3
     - serious
     - Rows for the extracted clock core pass on the schematic while no extraction exists, and nothing runs
       DRC or LVS on the clock core.
     - A clkcore configuration of kind analog, built in every CI run, with the extracted rows pending until
       then.
     - Built. signoff/clkcore.toml (kind analog) runs DRC, LVS and extraction on clkcore and on each of its
       leaves in every CI run, with the row clkcore_range on Magic's extraction, and a planted layout fault
       (coarse-code labels in reverse order) that LVS catches. Every bench of signoff/begtwin.toml takes
       clkcore from its layout, with identical parallel devices merged (doc/notes/layout-clkcore.md).
   * - D4
     - serious
     - With CAL falling and CALDONE rising on the same CK edge, the first word marked valid is the last
       calibration sample.
     - DVALID rises with the first captured code whose sample was taken after CAL fell, the second capture
       after that edge. engine_bench checks that word against the input.
     - engine_bench checks that the first valid word is the first code sampled after CAL fell and holds it
       against the input. Built and met.

Review of the first cut
-----------------------

The first cut was read again from its netlists and from the waveforms of a channel run at typical, and the
changed plan went to one more reviewer with the specification. R15 replaces the fix of R3, which could not be
built as planned.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - R14
     - serious
     - A channel converts +0.4653 V to 767 and -0.4653 V to 256, so codes 768 to 777 and 247 to 255 are
       missing. The MSB step drags the untouched bottom plates of that side from 0.90 V to 0.30 V, and their
       3 um PMOS holders bring them back with a time constant near 0.45 ns, so the second evaluation starts
       with the top-plate difference of the wrong sign.
     - Every PMOS holder of cdacdrv scales with its weight at 0.094 um per unit, four times the first cut.
       The drag after the MSB step falls to about 0.15 V.
     - channel_carry (code error at 2, 5 and 11 LSB either side of the two largest carries) at every
       corner, and adc_sine. Built and met: 0 LSB at every corner, against 6 LSB on the first cut.
   * - R15
     - serious
     - The calibration edge crosses the top plate 600 to 900 ps after CK falls, while the sampling path from
       the same edge takes 250 to 400 ps, so the crossing comes 200 to 490 ps late and A clips.
     - clkgen runs from CKS, a delay chain after CK that is common to both channels, and caldrv takes CK
       ahead of it. The falling line starts first.
     - cal_probe rows at every corner. Built. The crossing lies from -1.8 to +7.7 ps of B's instant at every
       corner in both polarities, and A keeps at least 730 mV to full scale with its instant moved 30 ps
       either way (met). K at slow is 2.03 and 2.01 V/ns against 2.4 (pending).
   * - R16
     - serious
     - The edge charges the array through the sampler and the PMOS holders in series, so resizing the holders
       moves the slow crossing by about 0.4 ns, and a cal_probe without cdacdrv reads the crossing early and
       K high.
     - The holders were sized first and the chain after them. cal_probe carries cdacdrv forced to VREFP and
       reads the held differential a few nanoseconds after each sampling instant.
     - cal_probe, cal_codes at typical and slow. Built. The chain (13 inv_1 and one inv_2 from CK to CKS)
       was set after the holders. In cal_codes B's polarity difference changes sign across the code
       nearest the crossing at typical and slow (met). The whole converter puts the crossing 10 to 15 ps
       earlier than cal_probe, alike for both channels; the cause is not traced.
   * - R17
     - serious
     - Under calibration the line drivers swing VIP and VIN from VSS to VDD. At fast the boosted gates reach
       about 2.5 V and the gate-discharge cascode of bootsw 1.90 V.
     - bootsw keeps every device within VDD with its input anywhere from VSS to VDD. Line drivers on VREFP
       halve the slope and are not used.
     - bootsw_stress at every corner (row bootsw_overstress). Built and unmet: the present cell exceeds VDD
       by 552, 587 and 540 mV at typical, slow and fast, the cascode MC worst. Three recorded attempts failed
       (pending).
   * - R18
     - minor
     - adc_wakeup puts EN 0.5 ns after a CK rising edge. With the synchroniser on CKS, EN at slow lands in the
       flop's window, and the worst phase is never measured.
     - A first short run finds the CKS edge at the synchroniser, and EN is placed against it. EN 0.1 ns
       after the edge waits one more CKS period than EN 0.3 ns before it, so the sign-off runs that phase,
       and make wakeup-phases runs both.
     - adc_wakeup at every corner. Built. In the sign-off run at slow, with both phases on two converters,
       EN 0.3 ns early was taken on that edge (0.69 ns to the synchroniser output, wake-up 44.0 ns) and EN
       0.1 ns late on the next (25.28 ns, wake-up 68.7 ns). Two converters at typical and fast passed the
       bench's 90 minute wall limit on the loaded machine, which is why the sign-off now runs one.
   * - R19
     - minor
     - A holder time constant of one sixth of the reset leaves 0.49 LSB of the measured drag, and carry
       points at 2, 5 and 11 LSB cannot see 0.5 LSB.
     - The settling budget is 0.25 LSB at the top plate when the next evaluation starts, read where CLKN
       starts to fall, before the comparator's own kick reaches the top plates.
     - Row dac_settling on channel_carry at every corner. Built and met: 0.135, 0.102 and 0.204 LSB at
       typical, slow and fast. Fast is the tightest corner, because the reset shrinks with VDD while the
       holders' gate drive stays at VREFP.
   * - R20
     - minor
     - adc_sine's 12 segment jobs of about 27 minutes take two waves on 8 cores, 54 of the 77 minutes of
       CI, and extraction and the model's block runs come on top.
     - Each bench's CPU time is recorded in the README. The longest benches start first, signoff gets 16
       jobs, the wake-up bench runs one converter and the whole-converter calibration codes run outside
       the sign-off.
     - Magic's extraction gives the clock core 764 PSP devices against about 210 in the schematic, which
       tripled a clkcore_dcdl run (7.5 against 2.5 minutes of CPU at typical). Identical parallel devices
       are merged with m (begtwin/merge.py, 231 devices) before the benches take the core, and the figures
       agree within 0.1 ps. The clean-clone sign-off run with the extracted core, both configurations side by side and the
       engine's flow had about twenty simulations on the 8 cores for an hour, and was heading for about 100
       minutes when it was ended on two failures (README, Run time).
   * - R21
     - minor
     - In sarlogic DP rises two gate delays after OUTP and RDYN falls three gate delays after it, so a stage
       could be armed before RDY rises.
     - The margin was measured at fast, and sarlogic is unchanged.
     - A channel run at fast with the arm gates saved. DP or DN rises up to 39 ps before RDYN falls on bits 6
       to 1, but the arm gate's output dips no lower than 1.03 V, so no arm latch is set early, and every
       stage is armed at least 142 ps after RDYN rises again.

Review of the landed design
---------------------------

The landed design (clock core drawn and extracted, the other blocks schematic) was read from a clean-clone
sign-off run, a split of the 64-sample record by channel, a run of the front end with no conversion, cuts of
the whole converter at fast with channel A's comparator, plates and sequencer saved, the comparator alone on
floating top plates, and the record run again at typical and fast with the default trtol. One more reviewer
read the changed plan with the specification, and R30 was checked with a numpy SAR model over 20 phases of
the 64-sample record. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - R22
     - serious
     - adc_sine, adc_wakeup and cal_codes ran with gear and trtol=20, checked on four conversions at typical.
       In a cut of adc_sine at fast the comparator decided against residues of -2.28 and -3.05 mV, which the
       default trtol decided correctly. The record read 56.7 / 59.9 / 50.3 dB (typical / slow / fast) with
       trtol=20 and 60.4 / 57.96 / 60.05 dB with the default, slow and fast at 1.2 V
       (doc/notes/integration.md).
     - A converter bench takes an integration setting only once it converts inputs next to code
       transitions to the codes of a tight reference run (default trtol, 5 ps largest step) at every
       corner.
     - benches/integration.sp, make integration, at every corner (doc/notes/integration-settings.md).
       Built. gear with trtol=10 matched every code of the reference, trtol=20 and trapezoidal
       integration did not. A whole run with trtol=10 did not fit CI, so adc_sine, adc_wakeup and
       cal_codes still run trtol=20 (pending).
   * - R23
     - minor
     - Over a reset late in a conversion at fast the top-plate difference drifts by about 0.6 mV in 0.45 ns
       while the comparator's tail node discharges through the input pair.
     - The drift is measured on the CDAC load at the late decisions' common mode and counted in the
       threshold budget.
     - A comparator_threshold bench was built and run in block runs, where the plates drift 1 to 3 uV over
       the shortest reset. It is not in this design (pending, settling_threshold_repairs).
   * - R24
     - serious
     - dac_settling was judged only at the inputs that channel_carry visits. After a slow first decision the
       top plates sit up to 6 LSB (typical) and 2 LSB (slow) from settled at an evaluation, and the slow
       record shows a gap at the mid-scale carry.
     - The settling row is judged over inputs that include the mid-scale carry and the slowest first
       decision, at 0.15 LSB, and the loop waits for the DAC where it must.
     - Not in this design (pending, settling_threshold_repairs). Block runs with a second reset delay
       in sarlogic met 0.15 LSB at every corner (0.086 / 0.066 / 0.096), with the row read from the bottom
       plates' distance to their targets, but the whole run with it failed.
   * - R25
     - minor
     - The record's SNDR comes from a transient without noise. With the comparator's .noise estimate at fast
       folded in, 60.05 dB becomes about 58 dB.
     - adc_sine prints the record's SNDR with the comparator's .noise estimate and kT/C folded in, stated as
       an estimate, and each channel's gain, offset, skew and residual from its own sine fit.
     - adc_sine figures sndr_with_noise_db_estimate, comparator_noise_uv_estimate, ktc_noise_uv and each
       channel's fit (tests in tests/test_measure.py). Built; the record itself still runs trtol=20.
   * - R26
     - serious
     - The model read 62.5 dB against 56.7 dB from the transistors, almost all of it from R22.
     - R22 first, then both sides judged on the same quantity, and a mechanism that remains and costs more
       than 0.5 dB goes into the model with its parameter from a block run at the corner.
     - goal model_agreement_db. Both sides are judged on raw channel codes (doc/model.md). The
       mechanism that remains is not in the model (pending).
   * - R27
     - serious
     - The last landing's CI took 110 of its 120 minutes, nearly all in the twelve adc_sine segments, and the
       default trtol takes about 1.5 times the time points.
     - Where the CPU goes is measured, settings cheaper than the reference are proven as R22 asks, and the
       whole run fits CI with a third to spare.
     - ngspice's statistics of one segment from its log, and a cut of adc_sine at fast run side by side
       with trtol=20 and the default trtol (doc/notes/integration-settings.md). A side-by-side run of two
       whole .ci/run was not made, and the whole run with the accurate setting did not fit (pending).
   * - R28
     - minor
     - After CALDONE the engine's combinational logic follows DA and DB on every capture, 0.174 of its
       0.271 mW.
     - The calibration datapath's operands are held after CALDONE.
     - engine_idle_power. Built: the operand is held at zero while CALDONE is high, 0.163 mW against
       0.271 mW (make engine-layout).
   * - R29
     - minor
     - The begtwin_ctrl row of the pending list waited for a sign-off of kind block, and .ci/run took
       PYTHON_EXE from the environment, so engine-antenna failed without it.
     - See R33 for the engine. .ci/run gives PYTHON_EXE a default.
     - .ci/run and the Makefile default PYTHON_EXE to /opt/eda/bin/python3 and stop when it has no
       klayout module. make engine-antenna ran with a bare environment.
   * - R30
     - serious
     - Comparator memory, drift over a reset and DAC settling all move a decision toward the previous one, so
       they add. With 0.25 LSB to each of memory and drift the record reads 55.1 dB in a numpy SAR model.
     - One budget of 0.25 LSB at the top plate for the whole shift: memory and drift 0.1 LSB (0.17 mV)
       together, settling 0.15 LSB.
     - Not in this design (pending). Block runs with a resized comparator (tail 2 um, pair 32/0.2 um,
       latch PMOS 4 um) read a worst shift of 0.078 / 0.078 / 0.048 mV, away from the previous decision.
   * - R31
     - serious
     - Decisions 7 to 10 are taken at a top-plate common mode of 65 to 100 mV, while noise and offset were
       taken at 0.5 V and VDD/2.
     - The .noise estimate and the fixed-seed offsets are taken at the last decisions' common mode too, and
       the model applies them decision by decision where they differ by more than 0.1 LSB.
     - Not in this design (pending). Block runs of the resized comparator put noise within 0.02 LSB
       between the common modes, but the offsets at the last decisions' common modes at 5.8 and 4.8 mV sigma
       or more, moving by 2.3 to 2.8 LSB from 0.5 V, so the model has to apply them decision by decision.
   * - R32
     - serious
     - A drawn unit carries about 0.3 fF of TopMetal1 over its own Metal5 bottom plate and of its weight's
       tree, so settling and the calibration edge move on the drawn arrays.
     - cdac carries that estimate now, and the holders and the chain are checked on it.
     - Not in this design (pending). Block runs with 0.15 fF a unit top plate to bottom plate and 0.2 fF
       bottom plate to VSS moved the calibration crossing 9 to 16 ps later, inside its window, with the
       slope at slow at 1.98 and 2.00 V/ns.
   * - R33
     - minor
     - The fix of R29 would have the project run density rules and a routed-netlist simulation through its
       own scripts.
     - density = true on begtwin_ctrl's filled GDS in signoff/clkcore.toml; the routed-netlist simulation is
       written down as not run, and the gate-level bench on yosys's netlist stays a make target.
     - signoff/clkcore.toml drc with density = true on the engine's filled GDS. Built, and missed: the
       flow's fill leaves Activ, GatPoly and Metal1 to Metal5 under their minimum (pending). The routed-netlist
       simulation is written down as not run in doc/notes/engine.md.
   * - R34
     - serious
     - The engine's SDC gave the converter's outputs 10 ns of input delay. At slow the codes arrive 20.3 ns
       and PHA 13.5 ns after the launching edge.
     - Delays from the measured edges, sums reordered.
     - engine_input_delay, engine_input_hold
