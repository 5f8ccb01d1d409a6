# Crossed corners

The locked corners pair slow transistors with cold, low supply and high resistors and capacitors, and fast
transistors with hot, high supply and low ones. We ran each block's shortest bench once more at five
crossings that the specification's ranges (1.08 to 1.32 V, -20 to 85 C) and the kit's passive corners allow.
They are defined in benches/crossed.toml, and `make crossed` runs them outside the sign-off.

| Corner | MOS | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.08 | 85 | wcs |
| fast_hot_low | ff | 1.08 | 85 | bcs |
| fast_cold | ff | 1.32 | -20 | bcs |
| slow_bcs | ss | 1.08 | -20 | bcs |
| fast_wcs | ff | 1.32 | 85 | wcs |

The benches were channel_carry (cdacdrv, sarlogic, comparator in the channel), cal_probe (clkgen, caldrv,
prsw, samplers), clkcore_dcdl (dcdl), clkgen, comparator, bootsw, bootsw_stress and cdac, with no mismatch.
clkcore_dcdl and cal_probe ran on the extracted clock core as it is now. The others ran on the schematic,
since no other block is drawn.

## Results

Every block works at every crossing: every conversion of channel_carry completes, the DCDL stays monotonic,
clkgen gives no runt and the samplers track. The misses are listed below with the row they miss. Rows that
already miss at a locked corner (bootsw_overstress, cal_slope at slow) are not repeated.

| Row (limit) | slow_hot | fast_hot_low | fast_cold | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| dcdl_range (64 ps or more) | 114.7 | 86.0 | 60.1 | 98.3 | 67.2 |
| dcdl_fine_step (1 ps or less) | 1.096 | 0.868 | 0.583 | 0.937 | 0.639 |
| dcdl_fine_span (1 or more) | 1.06 | 1.009 | 1.022 | 1.073 | 1.035 |
| dac_settling (0.25 LSB or less) | 0.161 | 0.320 | 0.202 | 0.106 | 0.373 |
| channel_carry (1 LSB or less) | 0 | 1 | 1 | 1 | 0 |
| comparator_noise (440 uV or less) | 393 | 426 | 353 | 291 | 435 |
| clkgen_phis_hold (0.5 ns or more) | 1.27 | 0.94 | 0.58 | 1.09 | 0.73 |
| bootsw Ron at 0.95 V (ohm, printed) | 120 | 100 | 62 | 120 | 69 |
| cal_crossing (ps, POL high and low, -30 to +100) | 10.5, 1.7 | -16.2, -21.9 | -3.5, -7.2 | -34.3, -41.4 | 32.8, 28.7 |
| cal_slope (V/ns, POL high and low, 2.4 or more) | 1.88, 1.91 | 3.19, 3.15 | 5.37, 5.47 | 2.11, 2.23 | 4.34, 4.27 |
| cal_a_margin (mV, early and late, 0 or more) | 818, 845 | 848, 736 | 755, 696 | 873, 740 | 625, 886 |

## What failed, and why

- The DCDL range at fast_cold (60.1 ps) and the fine step at slow_hot (1.096 ps). The array has 113 unit
  steps (105 coarse and 8 fine), so its range is about 113 fine steps at any corner, while the delay of one
  unit moves by a factor of 1.88 between slow_hot and fast_cold. Both limits together need about
  64 x 1.88 = 120 unit steps. At the locked corners the factor is 1.46 and both rows hold with about 5 %
  to spare. MP1 can only trade one row for the other. A fix needs a larger array (more coarse units behind the
  same eight fine units, which the fine span then no longer covers) or a first stage whose current moves less
  with the corner. Listed in signoff/pending.
- The calibration edge at slow_bcs crosses 34 and 41 ps before B's sampling instant, against 30 ps. The slow
  transistors stretch the sampling path through clkgen's chain, the DCDL and the sampler, while the bcs
  passives lighten the CDAC arrays that the line drivers charge, so the edge arrives early. The slope at
  slow_hot and slow_bcs (1.9 to 2.2 V/ns) misses as it does at the locked slow corner, for the same cause
  (cal_slope, doc/notes/cal-design.md). Listed in signoff/pending.
- dac_settling at fast_hot_low (0.320 LSB) and fast_wcs (0.373 LSB). The comparator reset shrinks with the fast
  transistors while the PMOS holders of cdacdrv, driven from VREFP, return the bottom plates no faster at 85 C
  or behind wcs passives. channel_carry still converts within 1 LSB there. Listed in signoff/pending.
