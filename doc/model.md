# Real-number model

The model is a real-number SystemVerilog description of the two channels that runs with begtwin_ctrl in
Icarus Verilog (model/begtwin_model.sv). engine_bench runs it on defaults typed from the typical figures of
the README. The command bench model (begtwin/model.py) runs it instead on a parameter file that it writes
from short block simulations at the corner, with the engine around it (begtwin/modelrun.py and
tb/model_bench.sv, doc/notes/engine.md).

## Parameters from the blocks

Every block run uses the corner's models and the cells of the sign-off, the clock core from its extracted
layout. Two kinds of run are made.

| Parameter | Deck | Devices |
|---|---|---|
| offset of each channel at 0.5 V and at VDD/2 | benches/comparator_offset.sp | this run's draws |
| CDAC weights of each channel, and the rest of its top-plate capacitance as the dummy | benches/model_cdac.sp | this run's draws |
| B's delay at each coarse code with no fine unit, and at 0 to 8 fine units at 1000 | benches/clkcore_dcdl.sp | nominal |
| skew at equal codes | benches/clkcore_skew.sp | nominal |
| crossing and slope of the calibration edge, both polarities | benches/model_cal.sp | nominal |
| comparator noise (.noise estimate) | benches/comparator.sp | nominal |

- The offsets and the CDAC are run again for each mismatch sample, since they set the gain and offset
  mismatch that the image spur row is about. The DCDL tables, the skew, the edge and the noise are run once
  a corner on nominal devices, in a folder beside the runs, and every run at that corner takes them from
  there. The first run to need them simulates them under a lock while the others wait.
- The two CDAC arrays of a channel are averaged, each in units of its own top-plate capacitance, because
  the model has one weight a bit for each channel. The dummy carries the comparator input, the off sampler
  and the top-plate routes as well as the dummy unit.
- In clkcore_dcdl, clkcore_skew and model_cal the arrays load the top plates as one cap_cmim instance of m units a weight.
  Without mismatch that is the cdac cell, and it takes a third off the DCDL run.
- Each channel's offset is taken at two common modes: VDD/2, where the calibration edge crosses, and 0.5 V,
  where the signal sits. The model calibrates with the VDD/2 value and judges model_offset_residual with the
  0.5 V value, because one offset per channel would hide the difference between the two.
- model_cal reads B's held differential at codes 0111 and 1000 in each polarity, and the crossing where it
  changes sign (begtwin/calprobe.py). The crossing is then moved by B's share of the skew, because the model
  counts it from B's nominal instant.
- The conversion time and the clock chain's delays stay at their typical defaults. No model figure depends
  on them while a conversion ends inside its 37.5 ns.

## Runs of the model

The sweep covers initial skew from -30 to +30 ps in 0.25 ps steps at offset differences of -10, 0 and
+10 mV. The initial skew moves A's sampling instant as well as B's, so a clipped A sample shows up in the
sweep. model_sndr64 runs with the comparator noise off, since the transistor run has none, and the 4096-point
rows keep it. A mismatch sample runs only the 4096-point records.

| Figure | Run |
|---|---|
| cal_conversions, residual_skew_ps, offset_residual_lsb | the sweep, worst over it |
| sndr_db, image_spur_dbc | 4096 points at 9.404 MHz after one calibration at the file's own skew and offsets |
| image_spur_uncal_dbc | the same record with no calibration |
| sndr64_db | the 64-sample record of adc_sine, no calibration, no noise |

Both sides of model_agreement_db are judged on the raw channel codes. adc_sine reads DA and DB from the
transistors and interleaves them in the order of their sampling instants. The model bench holds the engine
off, so the output path applies no correction (c = 0) and saturates nothing inside the code range, and its
quarter-LSB words divided by four are the same channel codes. The input is the same sine at the same phase
from EN at 5 ns, and the model skips the same pre-roll. The transistor record is joined from four segments
that each start from power-up, which the model's one run does not, but each segment's pre-roll covers the
start. A quarter of an LSB of offset or 2 % of gain moves this 64-sample record by up to 3 dB even for an
ideal quantiser (59.3 to 62.9 dB over offsets of 0 to 0.5 LSB and gains of 1.0 and 1.018 codes per LSB), so
the two sides agree only where the model has the channels' own offset and gain, and adc_sine prints both
from each channel's own sine fit.
