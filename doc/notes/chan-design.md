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

While PHI is high every DP, DN and A latch is held clear, every driver control is low (all bottom plates at VREFP) and CLKN is high (comparator reset). At the sampling edge the clear is released and stage 9 is enabled, so the loop starts by itself and needs no reset pin. From power-up with PHI low the latches take any state, but the lowest armed stage always finds the next stage disarmed, so the loop runs to DONE within ten decisions or waits, and the next high PHI clears everything.

## Drivers

cdacdrv has one inverter per bit between VREFP and VSS. The NMOS of bit 8 is 6 um so that its 256 units (about 0.47 pF seen through the rest of the array) settle with a time constant under 160 ps at slow, and the smaller bits scale by weight down to minimum. The PMOS restores VREFP during the 12.5 ns track phase, and its body sits on VREFP. The settling time of each bit was not measured on its own. The channel bench at slow shows it indirectly, with codes within 1 LSB after gain.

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

Channel bench (benches/channel.sp, 20 MS/s, DC inputs through 50 ohm and bootsw, two conversions each of -0.8, -0.3, +0.02 and +0.5 V). The code error is taken against round(512 + vdiff / LSB) with LSB = 2 vref / 1024, and the worst error leaves out the first conversion after power-up. The supply current includes both samplers and the bench's PHI buffer.

| Figure | Goal | typical | slow | fast |
|---|---|---|---|---|
| codes | | 61 61 342 342 523 523 794 794 | 59 58 341 341 523 523 795 795 | 61 61 342 342 523 523 794 794 |
| gain from the end points | | 0.991 | 0.997 | 0.991 |
| worst code error (code_error_max) | | 4 | 1 | 4 |
| longest conversion (conversion_max_ns) | 31 ns at slow | 19.5 ns | 31.8 ns | 14.1 ns |
| VDD current | | 94.5 uA | 78.5 uA | 114.7 uA |
| VREFP current | | 23.0 uA | 24.7 uA | 20.4 uA |
| CPU time of the run | | 511 s | 553 s | 463 s |

The code errors follow the gain. The top plate carries about 0.9 % of parasitic capacitance (comparator gates, sampler and wire) against the 1.85 pF array, and the DAC steps shrink by that much, so the error grows to 4 LSB at -0.8 V.

## Open issues
- The longest conversion at slow is 31.8 ns, 0.8 ns over the 31 ns goal, with 5.7 ns left to the 37.5 ns limit. A shorter loop delay failed at typical (see chan-failures.md). A stronger MSB driver with a shorter delay, or a faster clock gate than or4_2, should recover it.
- The channel costs about 1 minute of CPU per conversion, so two channels and 64 conversions will not fit 20 minutes a corner in one run.
- No mismatch run was made. The comparator offset is the estimate above.
