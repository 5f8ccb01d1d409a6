# begtwin_ctrl

begtwin_ctrl is the calibration engine and output path, written in SystemVerilog, to be hardened on
sg13g2_stdcell. The RTL is rtl/begtwin_ctrl.sv, and engine_bench checks the rules below around the
real-number model (doc/notes/engine.md). `make engine-flow` hardens it with the stock OpenROAD flow, and the
rows engine_setup_slack, engine_hold_slack and engine_route_violations judge the routed layout.

## Ports

| Port | Direction | Description |
|---|---|---|
| CK, EN | in | master clock and wake, EN low also resets the engine |
| DA[9:0], DONEA, DB[9:0], DONEB, PHA | in | core outputs |
| CAL, POL | out | calibration path and polarity |
| CB[3:0], FB[7:0] | out | channel B delay codes |
| DOUT[11:0], DVALID, CALDONE | out | 10-bit code with two fractional bits, at 40 MS/s |

## Sequence

- A code is captured on the CK rising edge that starts its channel's next track phase, two CK rising edges
  after its sample.
- CAL rises only after the first pair of codes is out.
- Each iteration takes 16 alternating conversions with POL positive and 16 with POL negative, after one
  discarded pair at each polarity change. The discard is counted from the capture latency.
- The coarse search runs with FB at zero. Four iterations binary-search CB from 1000 and keep a trial bit only
  while B is still early. FB is then set to four units and eight iterations step it by one unit.
- The offset correction is the mean of S+ plus S- over the last four iterations, rounded to a quarter LSB.
- Both channels saturate to the common range from max(0, c) to min(1023, 1023 + c), so DOUT never wraps.
- DVALID rises with the first captured code whose sample was taken after CAL fell, which is the second capture
  after that edge. The last calibration sample is never marked valid, and engine_bench checks the first valid
  word against the input.
