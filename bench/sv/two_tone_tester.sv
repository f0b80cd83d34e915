`timescale 1ps / 1fs

// Two-tone source and IM3 reading of a production tester, on the envelope of the model. The tones
// lie at f_lo + low_hz and f_lo + high_hz, and the readings take a window that holds whole periods
// of both tones and of the third-order products at 2 low - high and 2 high - low.
module two_tone_tester #(
  parameter real SAMPLE_S = 0.5e-9
) (
  output logic sample,
  output real  rf_i,
  output real  rf_q,
  input  real  if_i
);

  localparam real PI = 3.14159265358979;

  real low_hz  = 20.0e6;
  real high_hz = 30.0e6;
  real tone_v  = 0.04;
  bit  pair    = 1'b1;

  real now_s;
  bit  taking;
  real sum_re [4], sum_im [4], frequency [4];
  int  samples, wanted;

  initial begin
    sample = 1'b0;
    now_s = 0.0;
    taking = 1'b0;
    rf_i = 0.0;
    rf_q = 0.0;
  end

  always #(SAMPLE_S * 0.5e12) sample = ~sample;

  // tones and the window's sums, away from the model's edge
  always @(negedge sample) begin
    if (taking) begin
      for (int each = 0; each < 4; each++) begin
        sum_re[each] += if_i * $cos(2.0 * PI * frequency[each] * now_s);
        sum_im[each] -= if_i * $sin(2.0 * PI * frequency[each] * now_s);
      end
      samples++;
      if (samples == wanted) taking = 1'b0;
    end
    now_s += SAMPLE_S;
    rf_i = tone_v * $cos(2.0 * PI * low_hz * now_s);
    rf_q = tone_v * $sin(2.0 * PI * low_hz * now_s);
    if (pair) begin
      rf_i += tone_v * $cos(2.0 * PI * high_hz * now_s);
      rf_q += tone_v * $sin(2.0 * PI * high_hz * now_s);
    end
  end

  function automatic real amplitude(int each);
    return 2.0 * $sqrt(sum_re[each] * sum_re[each] + sum_im[each] * sum_im[each]) / samples;
  endfunction

  function automatic real decibels(real ratio);
    return 20.0 * $log10(ratio > 1.0e-300 ? ratio : 1.0e-300);
  endfunction

  // peak amplitudes of the tones and products over one window after settling
  // IM3 is the worse of the two products against the neighbouring tone.
  task automatic read(input real settle_s, input real window_s,
                      output real low_v, output real high_v, output real im3_dbc);
    frequency[0] = low_hz;
    frequency[1] = high_hz;
    frequency[2] = 2.0 * low_hz - high_hz;
    frequency[3] = 2.0 * high_hz - low_hz;
    #(settle_s * 1.0e12);
    @(posedge sample);
    for (int each = 0; each < 4; each++) begin
      sum_re[each] = 0.0;
      sum_im[each] = 0.0;
    end
    samples = 0;
    wanted = $rtoi(window_s / SAMPLE_S + 0.5);
    taking = 1'b1;
    wait (!taking);
    low_v = amplitude(0);
    high_v = amplitude(1);
    im3_dbc = pair ? (decibels(amplitude(2) / low_v) > decibels(amplitude(3) / high_v)
                      ? decibels(amplitude(2) / low_v) : decibels(amplitude(3) / high_v)) : 0.0;
  endtask

endmodule
