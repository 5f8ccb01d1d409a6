# Integration settings of the converter benches

## What went wrong with trtol=20

adc_sine, adc_wakeup and cal_codes ran with gear integration and trtol=20 from the first cut on. The
setting took about a quarter off the run time, and it had been checked on a 110 ns cut of the whole
converter at typical, where no code changed against the default trtol. Four easy conversions prove nothing
about a step control that must follow the comparator's regeneration from a residue of a millivolt.

The review of the landed design (R22) cut adc_sine's deck at fast to 68 ns and saved channel A's plates and
comparator nodes. With trtol=20 the comparator decided against TOPP - TOPN of -2.28 mV at the seventh
evaluation of the conversion after the 50.56 ns edge, and a later conversion decided P at -3.05 mV. The same
cut with the default trtol decided -1.92 mV correctly and ended within 1 LSB, with 3214 time points against
2151. The whole 64-sample record read 56.7 / 59.9 / 50.3 dB (typical / slow / fast) with trtol=20 and
60.4 / 57.96 / 60.05 dB with the default, its slow and fast segments at 1.2 V (integration.md). So trtol=20 hid 10 dB at fast and showed 1.9 dB too much at slow,
where it masked the mid-scale carry gap of R24.

The fix is a rule: a converter bench takes an integration setting only once the setting has converted
inputs next to code transitions to the same codes as a tight reference run, at every corner.

## The comparison

benches/integration.sp converts 13 inputs on one channel with its samplers, drivers, comparator and SAR
logic, PHI at 20 MS/s through a kit buffer, and the reference line of the converter benches. After a
warm-up conversion, four inputs a quarter LSB apart sit around each of three transitions: the mid-scale
carry (0111111111 to 1000000000), whose first and last decisions both meet residues under one LSB, and 340
to 341 and 682 to 683, whose last decisions follow decisions of the other sign. One input of each group lies
within an eighth of an LSB of a transition, wherever the channel's offset puts it. The deck prints each code
and the residue TOPP - TOPN at the start of every evaluation.

begtwin/integration.py runs the deck once for each setting, side by side, with the corner's models and the
sign-off's cells, and compares every code and residue with the reference. The reference is gear with the
default trtol and a largest step of 5 ps. Every setting keeps the sign-off's reltol=1e-4 unless it names
another. Each run's log shows the method and trtol in force, which the runner checks, and ngspice's own
statistics (rusage). `make integration` runs it at every corner.

## Results

One run of `signoff sim benches/integration.toml integration` a corner (schematic channel, the cells of
commit 2b11ada, before the changes to cdac, sarlogic and the comparator that came after it). The figures
are the simulator's own statistics. CPU seconds were read from the process table on a machine loaded with
about fifteen other simulations, so they are only a rough guide, while time points and Newton iterations do
not depend on the load.

| Setting | codes unlike the reference (typical / slow / fast) | worst residue difference (mV) | time points at fast | iterations at fast | CPU at fast (s) |
|---|---|---|---|---|---|
| reference: gear, trtol 7, 5 ps largest step | | | 133028 | 317735 | 2705 |
| gear, trtol 7 (the ngspice default) | 0 / 0 / 0 | 0.031 | 25997 | 97651 | 844 |
| gear, trtol 10 | 0 / 0 / 0 | 0.029 | 22714 | 87899 | 623 |
| gear, maxord 3, trtol 7 | 0 / 0 / 0 | 0.031 | 26001 | 97722 | 671 |
| trapezoidal, trtol 7 | 0 / 0 / 2 | 0.020 | 18519 | 74091 | 640 |
| trapezoidal, trtol 7, reltol 1e-3 | 13 / 12 / 13 | 881 | 5949 | 35100 | |
| gear, trtol 20 | aborted at 519 ns at fast, 'timestep too small' on the reference line | | | | |
| trapezoidal, trtol 7, reltol 2e-4 | aborted at 378 ns at typical, the same way | | | | |

- Every setting left 25 or 26 decisions of the reference on residues under one LSB, and 2 or 3 under an
  eighth of an LSB, so the deck does reach the hard case.
- Trapezoidal integration matched at typical and slow but not at fast. Two inputs at 341 (the alternating
  group) came out 341 and 340 where the reference gave 340 and 341. The residues at the last evaluation were
  within 5 uV of the reference (+0.28 and +0.71 mV), so the step control integrated the regeneration from
  those residues wrongly, as trtol=20 did in the whole converter.
- reltol 1e-3 loses the charge on the floating top plates, and every code is wrong.
- maxord 3 was in force (the log says so) but saved nothing: 26001 time points against 25997.
- The reference's own codes at fast put the comparator's decision threshold at the last decision of the
  alternating group between +0.28 and +0.71 mV of residue, which is the threshold shift that the
  comparator_threshold bench measures.

gear with trtol=10 takes about 10 % fewer iterations than the default and matched every code, so it is the
setting that the converter benches should take. A cut of adc_sine's deck at fast (150 ns, one segment, the
whole converter, run side by side with the same cut at trtol=20 on one machine) took 722 s of ngspice CPU
with the default trtol and 525 s with trtol=20.

## The whole run with trtol=10

One clean-clone .ci/run with trtol=10 in the three decks, together with the settling and comparator repairs
of the same period (drawn-unit loads in cdac, a second reset delay in sarlogic, a resized comparator), failed.
Its spec check took 7389 s on 8 cores, past CI's 120 minutes, with each adc_sine segment at 2850 to 3050 s of
CPU (33918 time points at fast, 31 % of them rejected, 135732 Newton iterations, 84 % of the analysis in
device load). It also read 49.7 dB at typical, a fast segment stopped with 'timestep too small' at vrefp,
adc_wakeup at slow lost a DONE, and model_cdac stopped with 'timestep too small'. Those repairs and the
setting therefore did not land together, and the decks still carry trtol=20 (signoff/pending). The
comparison ran on the cells before the repairs and has not been run on them.
