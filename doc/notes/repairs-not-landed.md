# Settling and comparator repairs that did not land

The repairs below were built and met their block rows, but the clean-clone .ci/run that carried them with
gear and trtol=10 in the converter decks failed, so none of them is in the design. The figures are from
block runs (schematic, one bench at one corner through `signoff sim`) unless a line names the whole run.

## What was built

- cdac with the estimated loads of a drawn unit, scaled by each weight's units: 0.15 fF a unit from the top
  plate to its own bottom plate (TopMetal1 over the unit's Metal5 outside the MIM, MIM.c and TM1.a), and
  0.2 fF a unit from the bottom plate to VSS (the Metal5 plate and about 2.5 um of Metal3 tree). cdac read
  w8 255.98 and w7 127.99 at every corner.
- channel_carry with the mid-scale carry and the slowest first decisions among its inputs (23 conversions),
  its settling read from each bottom plate's distance to its target weighted by its units. The old read
  divides by the units switched in the whole conversion, a few near mid-scale, and read 1.55 to 4.31 LSB
  there with errors that halved from one evaluation to the next.
- sarlogic with a second dlygate4sd3_1 that holds the reset after the first two decisions (RDYX = RDYD or
  RDYDD and AB6). dac_settling read 0.086 / 0.066 / 0.096 LSB (typical / slow / fast) against 0.15, and
  carry_error 1 LSB at every corner. The longest conversion at slow grew to 33.5 ns.
- The comparator with a 2 um tail, a 32/0.2 um pair, 4 um latch PMOS and the NAND latch inputs on the NMOS at
  VSS. A threshold bench on the CDAC arrays and drivers read the shift between a P and an N decision at
  0.078 / 0.078 / 0.048 mV against 0.17, always away from the previous decision. Noise read 288 / 224 /
  341 uV at 0.5 V and within 34 uV of that at 80 mV and VDD/2 less 0.42 V. The offsets at 0.5 V fell to
  1.82 and 1.63 mV sigma (30 seeds), with each comparator on its own input network, because on a shared one
  each comparator's kick moved the other's offset by about 1 mV.
- At the last decisions' common modes the offsets read 5.8 mV (A) and 4.8 mV (B) sigma or more at 80 mV, and
  a seed's offset moved by 4.6 and 3.8 mV sigma from 0.5 V. The first decision at 0.9 mV took 1.96 ns at slow
  against 1.48 ns for the present cell.

## What the whole run showed

The clean-clone run with all of them and trtol=10 spent 7389 s in the spec check. sndr_typical read
49.7 dB, with each channel's residual at 1.13 and 1.05 LSB rms against its own sine fit while their gains
and offsets agreed (0.02 % and 0.2 LSB). The largest errors against one sine fit of the whole record sit at
the major carries and are odd about them, 525 at +1.96 LSB and 498 at -1.80, 788 at +1.94 and 235 at
-1.79, a gap of about two LSB at mid-scale and at the 256 and 768 carries. One fast segment stopped with 'timestep too small' at vrefp,
adc_wakeup at slow found no DONE after the sampling edge at 101 ns, model_cdac stopped with 'timestep too
small' on a source branch, and one comparator_offset sample stopped the same way. None of these has been
traced to its cause yet, but the waveforms that the wake-up run left show where the slow case goes wrong.
There channel A's first conversion after wake (sampling edge at 101.2 ns) set DA8 at 108.0 ns, DA6 at
116.1 ns and DA2 at 132.0 ns, so its decisions came about 4 ns apart (two between the first two edges,
four between the last two) against the 3 ns budget, and no DONE came before
the next sampling edge, and DA9 never rose although the converter settles to code 699 and 700 at typical
and fast. The halved comparator tail (2 um) at 1.08 V and -20 C, where the PMOS pair sits near threshold
at the 0.5 V common mode, is the first suspect. The new plate capacitors are the first suspect for
model_cdac.
