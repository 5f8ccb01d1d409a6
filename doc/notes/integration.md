# Whole-converter benches

## No operating point for the whole converter
- Case: the first adc_wakeup run at typical stopped after gmin and source stepping with "Transient op failed,
  timestep too small".
- Cause: the SAR latches, the comparator latch and the four boost capacitors give the converter no unique
  operating point, and the CDAC top plates float behind open samplers.
- Fix: adc_sine, adc_wakeup and cal_probe ramp VDD, the clock buffer's supply and VREFP from zero in 2 ns and
  start with uic. That is the power-up the converter sees in the patch anyway.
- Run: adc_wakeup at typical, wakeup_ns = 56.1 afterwards (signoff sim, schematic).

## Run time of the 64-sample record
- Case: a 110 ns cut of the whole converter (about four conversions) took 9.5 minutes of one thread at
  typical with reltol 1e-4, and the 425 ns wake-up bench took 29.6 minutes. The whole 64-sample record would
  take well over an hour a corner.
- Cause: 20 ms a time step, nearly all of it in the 1400 PSP devices (sarlogic alone is 940 of them). The two
  CDACs with 2048 cap_cmim units cost under 3 % of a step.
- Fix: adc_sine runs four segments of 16 samples side by side, each from wake-up with two samples of
  pre-roll and the sine moved on by the samples before it (begtwin/segments.py), and the converter benches set
  trtol=20, which took a quarter off the 110 ns cut.

## reltol 1e-3 moves the conversion timing
- Case: the same 110 ns cut at reltol 1e-3 ran in 4 minutes in place of 9.5 and gave the same codes within one
  LSB (695 against 694), but DONE came 6.6 ns later in every conversion.
- Cause: not traced. The comparator's regeneration from a small input is the step most sensitive to the
  Newton tolerance.
- Fix: the benches keep reltol 1e-4. With trtol=20 or with trapezoidal integration the DONE times stayed within
  70 ps of the default run and the codes agreed exactly.

## Every transient ran twice
- Case: a typical adc_sine segment was still running after 55 minutes of CPU, although its waveforms and
  measures had been written long before.
- Cause: the converter decks give the transient as a .tran card and start it with run in the control block,
  and ngspice in batch mode runs the .tran card once more after the control block.
- Fix: the control blocks of adc_sine, adc_wakeup and cal_probe end with quit.
- Run: the next whole sign-off took about 85 minutes on 8 cores, with each adc_sine segment about 33 minutes
  of CPU at typical.

## Second decision wrong on a small residue (open)
- Case: the 64-sample record reads 43.7 dB at typical and 35.7 dB at slow. The wrong codes are 767 for 779
  and 256 for 244 (two at typical, four at slow, in both channels at slow). In each of them D8 went against
  a residue of about 12 LSB (typical) or 28 LSB (slow) after the MSB step.
- Cause: not traced in the waveforms yet. The pattern is that of an MSB step that has not settled, or of a
  disturbance from it, when the second evaluation starts. A channel bench with a 10 um MSB pull-down gave the
  same code 767, and one with a shorter loop delay did too (chan-failures.md).
- Fix: none yet. The top plates, the MSB bottom plates and the comparator outputs around the second decision
  are the next waveforms to read.

## Reference line node without capacitance
- Case: adc_sine with another coherent tone at typical stopped 336 ns into a segment, in the middle of a
  channel B conversion, with "Timestep too small" and "trouble with node vref_l". The segment runner failed
  the run, as it should.
- Cause: the bench's reference line is 1 ohm, then 1 nH to VREFP. Its middle node vref_l carried no
  capacitance, so the inductor current set its voltage directly, and an MSB step's charge pulse stalled the
  step control there.
- Fix: adc_sine and adc_wakeup put 2 pF on vref_l, about what a pad with its ESD and bond landing carries.
  It is what a real line has, but it did not cure the stop (below).
- Run: adc_sine with bin 13 (8.125 MHz) at typical on the first-cut cells converged in all four segments
  (SNDR 44.3 dB, margin 18.0 ns, schematic, `signoff sim` with the bin set through `--bin 13`).
