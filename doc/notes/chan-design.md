# SAR channel

A channel is two CDAC sides (cdac, 512 units each), two sets of bottom-plate drivers (cdacdrv), one comparator and the asynchronous sequencer (sarlogic), joined in spice/channel.spice. The samplers (bootsw) sit outside the channel and drive TOPP and TOPN. Conversion uses monotonic switching: the first decision switches nothing, and decision k (k = 1 for D9) pulls the bottom plate of weight 2^(9-k) on the higher side from VREFP to VSS.

## Ports of channel

| Port | Direction | Description |
|---|---|---|
| TOPP, TOPN | analog | CDAC top plates, sampled by bootsw on PHI |
| PHI | in | track clock, high tracks, the falling edge samples |
| VREFP | reference | bottom-plate reference, 0.9 V |
| D9..D0 | out | code, D9 is 1 when TOPP is above TOPN; valid from DONE until the next sampling edge |
| DONE | out | high once D0 is decided, low while PHI is high |
| VDD, VSS | supply | |

## Comparator

The comparator is a StrongARM with a PMOS tail and PMOS input pair, because the input common mode starts at 0.5 V and falls during the conversion. Its outputs O1 and O2 reset low while CLKN is high. Small inverters feed a NAND SR latch, and OUTP and OUTN are asserted only when the latch holds the same decision (OUTP = O2 and not QB, OUTN = O1 and not Q). They are therefore mutually exclusive and return to zero at every reset, and RDY = OUTP or OUTN marks a settled decision.

| Device | Size | Reason |
|---|---|---|
| tail | 4/0.13 um | long enough integration for the noise goal, first decision at slow within 3 ns |
| input pair | 24/0.2 um | offset sigma 2.2 mV um / sqrt(4.8 um2) times sqrt(2) = 1.4 mV from Vt mismatch, plus drain capacitance for the integration |
| latch PMOS, NMOS | 2 um, 1 um | regeneration, small load on the X nodes |
| resets | 0.5 um | X and O nodes reach VSS well within the shortest reset |

The offset is an estimate from the kit's mismatch constants (sg13g2_lv_pmos_delvto_mm = 2.2 mV um). No mismatch run was made, so the latch share of the offset is not measured.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The comparator bench biases a copy of the tail and the pair at the evaluation point (tail on, gates at 0.5 V, drains held at 0.2 V, midway through the integration) and reads the input-referred white density of the differential drain current with .noise. That density is integrated over the noise bandwidth 1 / (2 t_int) of an integrator, where t_int is the time from the clock edge until X1 crosses VDD/2 for the 0.9 mV input in the transient. The latch noise is not included.

## Sequencer

sarlogic is built from sg13g2_stdcell instances only (470 transistors). Each bit j has three set-only latches, each an a21oi or a221oi with a nor2 that also clears it while PHI is high:
- DP_j and DN_j, set by OUTP or OUTN while stage j is enabled. DP9..DP1 and DN9..DN1 drive cdacdrv directly (C8..C0), so a capacitor switches as soon as the comparator has decided.
- A_(j-1), which arms the next stage once DP_j or DN_j is set and RDY has fallen. Stage j is enabled while A_j is set and A_(j-1) is not, and stage 9 is enabled from the sampling edge.

Because a stage is armed only after RDY has fallen, and disarmed before the next RDY, one decision can never be taken by two stages. The comparator clock is CLKN = PHI or RDY or RDYD or DONE, where RDYD is RDY through a dlygate4sd3_1. The reset therefore lasts past the falling RDY, and the capacitor switched by the last decision settles before the next evaluation starts. DONE is DP0 or DN0, and it stops the clock after the tenth decision.

The outputs D9..D0 are NOR SR latches set by DP_j and cleared by DN_j. They are not cleared while PHI is high, so the code holds through the whole next track phase and changes only when that bit is decided again.

DP_j rises two gate delays after OUTP, while RDYN falls three gate delays after it, so the arm gate of the next stage (an a221oi) briefly sees DP_j and RDYN both high. We measured that race at fast on a three-conversion copy of the channel bench with the sarlogic nodes saved (+0.4653 V and -0.3 V, schematic, new holders, run work/race_fast). On the lightly loaded bits 6 to 1, DP_j or DN_j rises up to 39 ps before RDYN falls. On bits 9 to 7 the holder gates slow DP_j until after RDYN has fallen. The arm gate's output dips no lower than 1.03 V against 1.32 V of VDD, so no arm latch is set early, and every stage was armed 142 ps or more after RDY fell. The race therefore has margin at fast and sarlogic is unchanged. Only fast and these two inputs were measured.

