`timescale 1ns / 1ps
// Reset test of begtwin_ctrl: every output must be known while EN is low and after it rises.
module engine_reset;

  logic CK = 1'b0;
  logic EN = 1'b0;
  logic [9:0] DA = 'x;
  logic [9:0] DB = 'x;
  logic DONEA = 1'b0;
  logic DONEB = 1'b0;
  logic PHA = 1'b0;
  wire CAL, POL, DVALID, CALDONE;
  wire [3:0] CB;
  wire [7:0] FB;
  wire [11:0] DOUT;

  begtwin_ctrl dut (
      .CK, .EN, .DA, .DONEA, .DB, .DONEB, .PHA,
      .CAL, .POL, .CB, .FB, .DOUT, .DVALID, .CALDONE
  );

  always #12.5 CK = !CK;

  // The core holds DONE low and its codes unknown until its first conversion, and the engine must not
  // pass them on.
  logic unknown[0:6];
  integer count;

  task automatic look();
    if ($isunknown(CAL)) unknown[0] = 1'b1;
    if ($isunknown(POL)) unknown[1] = 1'b1;
    if ($isunknown(CB)) unknown[2] = 1'b1;
    if ($isunknown(FB)) unknown[3] = 1'b1;
    if ($isunknown(DOUT)) unknown[4] = 1'b1;
    if ($isunknown(DVALID)) unknown[5] = 1'b1;
    if ($isunknown(CALDONE)) unknown[6] = 1'b1;
  endtask

  initial begin
    foreach (unknown[index]) unknown[index] = 1'b0;

    // asleep
    repeat (3) @(negedge CK);
    look();

    // awake, before the first code
    #3 EN = 1'b1;
    repeat (4) begin
      @(negedge CK);
      look();
      PHA = !PHA;
    end

    count = 0;
    if (unknown[0]) $display("unknown: CAL");
    if (unknown[1]) $display("unknown: POL");
    if (unknown[2]) $display("unknown: CB");
    if (unknown[3]) $display("unknown: FB");
    if (unknown[4]) $display("unknown: DOUT");
    if (unknown[5]) $display("unknown: DVALID");
    if (unknown[6]) $display("unknown: CALDONE");
    foreach (unknown[index]) count += unknown[index];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
