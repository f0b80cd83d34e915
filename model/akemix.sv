`timescale 1ps / 1fs

// The rf input and the if output are envelopes about the lo, so a tone at f_lo + f on the rf pins
// is x = a exp(j 2 pi f t) and appears at the if output as re(y), the if tone at f.
//
//   i = g1 x + g3 |x|^2 x           transconductor, with its own third-order term
//   u = i + c3 |i|^2 i              quad chain's third-order term, referred to its input current
//   y = k u / (1 + j f / f_if)      conversion to the if and the if pole
//
// g1, g3, c3 and k are complex and follow the trim code, so the transconductor's term and the
// quad chain's term add with their phases as on transistors. The parameters come from the block
// benches of one corner or mismatch sample (bench/model_parameters.py), given at some codes and
// interpolated linearly between them.
module akemix_model #(
  parameter      PARAMETERS = "model_parameters.txt",
  parameter real SAMPLE_S   = 0.5e-9,
  parameter int  NOISE_SEED = 0
) (
  input  logic       sample,
  input  logic       en,
  input  logic [4:0] trim,
  input  real        rf_i,
  input  real        rf_q,
  output real        if_i,
  output real        if_q,
  output real        idd,
  output real        noise_in
);

  localparam int CODES = 32;

  real g1_re [CODES], g1_im [CODES];
  real g3_re [CODES], g3_im [CODES];
  real c3_re [CODES], c3_im [CODES];
  real k_re  [CODES], k_im  [CODES];
  real idd_on [CODES], noise_v [CODES];
  real if_pole_hz, idd_off;
  int  seed;

  // parameter file
  // Lines are "name value", and "row code g1 g3 c3 k idd noise" with each complex number given as
  // its real and imaginary part. Codes between two rows are interpolated.
  initial begin : load
    int     file, count, row_count, code;
    string  name;
    real    value [11];
    int     row_code [CODES];
    real    row_value [CODES][11];

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "akemix_model: cannot open %s", PARAMETERS);
    if_pole_hz = 0.0;
    idd_off = 0.0;
    row_count = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name == "row") begin
        count = $fscanf(file, "%d %g %g %g %g %g %g %g %g %g %g", code, value[0], value[1], value[2],
                        value[3], value[4], value[5], value[6], value[7], value[8], value[9]);
        if (count != 11 || code < 0 || code >= CODES || row_count == CODES)
          $fatal(1, "akemix_model: bad row in %s", PARAMETERS);
        if (row_count > 0 && code <= row_code[row_count - 1])
          $fatal(1, "akemix_model: rows of %s are not in rising code order", PARAMETERS);
        row_code[row_count] = code;
        for (int column = 0; column < 10; column++) row_value[row_count][column] = value[column];
        row_count++;
      end else if (name == "if_pole_hz") begin
        count = $fscanf(file, "%g", if_pole_hz);
        if (count != 1) $fatal(1, "akemix_model: bad if_pole_hz in %s", PARAMETERS);
      end else if (name == "idd_off") begin
        count = $fscanf(file, "%g", idd_off);
        if (count != 1) $fatal(1, "akemix_model: bad idd_off in %s", PARAMETERS);
      end else begin
        // other names describe the run, as do comment lines
        void'($fgets(name, file));
      end
    end
    $fclose(file);
    if (row_count < 2 || row_code[0] != 0 || row_code[row_count - 1] != CODES - 1)
      $fatal(1, "akemix_model: %s must give rows at codes 0 and %0d", PARAMETERS, CODES - 1);
    if (!(if_pole_hz > 0.0)) $fatal(1, "akemix_model: %s gives no if_pole_hz", PARAMETERS);

    for (int each = 0; each < CODES; each++) begin
      int  below;
      real share;
      below = 0;
      while (row_code[below + 1] < each) below++;
      share = real'(each - row_code[below]) / real'(row_code[below + 1] - row_code[below]);
      for (int column = 0; column < 10; column++)
        value[column] = (1.0 - share) * row_value[below][column] + share * row_value[below + 1][column];
      g1_re[each] = value[0];  g1_im[each] = value[1];
      g3_re[each] = value[2];  g3_im[each] = value[3];
      c3_re[each] = value[4];  c3_im[each] = value[5];
      k_re[each]  = value[6];  k_im[each]  = value[7];
      idd_on[each] = value[8];
      noise_v[each] = value[9];
    end
    seed = NOISE_SEED;
  end

  // input noise
  // Each quadrature carries noise_in sqrt(fs / 2), so re(y) has the density noise_in |gain| at
  // the if.
  function automatic real gaussian();
    real first, second;
    first = (real'($urandom(seed) % 1000000) + 0.5) / 1.0e6;
    second = real'($urandom(seed) % 1000000) / 1.0e6;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  real x_re, x_im, i_re, i_im, u_re, u_im, y_re, y_im;
  real spread, magnitude, pole_step;

  initial begin
    y_re = 0.0;
    y_im = 0.0;
    pole_step = 1.0 - $exp(-2.0 * 3.14159265358979 * if_pole_hz * SAMPLE_S);
  end

  always @(posedge sample) begin
    x_re = rf_i;
    x_im = rf_q;
    if (NOISE_SEED != 0) begin
      spread = noise_v[trim] * $sqrt(0.5 / SAMPLE_S);
      x_re = x_re + spread * gaussian();
      x_im = x_im + spread * gaussian();
    end

    // transconductor
    magnitude = x_re * x_re + x_im * x_im;
    i_re = g1_re[trim] * x_re - g1_im[trim] * x_im
         + magnitude * (g3_re[trim] * x_re - g3_im[trim] * x_im);
    i_im = g1_re[trim] * x_im + g1_im[trim] * x_re
         + magnitude * (g3_re[trim] * x_im + g3_im[trim] * x_re);

    // quad chain
    magnitude = i_re * i_re + i_im * i_im;
    u_re = i_re + magnitude * (c3_re[trim] * i_re - c3_im[trim] * i_im);
    u_im = i_im + magnitude * (c3_re[trim] * i_im + c3_im[trim] * i_re);

    // conversion and if pole
    if (en) begin
      y_re = y_re + pole_step * (k_re[trim] * u_re - k_im[trim] * u_im - y_re);
      y_im = y_im + pole_step * (k_re[trim] * u_im + k_im[trim] * u_re - y_im);
    end else begin
      y_re = 0.0;
      y_im = 0.0;
    end
  end

  assign if_i = y_re;
  assign if_q = y_im;
  assign idd = en ? idd_on[trim] : idd_off;
  assign noise_in = noise_v[trim];

endmodule
