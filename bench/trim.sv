`timescale 1ps / 1fs

// production trim procedure on the model
module trim_procedure;

  parameter PARAMETERS = "model_parameters.txt";
  parameter int    NOISE_SEED = 1;

  // depth of the collapse screen in dB, given by bench/trim.py with the rule
  parameter real   COLLAPSE_DB = -1.0;

  localparam int  CODES     = 32;
  localparam real SETTLE_S  = 200.0e-9;
  localparam real WINDOW_S  = 1.0e-6;
  localparam real TWO_TONE  = 0.04;
  localparam real GAIN_TONE = 0.01;

  logic       sample;
  logic       en;
  logic [4:0] trim;
  real        rf_i, rf_q, if_i, if_q, idd, noise_in;

  two_tone_tester tester (.sample, .rf_i, .rf_q, .if_i);
  akemix_model #(.PARAMETERS(PARAMETERS), .NOISE_SEED(NOISE_SEED)) dut (
    .sample, .en, .trim, .rf_i, .rf_q, .if_i, .if_q, .idd, .noise_in);

  real im3 [CODES], gain [CODES];
  real low_v, high_v, best_gain, offset, curvature, single_im3;
  int  code;
  bit  usable [CODES];

  initial begin
    if (!(COLLAPSE_DB >= 0.0)) $fatal(1, "trim_procedure: COLLAPSE_DB is not set");
    en = 1'b1;
    trim = 5'd16;

    // two-tone sweep
    tester.tone_v = TWO_TONE;
    tester.pair = 1'b1;
    best_gain = -1.0e9;
    for (int each = 0; each < CODES; each++) begin
      trim = each;
      tester.read(SETTLE_S, WINDOW_S, low_v, high_v, im3[each]);
      gain[each] = tester.decibels((low_v < high_v ? low_v : high_v) / TWO_TONE);
      if (gain[each] > best_gain) best_gain = gain[each];
    end

    code = -1;
    for (int each = 0; each < CODES; each++) begin
      usable[each] = gain[each] >= best_gain - COLLAPSE_DB;
      if (usable[each] && (code < 0 || im3[each] < im3[code])) code = each;
    end

    // null position from a parabola through the minimum and its neighbours
    offset = 0.0;
    if (code > 0 && code < CODES - 1 && usable[code - 1] && usable[code + 1]) begin
      curvature = im3[code - 1] - 2.0 * im3[code] + im3[code + 1];
      if (curvature > 0.0) offset = 0.5 * (im3[code - 1] - im3[code + 1]) / curvature;
    end

    $display("model two-tone sweep (two %0.0f mV tones, G40 the gain at the two-tone level)", TWO_TONE * 1.0e3);
    $display("  code   IM3 dBc   G40 dB   IM3-2G40 dBc   idd mA");
    for (int each = 0; each < CODES; each++) begin
      trim = each;
      #1;
      $display("  %4d  %8.2f  %7.2f  %13.2f  %7.3f%s", each, im3[each], gain[each],
               im3[each] - 2.0 * gain[each], idd * 1.0e3, usable[each] ? "" : "   passed over");
    end

    // conversion gain at the code
    trim = code;
    tester.tone_v = GAIN_TONE;
    tester.pair = 1'b0;
    tester.read(SETTLE_S, WINDOW_S, low_v, high_v, single_im3);
    #1;
    $display("code = %0d", code);
    $display("null_position = %0.3f", code + offset);
    $display("model_im3_dbc = %0.3f", im3[code]);
    $display("model_g40_db = %0.3f", gain[code]);
    $display("model_gain_db = %0.3f", tester.decibels(low_v / GAIN_TONE));
    $display("model_idd_ma = %0.4f", idd * 1.0e3);
    $display("model_noise_nv = %0.3f", noise_in * 1.0e9);
    $finish;
  end

endmodule
