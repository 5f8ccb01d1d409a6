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
     - model_residual_skew and engine_bench. Not built yet (pending).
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
     - engine_bench at codes 0 and 1023 with c = +5.75 and -5.75 LSB. Not built yet (pending).
   * - R7
     - serious
     - 0.42 pC per MSB step behind 1 ohm and 1 nH with 100 pF of decoupling gives 2.4 LSB of error.
     - About 1 nF of MOS decoupling with MIM above it in begtwin_core.
     - adc_sine prints vrefp_droop_mv at every corner. Built.
   * - R8
     - serious
     - A noisy model against a noiseless transient misses 2 dB agreement in 70 % of phases.
     - model_sndr64 runs with comparator noise off and the CDAC weights of the cdac bench.
     - goal model_agreement_db. Not built yet (pending).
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
     - adc_sine and adc_wakeup hold A there. model_residual_skew at +30 ps is not built yet (pending).
   * - R11
     - minor
     - The discard at a polarity change depends on an unstated capture latency.
     - Capture two CK rising edges after the sample, the discard follows from it.
     - engine_bench. Not built yet (pending).
   * - R12
     - minor
     - A divider toggling on the rising CK edge makes a 100 to 300 ps runt on phiA in B's track phase.
     - Q toggles on the falling CK edge, and the synchroniser releases it while CK is high.
     - clkgen bench (shortest phase pulse) and every conversion of adc_sine. Built.
   * - R13
     - minor
     - CAL set right after wake-up puts the first input code after the calibration.
     - CAL rises only after the first pair of codes.
     - adc_wakeup runs with CAL low. The engine's order is not built yet (pending).
   * - D1
     - serious
     - The calibration edge crosses at VDD/2 (0.66 V at fast) while the signal sits at 0.5 V. With 1 %
       current-factor mismatch the offset difference moves by about 1.6 mV (0.9 LSB) between the two, and a
       model with one offset per channel cannot see it.
     - The model is to take each channel's offset at both common modes, calibrate with the VDD/2 value and
       judge the residual at 0.5 V. If that fails, the calibration edge is centred on 0.5 V.
     - model_offset_residual. Not built yet (pending, with the rule in the model's description).
   * - D2
     - serious
     - At fast with a 210 ps edge and the crossing 100 ps after B's sample, A 20 ps early samples 120 ps
       before the crossing and clips. B clips too past 109 ps, the difference is zero and the search ends
       8 ps or more off.
     - cal_probe requires A unclipped with its sampling instant moved 30 ps either way, at every corner. The
       model applies the initial skew to A as well as to B.
     - cal_probe rows cal_a_margin_early and cal_a_margin_late, built and unmet while the crossing comes
       late (pending). The model sweep is not built yet (pending).
   * - D3
     - serious
     - Rows for the extracted clock core pass on the schematic while no extraction exists, and nothing runs
       DRC or LVS on the clock core.
     - A clkcore configuration of kind analog, built in every CI run, with the extracted rows pending until
       then.
     - The clock core layout and its configuration are not built yet. The pending row clkcore_layout names
       sndr_typical, dcdl_range and dcdl_fine_step as judged on the clkcore schematic until then.
   * - D4
     - serious
     - With CAL falling and CALDONE rising on the same CK edge, the first word marked valid is the last
       calibration sample.
     - DVALID rises with the first captured code whose sample was taken after CAL fell, the second capture
       after that edge. engine_bench checks that word against the input.
     - Not built yet (pending, with the rule in begtwin_ctrl's description).
