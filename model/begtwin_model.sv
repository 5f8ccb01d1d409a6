`timescale 1ns / 1ps
// Real-number model of begtwin_core: clock generation, sampling instants and both SAR channels.
module begtwin_model (
    input  logic       CK,
    input  logic       EN,
    input  logic       CAL,
    input  logic       POL,
    input  logic [3:0] CA,
    input  logic [7:0] FA,
    input  logic [3:0] CB,
    input  logic [7:0] FB,
    output wire  [9:0] DA,
    output wire        DONEA,
    output wire  [9:0] DB,
    output wire        DONEB,
    output logic       PHA
);

  // PARAMETERS
  // Defaults are typical figures of the schematic runs in the README, and a file named by
  // +model_parameters=FILE replaces any of them before the first edge.
  real vref = 0.9;
  real cks_delay_ns = 0.397;            // CK falling to CKS falling (clkgen)
  real phase_delay_ns = 0.310;          // CKS falling to the sampling instant at delay code zero
  real conversion_ns = 18.7;            // sampling instant to DONE
  real coarse_ps[0:15];                 // DCDL delay against the coarse code
  real fine_ps[0:8];                    // DCDL delay against the number of fine units
  real weight_a[0:8];                   // switched CDAC weights in units, index 8 is the MSB
  real weight_b[0:8];
  real dummy_a = 1.0;
  real dummy_b = 1.0;
  real gain_a = 1.0;
  real gain_b = 1.0;
  real offset_a_signal_mv = 0.0;        // comparator offset at the 0.5 V signal common mode
  real offset_b_signal_mv = 0.0;
  real offset_a_cal_mv = 0.0;           // the same at VDD/2, where the calibration edge crosses
  real offset_b_cal_mv = 0.0;
  real slope_pos_v_per_ns = 3.21;       // calibration edge at the top plate (cal_probe)
  real slope_neg_v_per_ns = 3.22;
  real crossing_pos_ps = -1.8;          // crossing after B's instant at CB 1000 with no fine unit
  real crossing_neg_ps = 3.5;
  real noise_mv = 0.372;                // comparator noise, rms per decision (.noise estimate)
  integer noise_on = 1;
  integer seed = 1;
  real skew_ps = 0.0;                   // B's instant less A's at equal delay codes
  real skew_share_a = 0.5;              // part of the skew that moves A, the other way

  // INPUT SOURCE
  // The differential input is evaluated at each sampling instant rather than stepped through time.
  real input_dc_v = 0.0;
  real input_amplitude_v = 0.0;
  real input_frequency_mhz = 9.375;
  real input_phase_rad = 0.0;

  localparam real PI = 3.14159265358979;

  initial begin : defaults
    integer index;
    for (index = 0; index < 16; index++) coarse_ps[index] = 5.44 * index;
    for (index = 0; index < 9; index++) fine_ps[index] = 0.777 * index;
    for (index = 0; index < 9; index++) begin
      weight_a[index] = 2.0 ** index;
      weight_b[index] = 2.0 ** index;
    end
  end

  // PARAMETER FILE
  // One line a value: "name value", or "name index value" for the tables. Unknown names stop the run.
  initial begin : parameter_file
    string path;
    integer file, count, index;
    reg [8*256-1:0] line;
    reg [8*64-1:0] name, first, second;
    real value;
    #0;
    if ($value$plusargs("model_parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model parameters: cannot open %0s", path);
      while (!$feof(file)) begin
        line = '0;
        if ($fgets(line, file) == 0) continue;
        name = '0;
        count = $sscanf(line, "%s %s %s", name, first, second);
        if (count <= 0 || first_character(name) == "#") continue;
        if (count == 3 && $sscanf(first, "%d", index) == 1 && $sscanf(second, "%f", value) == 1)
          set_table(name, index, value);
        else if (count == 2 && $sscanf(first, "%f", value) == 1)
          set_scalar(name, value);
        else
          $fatal(1, "model parameters: cannot read line %0s", line);
      end
      $fclose(file);
    end
  end

  // A string read into a vector is right-justified, so its first character is the highest non-zero byte.
  function automatic logic [7:0] first_character(input reg [8*64-1:0] text);
    integer index;
    first_character = 8'h00;
    for (index = 63; index >= 0; index--)
      if (first_character == 8'h00) first_character = text[8*index +: 8];
  endfunction

  task automatic set_table(input reg [8*64-1:0] name, input integer index, input real value);
    if (index < 0 || index > (name == "coarse_ps" ? 15 : 8))
      $fatal(1, "model parameters: index %0d out of range for %0s", index, name);
    case (name)
      "coarse_ps": coarse_ps[index] = value;
      "fine_ps": fine_ps[index] = value;
      "weight_a": weight_a[index] = value;
      "weight_b": weight_b[index] = value;
      default: $fatal(1, "model parameters: unknown table %0s", name);
    endcase
  endtask

  task automatic set_scalar(input reg [8*64-1:0] name, input real value);
    case (name)
      "vref": vref = value;
      "cks_delay_ns": cks_delay_ns = value;
      "phase_delay_ns": phase_delay_ns = value;
      "conversion_ns": conversion_ns = value;
      "dummy_a": dummy_a = value;
      "dummy_b": dummy_b = value;
      "gain_a": gain_a = value;
      "gain_b": gain_b = value;
      "offset_a_signal_mv": offset_a_signal_mv = value;
      "offset_b_signal_mv": offset_b_signal_mv = value;
      "offset_a_cal_mv": offset_a_cal_mv = value;
      "offset_b_cal_mv": offset_b_cal_mv = value;
      "slope_pos_v_per_ns": slope_pos_v_per_ns = value;
      "slope_neg_v_per_ns": slope_neg_v_per_ns = value;
      "crossing_pos_ps": crossing_pos_ps = value;
      "crossing_neg_ps": crossing_neg_ps = value;
      "noise_mv": noise_mv = value;
      "noise_on": noise_on = $rtoi(value);
      "seed": seed = $rtoi(value);
      "skew_ps": skew_ps = value;
      "skew_share_a": skew_share_a = value;
      default: $fatal(1, "model parameters: unknown name %0s", name);
    endcase
  endtask

  // DELAY LINES
  function automatic real delay_ps(input logic [3:0] coarse, input logic [7:0] fine);
    delay_ps = coarse_ps[coarse] + fine_ps[$countones(fine)];
  endfunction

  function automatic real skew_now_ps();
    skew_now_ps = delay_ps(CB, FB) + (1.0 - skew_share_a) * skew_ps - delay_ps(CA, FA) + skew_share_a * skew_ps;
  endfunction

  // CLOCK GENERATION
  // CKS is CK through the common chain. The synchroniser takes EN on the CKS rising edge and the divider
  // toggles on the CKS falling edge, so PHA names the channel that samples on the next falling edge.
  logic cks = 1'b0;
  logic enable_sync = 1'b0;
  logic divider = 1'b0;

  always @(CK) cks <= #(cks_delay_ns) CK;

  always @(posedge cks or negedge EN)
    if (!EN) enable_sync <= 1'b0;
    else enable_sync <= 1'b1;

  always @(negedge cks or negedge EN)
    if (!EN) divider <= 1'b0;
    else if (enable_sync) divider <= !divider;

  assign PHA = divider;

  // SAMPLING
  real edge_time[0:1];
  logic edge_cal[0:1];
  logic edge_pol[0:1];
  logic [3:0] edge_cb[0:1];
  logic [7:0] edge_fb[0:1];

  function automatic real instant_ns(input integer channel);
    real delay;
    if (channel == 0) delay = delay_ps(CA, FA) - skew_share_a * skew_ps;
    else delay = delay_ps(edge_cb[1], edge_fb[1]) + (1.0 - skew_share_a) * skew_ps;
    instant_ns = edge_time[channel] + phase_delay_ns + delay / 1000.0;
  endfunction

  // The calibration edge leaves caldrv on the same CK falling edge, ahead of the chain, and crosses zero at
  // a fixed time against B's nominal instant at its reset code, whatever either channel's code or skew.
  function automatic real input_v(input integer channel, input real instant);
    real crossing, value;
    if (edge_cal[channel]) begin
      crossing = edge_time[channel] + phase_delay_ns + (coarse_ps[8] + fine_ps[0]) / 1000.0;
      if (edge_pol[channel]) value = slope_pos_v_per_ns * (instant - crossing - crossing_pos_ps / 1000.0);
      else value = -slope_neg_v_per_ns * (instant - crossing - crossing_neg_ps / 1000.0);
      if (value > vref) value = vref;
      if (value < -vref) value = -vref;
    end else begin
      value = input_dc_v + input_amplitude_v
            * $sin(2.0 * PI * input_frequency_mhz * 1.0e-3 * instant + input_phase_rad);
    end
    input_v = value;
  endfunction

  // CONVERSION
  // Monotonic switching: the first decision has no capacitor switched, and each later one pulls one weight
  // of the higher side to VSS.
  function automatic logic [9:0] convert(input integer channel, input real held);
    real residue, total, noise;
    integer bit_index, index;
    logic [9:0] code;
    total = channel == 0 ? dummy_a : dummy_b;
    for (index = 0; index < 9; index++) total += channel == 0 ? weight_a[index] : weight_b[index];
    residue = held;
    for (bit_index = 9; bit_index >= 0; bit_index--) begin
      noise = 0.0;
      if (noise_on != 0) noise = noise_mv * 1.0e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
      code[bit_index] = residue + noise > 0.0;
      if (bit_index > 0)
        residue += (code[bit_index] ? -vref : vref)
                 * (channel == 0 ? weight_a[bit_index-1] : weight_b[bit_index-1]) / total;
    end
    convert = code;
  endfunction

  function automatic real held_v(input integer channel, input real input_value);
    real offset_mv;
    if (channel == 0) offset_mv = edge_cal[0] ? offset_a_cal_mv : offset_a_signal_mv;
    else offset_mv = edge_cal[1] ? offset_b_cal_mv : offset_b_signal_mv;
    held_v = (channel == 0 ? gain_a : gain_b) * input_value + offset_mv * 1.0e-3;
  endfunction

  // RECORD OF EACH CHANNEL'S LAST CODE (index 0 is A)
  real record_instant_ns[0:1];
  real record_input_v[0:1];             // differential input at the instant, before gain and offset
  logic record_cal[0:1];
  logic record_pol[0:1];
  logic [3:0] record_cb[0:1];
  logic [7:0] record_fb[0:1];
  logic [9:0] record_code[0:1];
  integer record_count[0:1];

  // CHANNELS
  logic [9:0] code_out[0:1];
  logic done_out[0:1];

  assign DA = code_out[0];
  assign DONEA = done_out[0];
  assign DB = code_out[1];
  assign DONEB = done_out[1];

  initial begin
    code_out[0] = '0;
    code_out[1] = '0;
    done_out[0] = 1'b0;
    done_out[1] = 1'b0;
    record_count[0] = 0;
    record_count[1] = 0;
  end

  // A samples on the CKS falling edges that find the divider high and B on the others. The decision latches
  // clear at the sampling instant, so the code is unknown until DONE.
  for (genvar channel = 0; channel < 2; channel++) begin : path
    always @(negedge cks)
      if (enable_sync && divider == (channel == 0)) begin : conversion
        real instant, value;
        logic [9:0] code;
        edge_time[channel] = $realtime;
        edge_cal[channel] = CAL;
        edge_pol[channel] = POL;
        edge_cb[channel] = CB;
        edge_fb[channel] = FB;
        instant = instant_ns(channel);
        value = input_v(channel, instant);
        code = convert(channel, held_v(channel, value));
        #(instant - $realtime);
        done_out[channel] = 1'b0;
        code_out[channel] = 'x;
        #(conversion_ns);
        record_instant_ns[channel] = instant;
        record_input_v[channel] = value;
        record_cal[channel] = edge_cal[channel];
        record_pol[channel] = edge_pol[channel];
        record_cb[channel] = edge_cb[channel];
        record_fb[channel] = edge_fb[channel];
        record_code[channel] = code;
        record_count[channel] += 1;
        code_out[channel] = code;
        done_out[channel] = 1'b1;
      end
  end

  // Sleep clears both channels, and a conversion in flight is dropped.
  always @(negedge EN) begin
    disable path[0].conversion;
    disable path[1].conversion;
    code_out[0] = '0;
    code_out[1] = '0;
    done_out[0] = 1'b0;
    done_out[1] = 1'b0;
  end

endmodule
