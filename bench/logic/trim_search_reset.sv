`timescale 1ns / 1ps

module trim_search_reset;

  localparam real HALF_NS     = 5.0;      // 100 MHz clock
  localparam int  WAIT_CYCLES = 64;
  localparam int  SHOWN       = 20;       // unknown outputs listed

  logic                     clk, rst_n, start, reading_valid;
  logic signed       [15:0] reading;
  logic                     request, done;
  logic              [4:0]  code;

  trim_search engine (.clk, .rst_n, .start, .reading_valid, .reading, .request, .done, .code);

  // clock, stoppable at either level
  bit run_clock = 1'b0;
  initial clk = 1'b0;
  always begin
    #(HALF_NS);
    if (run_clock) clk = ~clk;
  end

  task automatic stop_clock(input logic level);
    while (clk !== level) @(clk);
    run_clock = 1'b0;
  endtask

  // checks
  int    unknown_outputs = 0;
  int    checks = 0;
  bit    armed = 1'b0;
  string phase = "";

  task automatic check(input string where);
    checks++;
    if ($isunknown(request)) report($sformatf("request = %b", request), where);
    if ($isunknown(done)) report($sformatf("done = %b", done), where);
    if ($isunknown(code)) report($sformatf("code = %b", code), where);
  endtask

  task automatic report(input string what, input string where);
    unknown_outputs++;
    if (unknown_outputs <= SHOWN)
      $display("UNKNOWN %s: %s, %s (at %0.1f ns)", what, phase, where, $realtime);
    else if (unknown_outputs == SHOWN + 1)
      $display("UNKNOWN: further unknown outputs are counted, not shown");
  endtask

  always @(posedge clk) if (armed) begin
    check("rising edge");
    #1 check("1 ns after a rising edge");
  end

  always @(negedge clk) if (armed) begin
    check("falling edge");
    #1 check("1 ns after a falling edge");
  end

  // checks with the clock stopped
  task automatic watch(input int ns);
    repeat (ns) begin
      #1;
      check("clock stopped");
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // readings, valley at code 11
  task automatic give_readings(input int count);
    int waited;
    for (int each = 0; each < count; each++) begin
      waited = 0;
      while (request !== 1'b1 && waited < WAIT_CYCLES) begin
        @(negedge clk);
        waited++;
      end
      if (request !== 1'b1) begin
        $display("note: %s: no request for reading %0d", phase, each);
        return;
      end
      reading = 16'sd40 * (each - 11) * (each - 11) - 16'sd3000;
      reading_valid = 1'b1;
      @(negedge clk);
      reading_valid = 1'b0;
      reading = 16'sd0;
      @(negedge clk);
    end
  endtask

  task automatic wait_done();
    int waited;
    waited = 0;
    while (done !== 1'b1 && waited < WAIT_CYCLES) begin
      @(negedge clk);
      waited++;
    end
    if (done !== 1'b1) $display("note: %s: done did not rise", phase);
  endtask

  task automatic search(input string name, input int idle);
    phase = name;
    pulse_start();
    give_readings(32);
    wait_done();
    cycles(idle);
  endtask

  // watchdog in simulated time
  initial begin
    #(200000);
    phase = "watchdog";
    $display("note: the reset test did not end within 200 us");
    unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    // known inputs from time 0
    start = 1'b0;
    reading_valid = 1'b0;
    reading = 16'sd0;
    rst_n = 1'b1;

    // reset asserted with the clock stopped
    #2;
    phase = "reset asserted, clock stopped";
    rst_n = 1'b0;
    #0.1 check("0.1 ns after reset falls");
    watch(20);

    // clock started with reset held
    phase = "reset held, clock running";
    armed = 1'b1;
    run_clock = 1'b1;
    cycles(8);

    // reset released between edges
    #2;
    phase = "after reset";
    rst_n = 1'b1;
    cycles(16);

    // a start and a whole search
    search("search after reset", 0);
    phase = "idle after the search";
    cycles(16);

    // reset in mid-search
    phase = "search";
    pulse_start();
    give_readings(10);
    #3;
    phase = "reset in mid-search, clock running";
    rst_n = 1'b0;
    #1 check("1 ns after reset falls");
    cycles(4);
    #2;
    phase = "after reset in mid-search";
    rst_n = 1'b1;
    cycles(16);
    search("search after reset in mid-search", 8);

    // reset at a rising edge
    phase = "search";
    pulse_start();
    give_readings(20);
    @(posedge clk);
    phase = "reset at a rising edge";
    rst_n = 1'b0;
    cycles(3);
    @(posedge clk);
    phase = "reset released at a rising edge";
    rst_n = 1'b1;
    cycles(16);
    search("search after reset at an edge", 8);

    // reset with the clock stopped high
    phase = "search";
    pulse_start();
    give_readings(5);
    stop_clock(1'b1);
    #2;
    phase = "reset in mid-search, clock stopped high";
    rst_n = 1'b0;
    #0.1 check("0.1 ns after reset falls");
    watch(20);
    phase = "reset released, clock stopped high";
    rst_n = 1'b1;
    watch(20);
    phase = "after reset, clock restarted";
    run_clock = 1'b1;
    cycles(16);
    search("search after reset with the clock stopped", 8);

    // short reset pulse while idle
    stop_clock(1'b0);
    #2;
    phase = "1 ns reset pulse, clock stopped low";
    rst_n = 1'b0;
    #1;
    rst_n = 1'b1;
    check("after the pulse");
    watch(10);
    phase = "after the reset pulse";
    run_clock = 1'b1;
    cycles(16);
    search("search after the reset pulse", 8);

    armed = 1'b0;
    $display("reset test: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