While PHI is high every DP, DN and A latch is held clear, every driver control is low (all bottom plates at VREFP) and CLKN is high (comparator reset). At the sampling edge the clear is released and stage 9 is enabled, so the loop starts by itself and needs no reset pin. From power-up with PHI low the latches take any state, but the lowest armed stage always finds the next stage disarmed, so the loop runs to DONE within ten decisions or waits, and the next high PHI clears everything.

## Drivers

cdacdrv has one inverter per bit between VREFP and VSS, and each PMOS has its body on VREFP. The NMOS of bit 8 is 6 um so that its 256 units (about 0.47 pF seen through the rest of the array) settle with a time constant under 160 ps at slow, and the smaller bits scale by weight down to minimum.

The PMOS restores VREFP during the track phase, but its harder job is to hold its bottom plate while another weight switches. When a weight on one side steps down, the top plate follows and drags every untouched bottom plate on that side with it. Those plates return to VREFP through their PMOS, whose gate drive is only the 0.9 V of VREFP at every corner. In the first cut (3 um on 128 units) the MSB step dragged BOTP7 from 0.90 V to 0.30 V, and it came back with a time constant near 0.4 ns at typical and 0.5 ns at slow, so the second evaluation started with TOPP - TOPN at -10.7 mV against +22.4 mV settled (see chan-failures.md).

The holders now scale at 0.094 um per unit of weight, four times the first cut. The three smallest stay at the 0.5 um minimum, which is already faster than their scaled width.

| Bottom plate | Units | PMOS holder | NMOS pull-down |
|---|---|---|---|
| BOT8 | 256 | 24 um, 16 fingers | 6 um |
| BOT7 | 128 | 12 um, 8 fingers | 3 um |
| BOT6 | 64 | 6 um, 4 fingers | 1.5 um |
| BOT5 | 32 | 3 um, 2 fingers | 0.8 um |
| BOT4 | 16 | 1.5 um | 0.4 um |
| BOT3 | 8 | 0.75 um | 0.3 um |
| BOT2, BOT1, BOT0 | 4, 2, 1 | 0.5 um | 0.3 um |

The budget is 0.25 LSB (0.44 mV) at the top plate when the next evaluation starts. The top plate carries about half of the residual on the untouched plates, so a 0.6 V drag must decay by a factor of about 700, which is 6.5 time constants. A step starts together with the reset that follows its decision, and the shortest reset (CLKN high between evaluations, at half VDD) is 1.59 ns at slow, 1.06 ns at typical and 0.81 ns at fast in channel_carry. Note that fast is the tightest corner, not slow, because the reset shrinks with VDD while the holder's gate drive stays at VREFP. With the new holders the MSB step drags the other plates by only about 0.15 V, and both the holders and the NMOS pull-downs recover with a time constant near 0.1 ns at fast.

The wider holders load DP9..DP1 more (30 um of gate on DP9 in place of 12 um). The holders also sit in series with the sampler in the charging path of the calibration edge. Their lower resistance changes that edge at the top plate, which was not measured here, so the delay chain ahead of clkgen is set after this sizing.

## Wire loads

spice/channel.spice adds estimated wire capacitors (not extraction): 5 fF on each top plate, 3 fF on each MSB bottom plate, 4 fF on OUTP, OUTN and RDY, 2 fF on CLKN.

## Results

All figures are from schematic runs (xschem netlists of the leaves, estimated wire loads), with `signoff sim work/chan.toml BENCH --corner CORNER`.

Comparator bench (benches/comparator.sp, 1.9 pF on each input, the sarlogic gate inputs as load):

| Figure | Goal | typical | slow | fast |
|---|---|---|---|---|
| decision at +0.9 mV after clock (first_decision_ns) | 3 ns at slow | 0.71 ns | 1.48 ns | 0.46 ns |
| worst of +-0.9 mV (small_decision_ns) | | 0.85 ns | 1.71 ns | 0.56 ns |
| worst of +-100 mV (large_decision_ns) | 1.2 ns | 0.71 ns | 1.26 ns | 0.48 ns |
| correct signs (sign_correct) | 4 | 4 | 4 | 4 |
| noise estimate (noise_uv_estimate) | 440 uV | 372 uV | 291 uV | 435 uV |
| power of both comparators at 40 MS/s | 100 uW at typical | 83 uW | 58 uW | 115 uW |

