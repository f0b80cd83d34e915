`timescale 1ps / 1fs

// records of the model at one corner and code
module model_records;

  parameter PARAMETERS = "model_parameters.txt";
  parameter int CODE = 16;

  localparam real SETTLE_S = 200.0e-9;
  localparam real WINDOW_S = 1.0e-6;

  logic       sample;
  logic       en;
  logic [4:0] trim;
  real        rf_i, rf_q, if_i, if_q, idd, noise_in;

  two_tone_tester tester (.sample, .rf_i, .rf_q, .if_i);
  akemix_model #(.PARAMETERS(PARAMETERS)) dut (
    .sample, .en, .trim, .rf_i, .rf_q, .if_i, .if_q, .idd, .noise_in);

  real levels [9] = '{0.005, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.12, 0.16};
  real frequencies [10] = '{1.0e6, 2.0e6, 5.0e6, 10.0e6, 20.0e6, 30.0e6, 50.0e6, 70.0e6, 100.0e6, 150.0e6};
  real low_v, high_v, im3_dbc;

  initial begin
    en = 1'b1;
    trim = CODE;

    // IM3 against level
    $display("model IM3 against the level of each tone at code %0d (tones at 20 and 30 MHz if)", CODE);
    $display("  tone mV   IM3 dBc   G dB   IM3-2G dBc");
    tester.pair = 1'b1;
    foreach (levels[each]) begin
      tester.tone_v = levels[each];
      tester.read(SETTLE_S, WINDOW_S, low_v, high_v, im3_dbc);
      $display("  %7.1f  %8.2f  %5.2f  %11.2f", levels[each] * 1.0e3, im3_dbc,
               tester.decibels(low_v / levels[each]), im3_dbc - 2.0 * tester.decibels(low_v / levels[each]));
    end

    // gain against if frequency
    $display("model conversion gain against the if frequency at code %0d, one 10 mV tone", CODE);
    $display("  if MHz   G dB");
    tester.pair = 1'b0;
    tester.tone_v = 0.01;
    foreach (frequencies[each]) begin
      tester.low_hz = frequencies[each];
      tester.high_hz = 2.0 * frequencies[each];
      tester.read(SETTLE_S, WINDOW_S, low_v, high_v, im3_dbc);
      $display("  %6.1f  %5.2f", frequencies[each] / 1.0e6, tester.decibels(low_v / 0.01));
    end
    $finish;
  end

endmodule
