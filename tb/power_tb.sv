// Switching activity of the controller in one mode, dumped for the flow's power report.
`timescale 1ns / 1ps

module power_tb;

  localparam real         TCLK       = 31.25;
  localparam real         RESOLVE    = 10.0;        // comparator decision after the strobe, ns
  localparam int          WARMUP     = 3;           // conversions before the dump
  localparam int          MAX_CLOCKS = 2_000_000;
  localparam logic [31:0] SEED       = 32'h5eed_0c7a;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       mode   = 1'b1;
  logic       cmp_hi = 1'b0;
  logic       cmp_lo = 1'b0;
  logic       fast, strobe, rst;
  logic       a_top, a_sum, a_fb, a_out, a_in, a_p, a_m, a_n;
  logic       b_top, b_sum, b_fb, b_out, b_p, b_m, b_n;
  logic       cmp_in, cmp_out, thr_q, thr_mid;
  logic [7:0] code;
  logic       valid;

  controller dut (.*);

  always #(TCLK / 2.0) clk = !clk;

  // COMPARATOR DECISIONS
  // Each strobe draws +1, 0 or -1 with equal odds; both outputs return low as the strobe falls.
  logic [31:0] random_state = SEED;

  function automatic int unsigned draw(input int unsigned span);
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state % span;
  endfunction

  always @(posedge strobe) begin
    int unsigned digit;
    #(RESOLVE);
    digit  = draw(3);
    cmp_hi = digit == 0;
    cmp_lo = digit != 2;
  end

  always @(negedge strobe) begin
    #1.0;
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
  end

  // COUNTS
  int   starts  = 0;
  int   codes   = 0;
  int   unknown = 0;
  logic rst_was = 1'b0;
  logic dumping = 1'b0;

  always @(negedge clk) begin
    if (dumping) begin
      if (valid === 1'b1) codes++;
      if ($isunknown({fast, strobe, rst, a_top, a_sum, a_fb, a_out, a_in, a_p, a_m, a_n, b_top, b_sum, b_fb,
                      b_out, b_p, b_m, b_n, cmp_in, cmp_out, thr_q, thr_mid, code, valid}))
        unknown++;
    end
    if (rst === 1'b1 && rst_was !== 1'b1) starts++;
    rst_was = rst;
  end

  // SEQUENCE
  // The dump starts and ends at a falling edge just after a conversion start, so it spans whole conversions.
  int    conversions;
  string vcd;
  real   start;

  initial begin
    if (!$value$plusargs("fast=%d", mode) || !$value$plusargs("conversions=%d", conversions)
        || !$value$plusargs("vcd=%s", vcd)) begin
      $display("power_tb: needs +fast=0|1, +conversions=N and +vcd=FILE");
      $fatal(1);
    end

    repeat (3) @(posedge clk);
    #1.0 rst_n = 1'b1;

    wait (starts == WARMUP);
    @(negedge clk);
    $dumpfile(vcd);
    $dumpvars(2, dut);
    dumping = 1'b1;
    start   = $realtime;

    fork
      wait (starts == WARMUP + conversions);
      begin
        repeat (MAX_CLOCKS) @(negedge clk);
        $display("power_tb: no end after %0d clocks", MAX_CLOCKS);
        $fatal(1);
      end
    join_any
    @(negedge clk);
    $dumpflush;

    if (fast === 1'b1) $display("mode = fast");
    else if (fast === 1'b0) $display("mode = slow");
    else $display("mode = unknown");
    $display("conversions = %0d", conversions);
    $display("clocks = %0d", $rtoi(($realtime - start) / TCLK + 0.5));
    $display("codes = %0d", codes);
    $display("unknown_clocks = %0d", unknown);
    $finish;
  end

endmodule
