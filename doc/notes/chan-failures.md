# Channel design failures

Each entry gives the case, its cause, the fix and the run that shows it. Runs are schematic (xschem netlists of the leaves, estimated wire loads in spice/channel.spice).

## Metastable warm-up decision in the comparator bench
- Case: at slow the comparator bench read decision delays of 6 ns and more, although OUTP and OUTN reached the rail in every window.
- Cause: the warm-up evaluation ran with zero input, never resolved at slow, and so the RDY edge counts of the measures were off by one.
- Fix: the warm-up evaluation runs at the large input.
- Run: `signoff sim work/chan.toml comparator --corner slow`, first decision 1.48 ns after the fix.

## Comparator noise above 0.44 mV
- Case: the first sizing (tail 8 um, pair 16/0.2 um) gave a noise estimate of 484 uV at typical.
- Cause: the X nodes crossed VDD/2 only 78 ps after the clock edge, so the pair integrated over too short a window.
- Fix: the tail was halved to 4 um and the pair widened to 24/0.2 um, which lengthens the integration and lowers the density. The estimate is now 372 uV at typical and 435 uV at fast, and decisions slowed by about 20 ps.
- Run: comparator bench at typical and fast.

## Noise vectors missing from the comparator bench
- Case: `inoise_spectrum` did not exist after the .noise analysis.
- Cause: `.option savecurrents` in the deck replaced the default save list of the noise analysis.
- Fix: the option was removed.

## Channel operating point
- Case: the channel bench stopped with "Transient op failed, timestep too small", at typical with PHI low at the start and at slow with PHI high.
- Cause: the decision, arm and output latches and the comparator latch give the operating point no unique solution, and the floating top plates add to it.
- Fix: the bench ramps VDD and VREFP from zero and starts with `uic`, which is also the power-up case of the loop.
- Run: channel bench at slow.

## First conversion after power-up lost
- Case: with PHI high from 0.5 ns, the first conversion at slow returned code 0 and no DONE, and the later ones were correct.
- Cause: the samplers had no time to charge their boost capacitors, so both top plates stayed at exactly 0 V. With equal inputs and no noise in the transient the comparator never resolves.
- Fix: the bench holds PHI low for the first 6 ns. In silicon noise resolves such a tie, and every later conversion starts from a fresh reset while PHI is high, so the loop cannot stay stuck past one conversion.
- Run: channel bench at slow, code 59 for the first conversion after the fix.

## Ideal code of the channel bench
- Case: against round(512 + 512 vdiff / (2 vref)) the codes were off by a factor of two.
- Cause: that expression gives 3.6 V peak to peak full scale. With VREFN at VSS the full scale is 2 vref (1.8 V) peak to peak and one LSB is 2 vref / 1024 = 1.76 mV.
- Fix: the bench compares against round(512 + vdiff / LSB) with LSB = 2 vref / 1024.

## Shorter loop delay breaks the second decision
- Case: with dlygate4sd1_1 in place of dlygate4sd3_1 in the comparator clock loop, the channel bench at typical returned 767 for +0.5 V (794 expected, error -29), while slow and fast were right.
- Cause: the second decision started before the MSB bottom plate had settled, so the comparator saw TOPP below TOPN when the remaining difference was only about 50 mV.
- Fix: back to dlygate4sd3_1. The shorter delay had cut the slow conversion from 30.5 ns to 29.3 ns, so a faster MSB driver is the way to buy that time back.
- Run: channel bench at typical with each delay cell.

## Simulation time
- Case: the channel bench (8 conversions, 413 ns) took 665 s of CPU at typical.
- Cause: the print step of 20 ps capped the time step during the quiet track phases as well. The roughly 540 PSP devices of the channel dominate the cost of each step. Replacing both CDACs by lumped capacitors saved only 16 %.
- Fix: a print step of 200 ps, which gave 466 s. The channel still costs about 1 minute of CPU per conversion, which stays an open item.

## Missing codes next to the large carries
- Case: the channel bench at typical converted +0.4653 V to 767 and -0.4653 V to 256, so the codes just above 767 and just below 256 were missing (slow gave the same two codes). channel_carry on the first cut reads a carry error of 6 LSB at typical (767 where the channel's own line gives 772, and 256 for 250) and a settling error of 25.4 LSB. Its inputs land up to 6 codes low on the first cut's compressed line, so only the inputs meant for 779 and 244 fall in the gap.
- Cause: we read the waveforms of the channel bench at +-0.4653 V with the top plates, the bottom plates of bits 8 to 4, CLKN and the comparator nodes saved. The MSB step 1.3 ns after the sampling edge dragged BOTP7 and every other untouched P plate from 0.90 V to 0.30 V. They came back through their PMOS holders, first at about 0.8 V/ns and then with a time constant near 0.4 ns (0.5 ns at slow), and were still 90 mV low when the second evaluation started at 2.28 ns. TOPP - TOPN was then -10.7 mV against +22.4 mV settled, so D8 went wrong, and the last bits cannot recover a 33 mV error. A wider MSB pull-down only deepens the drag.
- Fix: the holders scale at 0.094 um per unit of weight, four times the first cut (see Drivers in chan-design.md). The drag after the MSB step fell to about 0.15 V.
- Run: channel bench copy at +-0.4653 V with the nodes saved (work/diag_typ, work/diag_slow), channel_carry on the first cut at typical (work/carry2_x1_typ) and on the new holders at every corner (work/carry2_*).

## Channel gain read from unsettled codes
- Case: the channel bench table gave a gain of 0.991 from its end points and put the code errors of up to 4 LSB down to 0.9 % of top-plate parasitics.
- Cause: those codes carried the settling error above. The top-plate parasitics shrink the DAC steps against 2 VREFP / 1024, which widens the codes, so with the array settled the channel's line has 1.014 codes per LSB at typical and slow and 1.019 at fast, and the channel bench reads a gain of 1.015 at typical.
- Fix: channel_carry judges each code against the channel's own line through two line conversions (codes near 106 and 918), and places its inputs on a line of 1.018 codes per LSB so that each lands on its own side of the carry.
- Run: channel_carry at every corner (work/carry2_*, line_gain).

## Settling read at mid-edge of CLKN
- Case: the first version of channel_carry read TOPP - TOPN where CLKN crossed half VDD and gave 0.48 LSB at fast with the new holders (0.17 LSB typical, 0.11 LSB slow).
- Cause: by mid-edge the comparator tail already conducts, and its kick moves the top plates by up to 13 mV differential when the input is large (-216 mV at the third evaluation of a code near 770, work/bots_x4_fast). That kick belongs to the evaluation, not to the DAC.
- Fix: the bench reads the differential where CLKN starts to fall (90 % of VDD), before the tail turns on. The same waveforms then give 0.20 LSB at fast.
- Run: channel_carry at fast before and after (work/carry_fast, work/carry2_fast).
