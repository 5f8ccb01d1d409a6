`timescale 1ns / 1ps
// Workload of the routed begtwin_ctrl after calibration, dumped as a VCD for its power.
module engine_idle;

  localparam int WINDOW = 400;          // CK periods dumped after CALDONE, 10 us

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

  // WINDOW MONITOR
  // The clock gate's output is named by its instance, which the flow keeps from the RTL.
  logic dumping = 1'b0;
  integer gated_edges = 0;
  integer invalid_words = 0;
  integer word_changes = 0;
  logic [11:0] last_word;

  always @(posedge dut.engine_gate.GCLK) if (dumping) gated_edges += 1;

  always @(negedge CK)
    if (dumping) begin
      if (DVALID !== 1'b1 || $isunknown(DOUT)) invalid_words += 1;
      if (DOUT !== last_word) word_changes += 1;
      last_word = DOUT;
    end

  // RUN
  // A near full-scale sine at the specification's test frequency, so that both channels' codes move on
  // every conversion. Skew and offsets are set so that the search and the correction end away from reset.
  string vcd;
  real window_start;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "engine idle: no +vcd=FILE");
    model.noise_on = 1;
    model.seed = 1;
    model.skew_ps = 12.0;
    model.offset_a_cal_mv = 2.0;
    model.offset_b_cal_mv = -2.0;
    model.offset_a_signal_mv = 2.0;
    model.offset_b_signal_mv = -2.0;
    model.input_dc_v = 0.0;
    model.input_amplitude_v = 0.85;
    model.input_frequency_mhz = 9.404;

    repeat (3) @(posedge CK);
    #3 EN = 1'b1;
    fork : wait_done
      @(posedge CALDONE) disable wait_done;
      begin
        #20000;
        $fatal(1, "engine idle: no CALDONE within 20 us");
      end
    join
    $display("caldone_ns = %0.1f", $realtime);

    // first valid words
    repeat (16) @(posedge CK);
    @(negedge CK);
    last_word = DOUT;
    $dumpfile(vcd);
    $dumpvars(0, dut);
    dumping = 1'b1;
    window_start = $realtime;
    repeat (WINDOW) @(negedge CK);
    dumping = 1'b0;
    $dumpflush;

    $display("window_ns = %0.1f", $realtime - window_start);
    $display("gated_edges = %0d", gated_edges);
    $display("invalid_words = %0d", invalid_words);
    $display("word_changes = %0d", word_changes);
    $finish;
  end

endmodule
