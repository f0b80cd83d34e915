`timescale 1ps / 1fs

module trim_search_tb;

  parameter PARAMETERS = "model_parameters.txt";
  parameter int NOISE_SEED = 0;

  localparam int  CODES       = 32;
  localparam real CLOCK_PS    = 10000.0;    // 100 MHz logic clock
  localparam real SETTLE_S    = 200.0e-9;
  localparam real WINDOW_S    = 100.0e-9;   // short, because noise is off
  localparam real TWO_TONE_V  = 0.04;
  localparam real SCALE       = 64.0;       // IM3 dBc times 64
  localparam int  WAIT_CYCLES = 64;
  localparam int  IDLE_CYCLES = 20;

  // the lowest reading of all sits on the bus whenever reading_valid is low
  localparam logic signed [15:0] JUNK = 16'sh8000;

  // engine
  logic                     clk, rst_n, start, reading_valid;
  logic signed       [15:0] reading;
  logic                     request, done;
  logic              [4:0]  code;

  trim_search engine (.clk, .rst_n, .start, .reading_valid, .reading, .request, .done, .code);

  // model and two-tone tester
  logic sample;
  logic en;
  real  rf_i, rf_q, if_i, if_q, idd, noise_in;

  two_tone_tester tester (.sample, .rf_i, .rf_q, .if_i);
  akemix_model #(.PARAMETERS(PARAMETERS), .NOISE_SEED(NOISE_SEED)) dut (
    .sample, .en, .trim(code), .rf_i, .rf_q, .if_i, .if_q, .idd, .noise_in);

  initial clk = 1'b0;
  always #(CLOCK_PS / 2.0) clk = ~clk;

  // record and tally
  int    failures = 0;
  string test = "";
  int    table_in [CODES];
  int    given [CODES];
  real   model_dbc [CODES];
  int    first_model [CODES];

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s (at %0.3f us)", test, what, $realtime / 1.0e6);
  endtask

  // rises of done
  int done_rises = 0;
  always @(posedge done) done_rises++;

  // codes visited while request is high
  int seen [$];
  bit watching = 1'b0;
  always @(negedge clk)
    if (watching && request === 1'b1 && (seen.size() == 0 || seen[seen.size() - 1] != code))
      seen.push_back(code);

  function automatic int to_reading(input real dbc);
    real scaled;
    scaled = dbc * SCALE;
    if (scaled != scaled) return 32767;             // NaN reads as the worst
    if (scaled >= 32767.0) return 32767;
    if (scaled <= -32768.0) return -32768;
    return scaled >= 0.0 ? $rtoi(scaled + 0.5) : -$rtoi(-scaled + 0.5);
  endfunction

  // lowest reading, ties to the lower code
  function automatic int lowest();
    int best;
    best = 0;
    for (int each = 1; each < CODES; each++) if (given[each] < given[best]) best = each;
    return best;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // reset between clock edges
  task automatic reset_engine();
    @(negedge clk);
    start = 1'b0;
    reading_valid = 1'b0;
    reading = JUNK;
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // idle hold through stray strobes
  task automatic check_hold(input logic [4:0] expected_code, input logic expected_done);
    int rises;
    bit bad;
    rises = done_rises;
    bad = 1'b0;
    for (int each = 0; each < IDLE_CYCLES; each++) begin
      @(negedge clk);
      if (code !== expected_code || done !== expected_done || request !== 1'b0) bad = 1'b1;
      reading_valid = each % 3 == 1;
      reading = JUNK;
    end
    @(negedge clk);
    reading_valid = 1'b0;
    if (code !== expected_code || done !== expected_done || request !== 1'b0) bad = 1'b1;
    if ($isunknown(expected_code)) bad = 1'b1;
    if (bad)
      fail($sformatf("idle: code, done, request did not hold at %0d, %b, 0 (now %0d, %b, %b)",
                     expected_code, expected_done, code, done, request));
    if (done_rises != rises) fail("idle: done rose while idle");
  endtask

  // start is raised a cycle ahead of the strobe at code ignore_at and held through it. At code
  // reset_at the engine is reset between strobes and the search ends there.
  task automatic search(input string name, input bit use_model, input int ignore_at,
                        input int reset_at, output bit usable);
    int  rises, waited, expected, held;
    real low_v, high_v, dbc;
    bit  told_code, told_done;         // reported once a search

    test = name;
    usable = 1'b1;
    told_code = 1'b0;
    told_done = 1'b0;
    rises = done_rises;
    seen.delete();
    watching = 1'b1;
    for (int each = 0; each < CODES; each++) given[each] = 0;

    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    for (int each = 0; each < CODES; each++) begin
      // wait for the request
      waited = 0;
      while (request !== 1'b1 && waited < WAIT_CYCLES) begin
        @(negedge clk);
        waited++;
      end
      if (request !== 1'b1) begin
        fail($sformatf("request is %b before the reading of code %0d", request, each));
        usable = 1'b0;
        break;
      end
      if (code !== each && !told_code) begin
        fail($sformatf("code %0d on the pins for reading %0d", code, each));
        told_code = 1'b1;
      end
      if (done !== 1'b0 && !told_done) begin
        fail($sformatf("done is %b during the search, at code %0d", done, each));
        told_done = 1'b1;
      end

      if (each == reset_at) begin
        // reset in mid-search
        #(CLOCK_PS * 0.3);
        rst_n = 1'b0;
        #(CLOCK_PS * 0.1);
        if (request !== 1'b0 || done !== 1'b0)
          fail($sformatf("reset at code %0d: request %b, done %b at once", each, request, done));
        cycles(3);
        if (request !== 1'b0 || done !== 1'b0)
          fail($sformatf("reset at code %0d: request %b, done %b while held", each, request, done));
        rst_n = 1'b1;
        cycles(2);
        held = code;
        if (request !== 1'b0 || done !== 1'b0 || $isunknown(code))
          fail($sformatf("reset at code %0d: request %b, done %b, code %b after release", each,
                         request, done, code));
        watching = 1'b0;
        check_hold(held, 1'b0);
        if (done_rises != rises) fail("done rose in a search cut by reset");
        $display("search %s: reset at code %0d, idle with code %0d", name, each, held);
        return;
      end

      if (use_model) begin
        // read into a local real, because vvp 13.0 crashes with model_dbc[each] as the output
        tester.read(SETTLE_S, WINDOW_S, low_v, high_v, dbc);
        model_dbc[each] = dbc;
        given[each] = to_reading(dbc);
        @(negedge clk);
      end else begin
        // zero to two idle cycles before each strobe
        given[each] = table_in[each];
        cycles(each % 3);
      end

      if (each == ignore_at) begin
        start = 1'b1;
        @(negedge clk);
      end
      reading = given[each];
      reading_valid = 1'b1;
      @(negedge clk);
      reading_valid = 1'b0;
      reading = JUNK;
      start = 1'b0;

      // wait for the next code
      waited = 0;
      while (request === 1'b1 && code == each && waited < WAIT_CYCLES) begin
        @(negedge clk);
        waited++;
      end
      if (each < CODES - 1 && request !== 1'b1) begin
        fail($sformatf("request is %b after the reading of code %0d", request, each));
        usable = 1'b0;
        break;
      end
      if (each < CODES - 1 && code !== each + 1) begin
        fail($sformatf("code %0d after the reading of code %0d", code, each));
        usable = 1'b0;
        break;
      end
      if (each == CODES - 1 && request !== 1'b0) fail("request still high after code 31");
    end
    watching = 1'b0;
    if (!usable) return;

    // done and the code kept
    expected = lowest();
    waited = 0;
    while (done !== 1'b1 && waited < WAIT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    if (done !== 1'b1) begin
      fail("done did not rise after code 31");
      usable = 1'b0;
      return;
    end
    if (done_rises - rises != 1)
      fail($sformatf("done rose %0d times in the search", done_rises - rises));
    if (code !== expected)
      fail($sformatf("code %0d at done, the lowest reading %0d is at code %0d (reading %0d at %0d)",
                     code, given[expected], expected, code <= 31 ? given[code] : 0, code));
    if (seen.size() != CODES) fail($sformatf("%0d codes visited, not 32", seen.size()));
    else
      for (int each = 0; each < CODES; each++)
        if (seen[each] != each) begin
          fail($sformatf("code %0d was visited in place %0d", seen[each], each));
          break;
        end
    $display("search %s: code %0d, lowest reading %0d at code %0d", name, code, given[expected], expected);
    // hold after done
    check_hold(code, 1'b1);
  endtask

  task automatic made_up(input string name, input int ignore_at = -1);
    bit usable;
    search(name, 1'b0, ignore_at, -1, usable);
    if (!usable) reset_engine();
  endtask

  task automatic from_model(input string name, input int ignore_at = -1, input int reset_at = -1);
    bit usable;
    search(name, 1'b1, ignore_at, reset_at, usable);
    if (!usable) reset_engine();
  endtask

  // watchdog in simulated time
  initial begin
    #(2.0e9);
    test = "watchdog";
    fail("the bench did not end within 2 ms");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    int seed, same;
    en = 1'b1;
    tester.tone_v = TWO_TONE_V;
    tester.pair = 1'b1;
    start = 1'b0;
    reading_valid = 1'b0;
    reading = JUNK;
    rst_n = 1'b1;

    // reset with the clock running
    #(CLOCK_PS * 1.3);
    rst_n = 1'b0;
    #(CLOCK_PS * 0.1);
    test = "reset";
    if (request !== 1'b0 || done !== 1'b0 || $isunknown(code))
      fail($sformatf("request %b, done %b, code %b in reset", request, done, code));
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    check_hold(code, 1'b0);

    // model searches
    from_model("model");
    for (int each = 0; each < CODES; each++) first_model[each] = given[each];
    $display("model readings (IM3 dBc times %0.0f):", SCALE);
    for (int each = 0; each < CODES; each++)
      $display("  code %2d  %8.3f dBc  reading %6d", each, model_dbc[each], given[each]);
    same = 0;
    for (int each = 1; each < CODES; each++) if (given[each] == given[0]) same++;
    if (same == CODES - 1) $display("note: the model's readings are all equal, so its searches judge only ties");
    from_model("model second start");
    same = 1;
    for (int each = 0; each < CODES; each++) if (given[each] != first_model[each]) same = 0;
    if (!same) $display("note: the model's readings differ between searches (noise on?)");

    // start during a search
    from_model("model start in search", 9);
    for (int each = 0; each < CODES; each++) table_in[each] = (each * 11 + 5) % 32 - 10;
    made_up("made-up start in search", 20);
    made_up("made-up second start");

    // reset in mid-search
    from_model("model reset in search", -1, 12);
    from_model("model after reset");

    // made-up readings
    for (int each = 0; each < CODES; each++) table_in[each] = 400 + (each * 37) % 300;
    table_in[0] = -5;
    made_up("minimum at code 0");

    for (int each = 0; each < CODES; each++) table_in[each] = 400 + (each * 53) % 301;
    table_in[31] = 17;
    made_up("minimum at code 31");

    for (int each = 0; each < CODES; each++) table_in[each] = 1000 - (each * 29) % 200;
    table_in[9] = -700;
    table_in[22] = -700;
    made_up("two equal minima at 9 and 22");

    for (int each = 0; each < CODES; each++) table_in[each] = 500;
    table_in[30] = -3;
    table_in[31] = -3;
    made_up("two equal minima at 30 and 31");

    for (int each = 0; each < CODES; each++) table_in[each] = 123;
    made_up("all equal");

    for (int each = 0; each < CODES; each++) table_in[each] = -1600 + 100 * each;
    made_up("rising through zero");

    for (int each = 0; each < CODES; each++) table_in[each] = 1600 - 100 * each;
    made_up("falling through zero");

    for (int each = 0; each < CODES; each++) table_in[each] = 10 * (each - 13) * (each - 13) - 500;
    made_up("valley, negative and positive");

    for (int each = 0; each < CODES; each++) table_in[each] = -10 * (each - 20) * (each - 20) + 3000;
    made_up("peak, lowest at code 0");

    for (int each = 0; each < CODES; each++) table_in[each] = 32767;
    table_in[5] = -32767;
    table_in[20] = -32768;
    made_up("full range, -32768 at code 20");

    // a best reading kept from the search before (-32768) would win here
    for (int each = 0; each < CODES; each++) table_in[each] = 200 + each;
    table_in[7] = 1;
    made_up("all positive, lowest 1 at code 7");

    for (int each = 0; each < CODES; each++) table_in[each] = 32767;
    made_up("all 32767");

    // reset with done high
    test = "reset with done high";
    @(negedge clk);
    #(CLOCK_PS * 0.2);
    rst_n = 1'b0;
    #(CLOCK_PS * 0.1);
    if (request !== 1'b0 || done !== 1'b0 || $isunknown(code))
      fail($sformatf("request %b, done %b, code %b in reset", request, done, code));
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    check_hold(code, 1'b0);

    for (int each = 0; each < CODES; each++) table_in[each] = each == 16 ? 0 : 1 + each;
    made_up("zero at code 16");

    for (int each = 0; each < CODES; each++) table_in[each] = -1 - (each * 7) % 5;
    made_up("all negative, repeated lowest");

    for (int each = 0; each < CODES; each++) table_in[each] = each == 0 ? -1 : 0;
    made_up("sign of -1 at code 0");

    seed = 7;
    for (int round = 0; round < 6; round++) begin
      for (int each = 0; each < CODES; each++)
        table_in[each] = round < 3 ? $signed($urandom(seed) % 65536) - 32768
                                   : $signed($urandom(seed) % 16) - 8;
      made_up($sformatf("random %0d", round));
    end

    // reset in a made-up search
    for (int each = 0; each < CODES; each++) table_in[each] = 31 - each;
    begin
      bit usable;
      search("made-up reset at code 30", 1'b0, -1, 30, usable);
      if (!usable) reset_engine();
    end
    made_up("after reset at code 30");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