- Bin 23 (14.375 MHz) at typical on the first-cut cells then stopped at 360.728 ns in segment 2 with the
  same message, 2 pF or not. Rerun alone with the reference line, both channels' CLKN, bottom and top plates
  and channel A's comparator nodes saved, the stop fell in channel A's sixth decision of a normal conversion,
  with its latch regenerating (O1 0.48 V, O2 0.63 V and parting) after the step had grown to 60 ps in the slow
  start of the evaluation, while vref_l sat at 0.89998 V with 21 uA in the inductor. The named node was not
  where the trouble started.
- Cause: not traced further. The same segment alone on the present cells (cdacdrv holders sized for the
  drag, clkgen from CKS, schematic clock core) ran through in 34 minutes of CPU, so no repair of the bench
  was needed.
- Run: `make other-tones` on the present cells with the extracted clock core, both tones at typical, all four
  segments of each through (extracted clock core, signoff sim of benches/tones.toml):

| Tone | SNDR (dB) | signal (dBFS) | least margin (ns) | power (mW) | VREFP droop (mV) | CPU a segment |
|---|---|---|---|---|---|---|
| bin 13, 8.125 MHz | 54.91 | -0.63 | 17.95 | 0.321 | 0.344 | 50 min (10 runs on 8 cores) |
| bin 23, 14.375 MHz | 55.45 | -0.65 | 12.47 | 0.320 | 0.345 | 52 min (10 runs on 8 cores) |

## The reference line node stops a segment again
- Case: in the clean-clone sign-off run with the extracted clock core, segment 1 of adc_sine at typical
  (bin 15) stopped at 219.4 ns with "Timestep too small" and "trouble with node vref_l", the stop that bin 23
  met on the first-cut cells. The other eleven segments were still running when the run was ended.
- Cause: vref_l sits between the 1 ohm source resistance and the 1 nH line, with the 2 pF pad on it, a node
  with a time constant of 2 ps beside the converter's largest current steps. Which event stalls the step
  control there moves with the circuit and the input, so a run that converges says little about the next.
- Fix: the bench's reference line is its 1 ohm alone. The on-chip decoupling (about 1 nF) still supplies the
  MSB charge, so VREFP droop is still read against the same budget. adc_wakeup, cal_probe and cal_codes keep
  their line, which has converged in every run.
- Run: adc_sine with the 1 ohm line at typical and fast on the extracted clock core, every segment through
  (signoff sim): 56.66 and 50.25 dB, margin 17.97 and 21.06 ns, power 0.321 and 0.419 mW, VREFP droop 0.274
  and 0.291 mV. The run at slow was stopped unfinished for time.

## Phase pulse during the supply ramp at slow

