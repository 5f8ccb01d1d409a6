`timescale 1ns / 1ps
// Skew calibration engine and output path of begtwin.
module begtwin_ctrl (
    input  logic        CK,
    input  logic        EN,       // asynchronous wake, low holds everything in reset
    input  logic [9:0]  DA,
    input  logic        DONEA,
    input  logic [9:0]  DB,
    input  logic        DONEB,
    input  logic        PHA,
    output logic        CAL,
    output logic        POL,
    output logic [3:0]  CB,
    output logic [7:0]  FB,
    output logic [11:0] DOUT,     // code in quarter LSB
    output logic        DVALID,
    output logic        CALDONE
);

  localparam int DISCARDS = 2;
  localparam int SLOTS = DISCARDS + 16;
  localparam int COARSE_ITERATIONS = 4;
  localparam int ITERATIONS = 12;
  localparam int OFFSET_FIRST = ITERATIONS - 4;
  localparam logic [12:0] FULL_SCALE = 13'd4092;  // 1023 in quarter LSB

  // RESET SYNCHRONISER
  logic [1:0] wake;
  logic reset_n;

  always_ff @(posedge CK or negedge EN)
    if (!EN) wake <= 2'b00;
    else wake <= {wake[0], 1'b1};

  assign reset_n = wake[1];

  // CAPTURE
  // PHA names the channel that tracks from this rising edge, and its code has been complete since its DONE.
  logic capture;
  logic [9:0] code;

  assign capture = PHA ? DONEA : DONEB;
  assign code = PHA ? DA : DB;

  // CALIBRATION OPERAND
  // The engine's operand is held at zero once CALDONE is set, so that its sums and comparisons stop following
  // the codes that the output path still takes on every capture.
  logic [9:0] operand;
  logic signed [10:0] term;

  assign operand = CALDONE ? 10'd0 : code;
  assign term = PHA ? $signed({1'b0, operand}) : -$signed({1'b0, operand});

  // ENGINE CLOCK GATE
  // The kit's latch-based gate is placed by hand so that the flow keeps it and the engine stays idle after
  // calibration.
  logic engine_clock;
  logic engine_enable;

  assign engine_enable = !CALDONE;

  sg13g2_lgcp_1 engine_gate (
      .CLK (CK),
      .GATE(engine_enable),
      .GCLK(engine_clock)
  );

  // ENGINE
  logic [1:0] first_codes;
  logic [4:0] slot;
  logic [3:0] iteration;
  logic signed [13:0] sum_pos;     // S+, sum of DA - DB with POL high
  logic signed [13:0] sum_neg;     // S-, the same with POL low
  logic signed [17:0] offset_sum;  // S+ plus S- of the last four iterations
  logic signed [12:0] correction;  // offset difference in quarter LSB, added to B

  logic last_slot;
  logic signed [13:0] sum_neg_final;
  logic signed [14:0] skew_base;   // S+ less S- before this capture
  logic b_early;
  logic signed [17:0] offset_base; // offset sum, S+ and S- before this capture
  logic signed [17:0] offset_sum_final;
  logic signed [17:0] correction_sum;
  logic [3:0] trial;

  assign last_slot = slot == 5'(SLOTS - 1);
  assign trial = 4'b1000 >> iteration[1:0];

  // The code arrives late in the period, so the registered sums are added first and the code's term enters
  // each result through one last adder or comparison. No sum can wrap, since eight pairs of codes stay
  // within 8184.
  assign sum_neg_final = sum_neg + 14'(term);
  assign skew_base = 15'(sum_pos) - 15'(sum_neg);
  assign b_early = skew_base > 15'(term);
  assign offset_base = offset_sum + 18'(sum_pos) + 18'(sum_neg);
  assign offset_sum_final = offset_base + 18'(term);
  assign correction_sum = (offset_base + 18'sd8) + 18'(term);

  always_ff @(posedge engine_clock or negedge reset_n)
    if (!reset_n) begin
      CAL <= 1'b0;
      POL <= 1'b1;
      CB <= 4'b1000;
      FB <= 8'h00;
      CALDONE <= 1'b0;
      first_codes <= '0;
      slot <= '0;
      iteration <= '0;
      sum_pos <= '0;
      sum_neg <= '0;
      offset_sum <= '0;
      correction <= '0;
    end else if (capture && !CALDONE) begin

      // first pair of codes with CAL low
      if (!CAL) begin
        first_codes <= first_codes + 2'd1;
        if (first_codes == 2'd1) begin
          CAL <= 1'b1;
          slot <= '0;
        end

      // discards after a change of POL or codes
      end else if (slot < 5'(DISCARDS)) begin
        slot <= slot + 5'd1;
        if (slot == 5'd0) begin
          if (POL) sum_pos <= '0;
          else sum_neg <= '0;
        end

      // sums
      end else if (!last_slot) begin
        slot <= slot + 5'd1;
        if (POL) sum_pos <= sum_pos + 14'(term);
        else sum_neg <= sum_neg_final;

      // end of the positive half
      end else if (POL) begin
        sum_pos <= sum_pos + 14'(term);
        POL <= 1'b0;
        slot <= '0;

      // end of an iteration
      end else begin
        sum_neg <= sum_neg_final;
        POL <= 1'b1;
        slot <= '0;
        iteration <= iteration + 4'd1;

        if (iteration < 4'(COARSE_ITERATIONS)) begin
          if (iteration == 4'(COARSE_ITERATIONS - 1)) begin
            CB <= b_early ? CB : CB & ~trial;
            FB <= 8'h0f;
          end else begin
            CB <= (b_early ? CB : CB & ~trial) | (trial >> 1);
          end
        end else begin
          FB <= b_early ? {FB[6:0], 1'b1} : {1'b0, FB[7:1]};
        end

        if (iteration >= 4'(OFFSET_FIRST)) offset_sum <= offset_sum_final;

        if (iteration == 4'(ITERATIONS - 1)) begin
          CAL <= 1'b0;
          CALDONE <= 1'b1;
          correction <= 13'(correction_sum >>> 4);
        end
      end
    end

  // OUTPUT PATH
  // B's code is moved by the correction, and both channels are clipped to the range they share, so an
  // over-range input clips alike in both and never wraps.
  logic signed [13:0] word;
  logic signed [13:0] low;
  logic signed [13:0] high;
  logic signed [13:0] clipped;
  logic flushed;  // the last calibration sample has been captured

  assign word = $signed({2'b00, code, 2'b00}) + (PHA ? 14'sd0 : 14'(correction));
  assign low = correction > 0 ? 14'(correction) : 14'sd0;
  assign high = correction < 0 ? 14'(FULL_SCALE) + 14'(correction) : 14'(FULL_SCALE);
  assign clipped = word < low ? low : word > high ? high : word;

  // The first capture after CAL falls is the last calibration sample, so DVALID waits for the second.
  always_ff @(posedge CK or negedge reset_n)
    if (!reset_n) begin
      DOUT <= '0;
      DVALID <= 1'b0;
      flushed <= 1'b0;
    end else if (capture) begin
      DOUT <= clipped[11:0];
      DVALID <= flushed;
      if (CALDONE) flushed <= 1'b1;
    end else begin
      DVALID <= 1'b0;
    end

endmodule
