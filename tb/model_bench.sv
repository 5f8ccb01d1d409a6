`timescale 1ns / 1ps
// Figures testbench of begtwin_ctrl and the real-number model: calibration sweep and sine records.
module model_bench;

  logic CK = 1'b0;
  logic EN = 1'b0;
  logic engine_drives = 1'b1;           // low: the model sees CAL low, POL high, CB 1000 and FB zero
  wire [9:0] DA, DB;
  wire DONEA, DONEB, PHA;
  wire CAL, POL, DVALID, CALDONE;
  wire [3:0] CB;
  wire [7:0] FB;
  wire [11:0] DOUT;

  begtwin_model model (
      .CK, .EN, .CAL(engine_drives ? CAL : 1'b0), .POL(engine_drives ? POL : 1'b1), .CA(4'b0111), .FA(8'hff),
      .CB(engine_drives ? CB : 4'b1000), .FB(engine_drives ? FB : 8'h00),
      .DA, .DONEA, .DB, .DONEB, .PHA
  );

  begtwin_ctrl dut (
      .CK, .EN(EN && engine_drives), .DA, .DONEA, .DB, .DONEB, .PHA,
      .CAL, .POL, .CB, .FB, .DOUT, .DVALID, .CALDONE
  );

  always #12.5 CK = !CK;

  // SETTINGS
  real record_mhz, record_dbfs, short_mhz, short_dbfs;
  integer record_length, short_length, short_skip;
  real sweep_limit_ps, sweep_step_ps, offset_limit_mv, offset_step_mv;

  task automatic require_real(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model bench: +%0s is missing", name);
  endtask

  task automatic require_integer(input string name, output integer value);
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model bench: +%0s is missing", name);
  endtask

  // FILE'S OWN VALUES
  // Read after the model has taken its parameter file at time zero.
  real own_skew_ps;
  real own_offset_a_signal_mv, own_offset_b_signal_mv, own_offset_a_cal_mv, own_offset_b_cal_mv;
  integer own_seed;

  task automatic set_offsets(input real difference_mv);
    model.offset_a_signal_mv = own_offset_a_signal_mv + difference_mv / 2.0;
    model.offset_b_signal_mv = own_offset_b_signal_mv - difference_mv / 2.0;
    model.offset_a_cal_mv = own_offset_a_cal_mv + difference_mv / 2.0;
    model.offset_b_cal_mv = own_offset_b_cal_mv - difference_mv / 2.0;
  endtask

  // CONVERSIONS UNDER CAL
  integer cal_conversions[0:1];

  always @(posedge DONEA) if (model.record_cal[0]) cal_conversions[0] += 1;
  always @(posedge DONEB) if (model.record_cal[1]) cal_conversions[1] += 1;

  // CONVERGENCE TRACE
  // One line when CAL rises and one after every iteration, with B's codes and the skew that they leave.
  integer trace_file = 0;
  integer trace_run, trace_iteration;
  logic previous_cal = 1'b0;
  logic previous_pol = 1'b1;

  always @(negedge CK) begin
    if (trace_file != 0 && EN && engine_drives) begin
      if (CAL && !previous_cal) trace_iteration = 0;
      if ((CAL && !previous_cal) || (previous_cal && !previous_pol && (POL || !CAL))) begin
        $fdisplay(trace_file, "%0d %0d %0d %0d %0.4f", trace_run, trace_iteration, CB, $countones(FB),
                  model.skew_now_ps());
        trace_iteration += 1;
      end
    end
    previous_cal = CAL;
    previous_pol = POL;
  end

  // WAKE-UP
  task automatic sleep();
    EN = 1'b0;
    repeat (4) @(posedge CK);
    #3;
    cal_conversions[0] = 0;
    cal_conversions[1] = 0;
  endtask

  // EN steps through the CK period with the seed, as in engine_bench, so the engine's synchroniser sees
  // every phase against the core's.
  task automatic wake(input integer seed);
    model.seed = seed;
    #(22.2 - 1.9 * (((seed % 12) + 12) % 12)) EN = 1'b1;
  endtask

  task automatic calibrate(input real skew_ps, input real difference_mv, input integer seed);
    sleep();
    engine_drives = 1'b1;
    model.skew_ps = skew_ps;
    set_offsets(difference_mv);
    model.input_dc_v = 0.5;
    model.input_amplitude_v = 0.0;
    wake(seed);
    fork : wait_done
      @(posedge CALDONE) disable wait_done;
      begin
        #20000;
        $fatal(1, "model bench: no CALDONE within 20 us at skew %0.2f ps, offset difference %0.1f mV",
               skew_ps, difference_mv);
      end
    join
  endtask

  // SINE RECORDS
  // Words are written as the engine delivers them, one a line with the channel that converted it (0 is A).
  task automatic sine(input real frequency_mhz, input real amplitude_v);
    model.input_dc_v = 0.0;
    model.input_amplitude_v = amplitude_v;
    model.input_frequency_mhz = frequency_mhz;
    model.input_phase_rad = 0.0;
  endtask

  task automatic calibrated_record(input string path, input integer length);
    integer file, words;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model bench: cannot write %0s", path);
    $fdisplay(file, "# channel word, DOUT after calibration");
    repeat (8) @(negedge CK);
    words = 0;
    while (words < length) begin
      @(negedge CK);
      if (!DVALID) $fatal(1, "model bench: DVALID low during the record %0s", path);
      $fdisplay(file, "%0d %0d", PHA ? 0 : 1, DOUT);
      words += 1;
    end
    $fclose(file);
  endtask

  // With the engine held off, each code is taken on the CK rising edge where the engine would capture it,
  // and written in quarter LSB as the output path gives it with no correction.
  task automatic uncalibrated_record(input string path, input integer skip, input integer length);
    integer file, captures;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model bench: cannot write %0s", path);
    $fdisplay(file, "# channel word, CB 1000 and FB zero, no correction");
    captures = 0;
    while (captures < skip + length) begin
      @(posedge CK);
      if (!(PHA ? DONEA : DONEB)) continue;
      if (captures >= skip) $fdisplay(file, "%0d %0d", PHA ? 0 : 1, 4 * (PHA ? DA : DB));
      captures += 1;
    end
    $fclose(file);
  endtask

  task automatic record_pair(input string name, input real skew_ps, input real difference_mv);
    calibrate(skew_ps, difference_mv, own_seed);
    sine(record_mhz, model.vref * 10.0 ** (record_dbfs / 20.0));
    calibrated_record({name, "_cal.txt"}, record_length);

    sleep();
    engine_drives = 1'b0;
    model.skew_ps = skew_ps;
    set_offsets(difference_mv);
    wake(own_seed);
    uncalibrated_record({name, "_uncal.txt"}, 8, record_length);
  endtask

  // One code at the comparator input, VREF times the mean unit over the top plate's whole capacitance. The
  // dummy's share (comparator, sampler, routes) shrinks it below 2 VREF / 1024, so an offset in millivolts is
  // that many more codes than the nominal LSB gives.
  function automatic real code_step_mv(input integer channel);
    real switched, total;
    integer index;
    switched = 0.0;
    for (index = 0; index < 9; index++) switched += channel == 0 ? model.weight_a[index] : model.weight_b[index];
    total = switched + (channel == 0 ? model.dummy_a : model.dummy_b);
    code_step_mv = 1000.0 * model.vref * (switched / 511.0) / total;
  endfunction

  // CALIBRATION SWEEP
  // The initial skew runs 30 ps either way about the corner's own skew at equal codes, so a skew that the
  // clock path builds in moves the whole sweep.
  task automatic sweep();
    integer file, run, skew_index, offset_index, skew_count, offset_count;
    real skew_ps, difference_mv, lsb_a_mv, lsb_b_mv, residual_skew, residual_offset, correction;
    file = $fopen("sweep.txt", "w");
    trace_file = $fopen("convergence.txt", "w");
    if (file == 0 || trace_file == 0) $fatal(1, "model bench: cannot write the sweep files");
    $fdisplay(file, "# run skew_ps offset_difference_mv cb fine_units residual_skew_ps correction_lsb residual_offset_lsb conversions_a conversions_b");
    $fdisplay(trace_file, "# run iteration cb fine_units residual_skew_ps");
    skew_count = $rtoi(2.0 * sweep_limit_ps / sweep_step_ps + 0.5);
    offset_count = $rtoi(2.0 * offset_limit_mv / offset_step_mv + 0.5);
    lsb_a_mv = code_step_mv(0);
    lsb_b_mv = code_step_mv(1);
    run = 0;
    for (offset_index = 0; offset_index <= offset_count; offset_index++) begin
      for (skew_index = 0; skew_index <= skew_count; skew_index++) begin
        run += 1;
        trace_run = run;
        skew_ps = own_skew_ps - sweep_limit_ps + skew_index * sweep_step_ps;
        difference_mv = -offset_limit_mv + offset_index * offset_step_mv;
        calibrate(skew_ps, difference_mv, run);
        repeat (2) @(negedge CK);
        correction = $signed(dut.correction) / 4.0;
        residual_skew = model.skew_now_ps();
        residual_offset = model.offset_a_signal_mv / lsb_a_mv - model.offset_b_signal_mv / lsb_b_mv - correction;
        $fdisplay(file, "%0d %0.2f %0.1f %0d %0d %0.4f %0.2f %0.4f %0d %0d", run, skew_ps, difference_mv, CB,
                  $countones(FB), residual_skew, correction, residual_offset, cal_conversions[0], cal_conversions[1]);
      end
    end
    $fclose(file);
    $fclose(trace_file);
    trace_file = 0;
  endtask

  // SHORT RECORD
  // The 64-sample record of adc_sine: EN at 5 ns, the sine from time zero, no calibration, the first
  // conversions skipped as its pre-roll.
  task automatic short_record();
    engine_drives = 1'b0;
    model.noise_on = 0;
    sine(short_mhz, model.vref * 10.0 ** (short_dbfs / 20.0));
    #(5.0 - $realtime) EN = 1'b1;
    uncalibrated_record("short.txt", short_skip, short_length);
  endtask

  // RUN
  initial begin
    require_real("record_mhz", record_mhz);
    require_real("record_dbfs", record_dbfs);
    require_integer("record_length", record_length);
    #1;
    own_skew_ps = model.skew_ps;
    own_offset_a_signal_mv = model.offset_a_signal_mv;
    own_offset_b_signal_mv = model.offset_b_signal_mv;
    own_offset_a_cal_mv = model.offset_a_cal_mv;
    own_offset_b_cal_mv = model.offset_b_cal_mv;
    own_seed = model.seed;

    if ($test$plusargs("run_short")) begin
      require_real("short_mhz", short_mhz);
      require_real("short_dbfs", short_dbfs);
      require_integer("short_length", short_length);
      require_integer("short_skip", short_skip);
      short_record();
    end

    model.noise_on = 1;
    if ($test$plusargs("run_sweep")) begin
      require_real("sweep_limit_ps", sweep_limit_ps);
      require_real("sweep_step_ps", sweep_step_ps);
      require_real("offset_limit_mv", offset_limit_mv);
      require_real("offset_step_mv", offset_step_mv);
      model.skew_share_a = 0.5;
      sweep();
    end

    record_pair("record", own_skew_ps, 0.0);
    if ($test$plusargs("run_curves")) record_pair("curve", 20.0, 5.0);

    $display("model bench: finished at %0.1f us", $realtime / 1000.0);
    $finish;
  end

endmodule
