# Real-number model

The model is a real-number SystemVerilog description of the two channels that runs with begtwin_ctrl in
Icarus Verilog (model/begtwin_model.sv). It runs with the engine in engine_bench on defaults typed from the
typical figures of the README, and reads a parameter file in their place (doc/notes/engine.md). The command
bench that writes that file from block simulations is not built yet, so the model rows stand in
signoff/pending. Its second half is built: `python3 -m begtwin.modelrun --parameters FILE --dir DIR [--sample]`
runs the model and the engine on the file and prints the model rows' figures (doc/notes/engine.md). This note
fixes how the model must take its parameters.

- Every parameter comes from a block simulation at the same corner in the same CI run: offset, gain, CDAC
  weights, DCDL delay against code, the calibration edge's position and slope (cal_probe) and comparator noise.
- Gain mismatch comes from the fixed-seed mismatch run.
- Each channel's offset is taken at two common modes: VDD/2, where the calibration edge crosses, and 0.5 V,
  where the signal sits. The model calibrates with the VDD/2 value and judges model_offset_residual with the
  0.5 V value, because one offset per channel would hide the difference between the two.
- The calibration sweep covers initial skew from -30 to +30 ps in 0.25 ps steps at offset differences of
  -10, 0 and +10 mV. The initial skew moves A's sampling instant as well as B's, so a clipped A sample shows
  up in the sweep.
- model_sndr64 runs with the comparator noise off, since the transistor run has none, and with the CDAC
  weights of the cdac bench. The 4096-point rows keep the noise.