Channel bench (benches/channel.sp, 20 MS/s, DC inputs through 50 ohm and bootsw, two conversions each of -0.8, -0.3, +0.02 and +0.5 V). The code error is taken against round(512 + vdiff / LSB) with LSB = 2 vref / 1024, and the worst error leaves out the first conversion after power-up. The supply current includes both samplers and the bench's PHI buffer. The first two columns are the present holders (runs work/channel_typ and work/channel_slow). The last three are the first cut, whose codes carried the settling error of chan-failures.md. Fast was not run again with the present holders.

| Figure | typical | slow | first cut typical | first cut slow | first cut fast |
|---|---|---|---|---|---|
| codes | 50 50 338 338 523 523 801 801 | 50 50 338 338 523 523 800 800 | 61 61 342 342 523 523 794 794 | 59 58 341 341 523 523 795 795 | 61 61 342 342 523 523 794 794 |
| gain from the end points | 1.015 | 1.014 | 0.991 | 0.997 | 0.991 |
| worst code error (code_error_max) | 7 | 7 | 4 | 1 | 4 |
| longest conversion (conversion_max_ns), goal 31 ns at slow | 19.4 ns | 31.4 ns | 19.5 ns | 31.8 ns | 14.1 ns |
| VDD current | 95.3 uA | 79.3 uA | 94.5 uA | 78.5 uA | 114.7 uA |
| VREFP current | 24.3 uA | 26.1 uA | 23.0 uA | 24.7 uA | 20.4 uA |
| time of the run | 406 s wall | 466 s wall | 511 s CPU | 553 s CPU | 463 s CPU |

The code errors now follow the gain exactly. The top plate carries about 1.4 % of parasitic capacitance (comparator gates, sampler and wire) against the 1.85 pF array, the DAC steps shrink by that much, and the codes widen by the same amount, so the error against the ideal line grows to 7 LSB at -0.8 V. The first cut's gain below one came from its unsettled codes. The wall times were taken with the machine loaded at about 9.5 of 8 cores.

Carry bench (benches/channel_carry.sp, the same channel and samplers, a warm-up conversion, two line conversions near codes 106 and 918, then 2, 5 and 11 LSB either side of 768/767 and 256/255). Runs work/carry2_typ, work/carry2_slow, work/carry2_fast, and work/carry2_x1_typ for the first cut.

| Figure | Limit | typical | slow | fast | first cut typical |
|---|---|---|---|---|---|
| worst code error against the channel's line (carry_error_lsb) | 1 LSB | 0 | 0 | 0 | 6 |
| top-plate error at the end of each reset (dac_settling_lsb) | 0.25 LSB | 0.135 | 0.102 | 0.204 | 25.4 |
| shortest reset (reset_min_ns) | | 1.06 ns | 1.59 ns | 0.81 ns | 1.05 ns |
| longest conversion (conversion_max_ns) | | 19.0 ns | 30.8 ns | 13.8 ns | 19.0 ns |
| codes per LSB of the line (line_gain) | | 1.014 | 1.014 | 1.019 | 0.992 |
| wall time of the run | | 13.5 min | 14.7 min | 13.4 min | 13.4 min |

The worst settling error sits at the second or third evaluation of the inputs just above 768 and just below 256, where the MSB or the 128-unit step is followed by a small residue. At fast the MSB plate and the plate that has just stepped recover through their NMOS pull-downs with about the same time constant as the holders.

## Open issues
- The longest conversion at slow is 31.4 ns (-0.3 V input, run work/channel_slow), 0.4 ns over the 31 ns goal, with 6.1 ns left to the 37.5 ns limit. The reset cannot simply be shortened, because fast already uses 0.20 of its 0.25 LSB settling budget with a 0.81 ns reset. A faster clock gate than or4_2 could recover it.
- The channel costs about 1 minute of CPU per conversion, so two channels and 64 conversions will not fit 20 minutes a corner in one run.
- No mismatch run was made. The comparator offset is the estimate above.