The CI run of commit 076239e failed the spec check on adc_sine at slow. Its four segments ran through (43.5 min
each in a block run of the same commit), but the measurement stopped with "channel B: no DONE after the sampling
edge at 1.964 ns". While VDD ramps from zero over the first 2 ns, both delayed phases rise to about 0.69 V and
fall back before clkgen holds them low. At slow the threshold of the reader is VDD/2 = 0.54 V, so that pulse
counted as a sampling edge with no conversion behind it. The reader now leaves out every phase edge before
EN (5 ns, read from the deck's `ten` parameter), with a test on a synthetic record that carries such a pulse.
On the same waveforms the slow record then reads 59.86 dB, 14.18 ns of least margin and 0.295 mW (extracted
clock core, 1 ohm reference line).

## First pair of samples after wake-up in the skew bench
- Case: with clkgen in the path, the skew bench read -0.90 ps at typical from the first sample pair after
  wake-up and 0.07 ps from the second (no mismatch, schematic).
- Cause: the first sample of each channel follows its first track phase after EN, not a steady cycle.
- Fix: the bench reads the second pair. CK starts with EN, so that pair is taken by 93 ns.

## The record ran at 1.2 V at every corner
- Case: adc_sine at slow converted in 21.9 to 23.2 ns from the sampling edge, while channel_carry at slow on
  the same cells took 29.9 to 30.8 ns. CK and DONE in the slow record swung to 1.24 to 1.26 V.
- Cause: begtwin.segments writes the corner's header ahead of the deck's body, and ngspice keeps the last
  value of a parameter, so the deck's own `.param vdd=1.2 vref=0.9` ran every segment at 1.2 V. signoff
  writes the corner's parameters after a plain deck, so adc_wakeup, cal_codes and the block benches were
  not affected. Every adc_sine figure at slow and fast up to commit 087379a (59.86 dB at slow, 50.25 dB at
  fast, the margins and the power above) was taken at 1.2 V, at the corner's process and temperature.
- Fix: the deck leaves vdd and vref to the corner, and deck_body fails on a deck that sets vdd, vref or .temp
  (tests in test_measure.py).
- Runs: adc_sine at slow on commit 1ff29ac (signoff sim, trtol=20): 58.92 dB, 6.18 ns of least margin, 0.240
  mW, conversions of 30.0 to 31.4 ns. At fast (1.32 V) segments 0, 1 and 3 ran through, and segment 2 stopped
  at 61.2 ns with 'timestep too small' at vrefp. A 75 ns cut of that segment stopped in the same place with
  trtol=20 and ran through with the default trtol, with trtol=10, and with trtol=20 and a largest step of
  100 ps (ngspice by hand on the segment's deck, one thread each).
- The deck now takes the 100 ps largest step with trtol=20, which costs about as much as trtol=20 alone (895
  to 929 s of analysis a segment at fast, against 886 s for a segment that ran through with trtol=20). Block runs of it (signoff sim, each corner at its own
  supply) read 57.36 / 58.93 / 48.66 dB (typical / slow / fast), with a least margin of 17.84 / 6.11 / 20.67 ns.
  At fast each channel's residual is 1.20 and 1.26 LSB rms. The same record at fast with gear and trtol=10,
  the setting that matched the 5 ps reference (integration-settings.md), read 58.88 dB with residuals of 0.35
  and 0.38 LSB, at 1130 to 1150 s a segment. So the fast figure of the sign-off's setting is the integration's
  error, and sndr_corners stands in signoff/pending with both figures.

## Mismatch runs
All at typical with 30 fixed seeds, schematic, `signoff sim signoff/begtwin.toml BENCH --corner typical`.

| Figure | sigma | bench |
|---|---|---|
| channel A's comparator offset at 0.5 V | 2.13 mV | comparator_offset |
| channel B's comparator offset at 0.5 V | 2.68 mV | comparator_offset |
| channel A's comparator offset at VDD/2 | 1.77 mV | comparator_offset |
| channel B's comparator offset at VDD/2 | 2.12 mV | comparator_offset |
| offset difference A - B at 0.5 V | 3.81 mV | comparator_offset |
| offset difference A - B at VDD/2 | 3.12 mV | comparator_offset |
| change of that difference between the two common modes | 0.96 mV (2.0 mV at most) | comparator_offset |
| one array's DNL at the MSB transition | 0.173 LSB | cdac |
| sampling skew A - B at equal codes, through clkgen's phase gates | 6.69 ps | clkcore_skew |

The comparator_offset figures were made with a 20 ps print step; the bench now uses 100 ps, which read
-0.089 mV against -0.087 mV with no mismatch. Its ramps now step 1 mV an evaluation in place of 0.5 mV, which halves the run
for the sign-off's 30 samples and the model bench; with no mismatch it reads -0.18 mV at 0.5 V and -0.17 mV at
VDD/2 (block run), and the half-step error adds 0.29 mV rms in quadrature to each sample. The offset bench puts two comparators (one for each channel, each with its own draw) on one slow ramp over
1.9 pF inputs, once at 0.5 V and once at VDD/2, and takes the input at the first P decision less half a ramp
step. Channel B's sigma at 0.5 V is over the 2.4 mV budget, while the other three are under it. The offset
difference moves by 0.96 mV sigma between the two common modes, which the model must take from both (D1).

The skew figure comes from the sign-off run, which still read the held samples with a 10 ps print step; the
bench now uses 100 ps to halve its cost. With no mismatch the 100 ps step reads -0.14 ps on the present cells;
the 10 ps step was not run at nominal on them (it read +0.07 ps before the clock chain was added). It is 1 ps above the 5.69 ps of the first cut,
whose bench drove both DCDLs from one buffer, because each channel's phase gate and buffer now draw their own
mismatch. Eight sigma (53.5 ps) still fits inside the least range, 72.3 ps at fast.
