`timescale 1ns / 1ps
// Self-checking testbench of begtwin_ctrl around the real-number model.
module engine_bench;

  localparam int HISTORY = 1024;
  localparam int SLOTS = 18;
  localparam int SUMMED = 16;
  localparam real LSB_MV = 1800.0 / 1024.0;

  logic CK = 1'b0;
  logic EN = 1'b0;
  wire [9:0] DA, DB;
  wire DONEA, DONEB, PHA;
  wire CAL, POL, DVALID, CALDONE;
  wire [3:0] CB;
  wire [7:0] FB;
  wire [11:0] DOUT;

  begtwin_model model (
      .CK, .EN, .CAL, .POL, .CA(4'b0111), .FA(8'hff), .CB, .FB,
      .DA, .DONEA, .DB, .DONEB, .PHA
  );

  begtwin_ctrl dut (
      .CK, .EN, .DA, .DONEA, .DB, .DONEB, .PHA,
      .CAL, .POL, .CB, .FB, .DOUT, .DVALID, .CALDONE
  );

  always #12.5 CK = !CK;

  // FAILURES
  integer failures = 0;
  string context_text = "";

  task automatic fail(input string reason);
    $display("failure: %0s: %0s", context_text, reason);
    failures += 1;
  endtask

  // CAPTURE HISTORY OF ONE RUN
  // Each code that the engine takes, with what the model recorded at its sample.
  integer captures;
  integer capture_channel[0:HISTORY-1];     // 0 is A
  integer capture_code[0:HISTORY-1];
  logic capture_cal[0:HISTORY-1];
  logic capture_pol[0:HISTORY-1];
  logic [3:0] capture_cb[0:HISTORY-1];
  logic [7:0] capture_fb[0:HISTORY-1];
  real capture_input_v[0:HISTORY-1];
  logic captured_now;

  always @(posedge CK) begin : record_capture
    integer channel;
    captured_now = EN && (PHA ? DONEA : DONEB);
    if (captured_now && captures < HISTORY) begin
      channel = PHA ? 0 : 1;
      capture_channel[captures] = channel;
      capture_code[captures] = model.record_code[channel];
      capture_cal[captures] = model.record_cal[channel];
      capture_pol[captures] = model.record_pol[channel];
      capture_cb[captures] = model.record_cb[channel];
      capture_fb[captures] = model.record_fb[channel];
      capture_input_v[captures] = model.record_input_v[channel];
      captures += 1;
    end
  end

  // CONVERSIONS UNDER CAL
  integer cal_conversions[0:1];

  always @(posedge DONEA) if (model.record_cal[0]) cal_conversions[0] += 1;
  always @(posedge DONEB) if (model.record_cal[1]) cal_conversions[1] += 1;

  // SEQUENCE MONITOR
  // Settings are compared on the falling edge, after the engine has moved on the rising one, so the last
  // entry of the history is the capture of that rising edge.
  logic previous_cal, previous_pol, previous_done;
  logic [3:0] previous_cb;
  logic [7:0] previous_fb;
  integer change_capture;
  integer iteration;
  integer sum_pos, sum_neg;
  integer offset_total;
  integer bench_correction;
  logic correction_known;
  logic cal_seen;

  // Sum of DA - DB over the 16 captures that end with the latest, all of which must be samples taken under
  // the setting that has just ended.
  task automatic check_half(input logic pol, input logic [3:0] cb, input logic [7:0] fb, output integer sum);
    integer index, first, a_count;
    sum = 0;
    a_count = 0;
    if (captures - change_capture != SLOTS)
      fail($sformatf("%0d captures between changes of POL or codes, %0d expected", captures - change_capture, SLOTS));
    first = captures - SUMMED;
    for (index = first; index < captures; index++) begin
      if (index < 0) continue;
      if (!capture_cal[index] || capture_pol[index] !== pol || capture_cb[index] !== cb || capture_fb[index] !== fb)
        fail($sformatf("capture %0d in the sums was sampled with CAL %b POL %b CB %b FB %b, not POL %b CB %b FB %b",
                       index, capture_cal[index], capture_pol[index], capture_cb[index], capture_fb[index], pol, cb, fb));
      if (capture_channel[index] == 0) begin
        sum += capture_code[index];
        a_count += 1;
      end else sum -= capture_code[index];
    end
    if (a_count != SUMMED / 2)
      fail($sformatf("%0d codes of A among the 16 summed", a_count));
  endtask

  always @(negedge CK) begin : sequence_monitor
    integer early;
    logic [3:0] trial, expected_cb;
    logic [7:0] expected_fb;
    if (EN && {CAL, POL, CB, FB, CALDONE} !== {previous_cal, previous_pol, previous_cb, previous_fb, previous_done}) begin

      // changes after the end
      if (previous_done) begin
        fail("an output of the engine changed after CALDONE");

      // start
      end else if (CAL && !previous_cal) begin
        if (cal_seen) fail("CAL rose a second time");
        cal_seen = 1'b1;
        if (captures < 2 || capture_channel[captures-1] == capture_channel[captures-2])
          fail($sformatf("CAL rose after %0d captures, before a pair of codes was out", captures));
        else if (capture_cal[captures-1] || capture_cal[captures-2])
          fail("the first pair of codes was not sampled with CAL low");
        if (!POL || CB !== 4'b1000 || FB !== 8'h00 || CALDONE)
          fail($sformatf("the search started at POL %b CB %b FB %b, not POL 1 CB 1000 FB 00", POL, CB, FB));
        change_capture = captures;
        iteration = 0;
        offset_total = 0;

      // end of the positive half
      end else if (previous_cal && previous_pol && !POL && CAL) begin
        check_half(1'b1, previous_cb, previous_fb, sum_pos);
        if (dut.sum_pos !== 14'(sum_pos))
          fail($sformatf("engine S+ %0d, bench %0d", dut.sum_pos, sum_pos));
        if (CB !== previous_cb || FB !== previous_fb)
          fail("CB or FB changed together with POL inside an iteration");
        change_capture = captures;

      // end of an iteration
      end else if (previous_cal && !previous_pol && (POL || !CAL)) begin
        check_half(1'b0, previous_cb, previous_fb, sum_neg);
        if (dut.sum_neg !== 14'(sum_neg))
          fail($sformatf("engine S- %0d, bench %0d", dut.sum_neg, sum_neg));
        early = sum_pos - sum_neg > 0;
        trial = 4'b1000 >> iteration;
        expected_cb = previous_cb;
        expected_fb = previous_fb;
        if (iteration == 0 && (previous_cb !== 4'b1000 || previous_fb !== 8'h00))
          fail($sformatf("first iteration measured at CB %b FB %b", previous_cb, previous_fb));
        if (iteration < 4) begin
          if (!early) expected_cb = expected_cb & ~trial;
          if (iteration < 3) expected_cb = expected_cb | (trial >> 1);
          else expected_fb = 8'h0f;
        end else if (early) expected_fb = {previous_fb[6:0], 1'b1};
        else expected_fb = {1'b0, previous_fb[7:1]};
        if (iteration >= 8) offset_total += sum_pos + sum_neg;
        if (iteration < 11) begin
          if (!CAL || !POL || CALDONE)
            fail($sformatf("iteration %0d ended with CAL %b POL %b CALDONE %b", iteration, CAL, POL, CALDONE));
        end else begin
          if (CAL || !CALDONE)
            fail($sformatf("the last iteration ended with CAL %b CALDONE %b", CAL, CALDONE));
          bench_correction = (offset_total + 8) >>> 4;
          correction_known = 1'b1;
        end
        if (CB !== expected_cb || FB !== expected_fb)
          fail($sformatf("after iteration %0d (S+ %0d, S- %0d) CB %b FB %b, expected CB %b FB %b",
                         iteration, sum_pos, sum_neg, CB, FB, expected_cb, expected_fb));
        iteration += 1;
        change_capture = captures;

      end else begin
        fail($sformatf("unexpected change to CAL %b POL %b CB %b FB %b CALDONE %b from CAL %b POL %b CB %b FB %b",
                       CAL, POL, CB, FB, CALDONE, previous_cal, previous_pol, previous_cb, previous_fb));
      end
    end

    if (EN && CAL && captures - change_capture > SLOTS && captures - change_capture <= SLOTS + 1)
      fail($sformatf("no change of POL or codes after %0d captures", captures - change_capture));

    previous_cal = CAL;
    previous_pol = POL;
    previous_cb = CB;
    previous_fb = FB;
    previous_done = CALDONE;
  end

  // OUTPUT MONITOR
  integer first_valid;
  integer last_cal_capture;
  integer valid_words;

  function automatic integer expected_word(input integer channel, input integer code, input integer correction);
    integer word, low, high;
    word = 4 * code + (channel == 1 ? correction : 0);
    low = correction > 0 ? correction : 0;
    high = correction < 0 ? 4092 + correction : 4092;
    if (word < low) word = low;
    if (word > high) word = high;
    expected_word = word;
  endfunction

  always @(negedge CK) begin : output_monitor
    integer last, expected;
    real ideal;
    last = captures - 1;
    if (EN && last >= 0 && capture_cal[last]) last_cal_capture = last;
    if (EN && DVALID) begin
      if (!correction_known) fail("DVALID high before the calibration ended");
      else if (capture_cal[last]) fail($sformatf("DVALID marks capture %0d, a calibration sample", last));
      else begin
        if (first_valid < 0) begin
          first_valid = last;
          if (last != last_cal_capture + 1)
            fail($sformatf("first valid word is capture %0d, the first sample after CAL fell is capture %0d",
                           last, last_cal_capture + 1));
          // The correction references B to A, so the word follows A's offset. Comparator noise moves a single
          // word by more than one LSB now and then, so it is held within 2 LSB, as the first code after wake-up is.
          ideal = (capture_input_v[last] * 1000.0 + model.offset_a_signal_mv) / LSB_MV + 511.5;
          if ($abs(DOUT / 4.0 - ideal) > 2.0)
            fail($sformatf("first valid word %0.2f LSB against %0.2f LSB for the input %0.4f V",
                           DOUT / 4.0, ideal, capture_input_v[last]));
        end
        expected = expected_word(capture_channel[last], capture_code[last], bench_correction);
        if (DOUT !== 12'(expected))
          fail($sformatf("DOUT %0d for %0s code %0d with correction %0d, expected %0d",
                         DOUT, capture_channel[last] == 0 ? "A" : "B", capture_code[last], bench_correction, expected));
        valid_words += 1;
      end
    end else if (EN && first_valid >= 0 && captured_now) begin
      fail($sformatf("DVALID low for capture %0d after the first valid word", last));
    end
  end

  // ENGINE CLOCK
  integer gated_edges;

  always @(posedge dut.engine_clock) if (CALDONE) gated_edges += 1;

  // RUN
  task automatic sleep();
    EN = 1'b0;
    repeat (4) @(posedge CK);
    #3;
    captures = 0;
    change_capture = 0;
    iteration = 0;
    sum_pos = 0;
    sum_neg = 0;
    offset_total = 0;
    bench_correction = 0;
    correction_known = 1'b0;
    cal_seen = 1'b0;
    first_valid = -1;
    last_cal_capture = -1;
    valid_words = 0;
    gated_edges = 0;
    cal_conversions[0] = 0;
    cal_conversions[1] = 0;
    previous_cal = 1'b0;
    previous_pol = 1'b1;
    previous_cb = 4'b1000;
    previous_fb = 8'h00;
    previous_done = 1'b0;
  endtask

  real wake_time, cal_time_ns;

  task automatic calibrate(input real skew_ps, input real offset_difference_mv, input integer seed);
    sleep();
    model.skew_ps = skew_ps;
    model.offset_a_cal_mv = offset_difference_mv / 2.0;
    model.offset_b_cal_mv = -offset_difference_mv / 2.0;
    model.offset_a_signal_mv = offset_difference_mv / 2.0;
    model.offset_b_signal_mv = -offset_difference_mv / 2.0;
    model.seed = seed;
    model.input_dc_v = 0.5;
    model.input_amplitude_v = 0.0;
    context_text = $sformatf("skew %0.2f ps, offset difference %0.1f mV", skew_ps, offset_difference_mv);
    // EN steps through the CK period from run to run. At 0.2 ns after a rising edge the core's synchroniser
    // still takes it on that edge and the engine's does not, so the engine misses the core's first code.
    #(22.2 - 1.9 * (seed % 12)) EN = 1'b1;
    wake_time = $realtime;
    fork : wait_done
      @(posedge CALDONE) disable wait_done;
      begin
        #20000;
        fail("no CALDONE within 20 us");
        disable wait_done;
      end
    join
    cal_time_ns = $realtime - wake_time;
    repeat (12) @(posedge CK);
    @(negedge CK);
    if (valid_words == 0) fail("no valid word after the calibration");
    if (gated_edges != 0) fail($sformatf("%0d engine clock edges after CALDONE", gated_edges));
  endtask

  // SATURATION
  // The correction is forced to exactly +-5.75 LSB, because a calibration lands on it only by chance.
  logic [12:0] forced_correction;

  task automatic check_saturation(input integer correction, input real input_v, input string order);
    integer expected, words, low, high;
    logic [11:0] word_a, word_b;
    low = correction > 0 ? correction : 0;
    high = correction < 0 ? 4092 + correction : 4092;
    // wait for the output monitor of this falling edge, which still judges the word of the old correction
    #1;
    forced_correction = 13'(correction);
    force dut.correction = forced_correction;
    bench_correction = correction;
    model.input_dc_v = input_v;
    repeat (6) @(posedge CK);
    words = 0;
    repeat (8) begin
      @(negedge CK);
      if (!DVALID) continue;
      expected = input_v > 0 ? high : low;
      if (capture_code[captures-1] != (input_v > 0 ? 1023 : 0))
        fail($sformatf("code %0d at %0.2f V, not at the end of the range", capture_code[captures-1], input_v));
      if (DOUT !== 12'(expected))
        fail($sformatf("%0s: DOUT %0d for %0s at code %0d with correction %0d quarter LSB, expected %0d",
                       order, DOUT, capture_channel[captures-1] == 0 ? "A" : "B", capture_code[captures-1],
                       correction, expected));
      if (capture_channel[captures-1] == 0) word_a = DOUT;
      else word_b = DOUT;
      words += 1;
    end
    if (words != 8) fail($sformatf("%0s: %0d valid words of 8", order, words));
    if (word_a !== word_b) fail($sformatf("%0s: A gives %0d and B %0d at the same end of the range", order, word_a, word_b));
    release dut.correction;
  endtask

  // SKEW SWEEP
  real worst_skew_ps, worst_offset_lsb, skew_ps, offset_mv, residual_skew, residual_offset;
  real worst_cal_time_ns, skew_step_ps;
  integer worst_conversions, run;

  initial begin
    model.noise_on = 1;
    if (!$value$plusargs("skew_step_ps=%f", skew_step_ps)) skew_step_ps = 5.0;

    // output path at the ends of the range
    calibrate(0.0, 0.0, 1);
    context_text = "saturation";
    check_saturation(23, 0.95, "c +5.75 LSB, top");
    check_saturation(23, -0.95, "c +5.75 LSB, bottom");
    check_saturation(-23, 0.95, "c -5.75 LSB, top");
    check_saturation(-23, -0.95, "c -5.75 LSB, bottom");
    check_saturation(-23, -0.95, "c -5.75 LSB, bottom again");
    check_saturation(23, -0.95, "c +5.75 LSB after -5.75, bottom");
    check_saturation(23, 0.95, "c +5.75 LSB after -5.75, top");

    // calibration over skew and offset difference
    worst_skew_ps = 0.0;
    worst_offset_lsb = 0.0;
    worst_conversions = 0;
    worst_cal_time_ns = 0.0;
    run = 0;
    for (offset_mv = -10.0; offset_mv <= 10.5; offset_mv += 10.0) begin
      for (skew_ps = -30.0; skew_ps <= 30.0 + skew_step_ps / 10.0; skew_ps += skew_step_ps) begin
        run += 1;
        calibrate(skew_ps, offset_mv, run);
        residual_skew = model.skew_now_ps();
        residual_offset = (model.offset_a_signal_mv - model.offset_b_signal_mv) / LSB_MV - bench_correction / 4.0;
        $display("run %0d: skew %6.2f ps, offset difference %5.1f mV: CB %b FB %b, residual skew %6.3f ps, correction %0.2f LSB, residual offset %6.3f LSB, conversions %0d and %0d, EN to CALDONE %0.1f ns",
                 run, skew_ps, offset_mv, CB, FB, residual_skew, bench_correction / 4.0, residual_offset,
                 cal_conversions[0], cal_conversions[1], cal_time_ns);
        if ($abs(residual_skew) > 2.0) fail($sformatf("residual skew %0.3f ps after calibration", residual_skew));
        if ($abs(residual_offset) > 0.5) fail($sformatf("residual offset %0.3f LSB after calibration", residual_offset));
        if ($abs(residual_skew) > worst_skew_ps) worst_skew_ps = $abs(residual_skew);
        if ($abs(residual_offset) > worst_offset_lsb) worst_offset_lsb = $abs(residual_offset);
        if (cal_time_ns > worst_cal_time_ns) worst_cal_time_ns = cal_time_ns;
        if (cal_conversions[0] > worst_conversions) worst_conversions = cal_conversions[0];
        if (cal_conversions[1] > worst_conversions) worst_conversions = cal_conversions[1];
      end
    end

    $display("residual_skew_ps = %0.3f", worst_skew_ps);
    $display("offset_residual_lsb = %0.3f", worst_offset_lsb);
    $display("cal_conversions = %0d", worst_conversions);
    $display("cal_time_us = %0.3f", worst_cal_time_ns / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
