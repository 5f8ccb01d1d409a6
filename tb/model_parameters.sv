`timescale 1ns / 1ps
// Parameter file reader of the real-number model: prints what it read.
module model_parameters;

  logic CK = 1'b0;
  logic EN = 1'b0;
  wire [9:0] DA, DB;
  wire DONEA, DONEB, PHA;

  begtwin_model model (
      .CK, .EN, .CAL(1'b0), .POL(1'b1), .CA(4'b0111), .FA(8'hff), .CB(4'b1000), .FB(8'h00),
      .DA, .DONEA, .DB, .DONEB, .PHA
  );

  initial begin
    #1;
    $display("vref = %0.3f", model.vref);
    $display("conversion_ns = %0.3f", model.conversion_ns);
    $display("noise_mv = %0.3f", model.noise_mv);
    $display("noise_on = %0d", model.noise_on);
    $display("crossing_pos_ps = %0.3f", model.crossing_pos_ps);
    $display("crossing_neg_ps = %0.3f", model.crossing_neg_ps);
    $display("coarse_ps_2 = %0.3f", model.coarse_ps[2]);
    $display("coarse_ps_3 = %0.3f", model.coarse_ps[3]);
    $display("fine_ps_8 = %0.3f", model.fine_ps[8]);
    $display("weight_a_8 = %0.3f", model.weight_a[8]);
    $display("weight_b_8 = %0.3f", model.weight_b[8]);
    $finish;
  end

endmodule
