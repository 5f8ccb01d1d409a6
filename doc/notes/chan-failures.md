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
- Fix: a print step of 200 ps, which gave 466 s. The channel still costs about 1 minute of CPU per conversion, which is recorded as an open issue.
