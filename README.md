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
  CK ──► clkgen ──phiA──► dcdl A ──► samplers AP, AN ──► channel A (CDAC, drivers, comparator, SAR logic) ──► DA, DONEA
  EN ──►   │     ──phiB──► dcdl B ──► samplers BP, BN ──► channel B                                    ──► DB, DONEB
           │     ──phiS──► signal switches SP, SN ◄── INP, INN
           └──► caldrv ──► prsw (crossbar by POL, line drivers on CAL) ──► VIP, VIN (the samplers' input)
```

The clock core is both DCDLs, the four channel samplers and prsw. The calibration engine and output path
(begtwin_ctrl) and the real-number model are not built yet.

| Block | Kind | File |
|---|---|---|
| bootsw, cdac, cdacdrv, comparator, sarlogic, dcdl, clkgen, caldrv, prsw | xschem leaf | cells/NAME.sch |
| channel, clkcore, begtwin_core | SPICE | spice/NAME.spice |
| benches | ngspice decks | benches/NAME.sp |
| measurement code | numpy | begtwin/ |

## Results

All figures below are from schematic simulation (xschem netlists of the leaves with estimated wire loads on
the long nets) in the `signoff run signoff/begtwin.toml` of this commit, build/signoff/begtwin/spec/table.md.
No layout is drawn yet, so no figure is from an extracted netlist, and no figure comes from the model.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command that this machine provides. It runs every bench at the typical, slow
and fast corners and holds each figure to the specification's limits in signoff/begtwin.limits.toml. Only a
run whose last line is SIGNOFF PASS is signed off. Until the whole specification is built the run ends in
SIGNOFF OPEN, and signoff/pending lists every open row, part and planted fault with its reason.

## Use

Two commands do all the set-up on a fresh machine with the kit in $PDK_ROOT:

```
make sine    # adc_sine at the typical corner, and doc/spectrum_typical.png
make test    # the measurement code's tests
```

`make signoff` runs the whole sign-off, and .ci/run is what CI runs.

## Run time

One whole-converter transient costs about 20 ms of CPU a time step, nearly all in the 1400 PSP devices.
CPU_TIMES

## References

- X. Yan, K. Qin, X. Zheng, W. Hu, W. Ma and H. Cui, "A Two-Channel Interleaved ADC With Fast-Converging
  Foreground Time Calibration and Comparison-Based Control Logic", IEEE Transactions on VLSI Systems, 2024,
  section III (the calibration algorithm).
- Y. Cao, P. Miao, F. Li and H. Wang, "An efficient background timing skew calibration technique for
  time-interleaving analog-to-digital converters", IEICE Electronics Express, 2019.
