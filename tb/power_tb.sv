// Switching activity of the controller in one mode or powered down, dumped for the flow's power report.
`timescale 1ns / 1ps

module power_tb;

  localparam real         TCLK       = 31.25;
  localparam real         RESOLVE    = 10.0;        // comparator decision after the strobe, ns
  localparam int          WARMUP     = 3;           // conversions before the dump
  localparam int          PARKING    = 4;           // clocks from en falling to the dump
  localparam int          MAX_CLOCKS = 2_000_000;
  localparam logic [31:0] SEED       = 32'h5eed_0c7a;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       en     = 1'b1;
  logic       mode   = 1'b1;
  logic       cal    = 1'b0;
  logic       cmp_hi = 1'b0;
  logic       cmp_lo = 1'b0;
  logic       fast, strobe, rst;
  logic       a_top, a_sum, a_fb, a_out, a_in, a_p, a_m, a_n;
  logic       b_top, b_sum, b_fb, b_out, b_p, b_m, b_n;
  logic       cmp_in, cmp_out, thr_q, thr_mid;
  logic       mux_vin, mux_vmid, bias_en;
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
  // Powered down, the outputs must hold the parked values through the dump, with the bias bank off:
  // fast, rst, a_top, a_fb, a_out, a_m, b_top, b_fb, b_out and b_m high and every other output low.
  int          starts  = 0;
  int          codes   = 0;
  int          unknown = 0;
  int          awake   = 0;
  logic        rst_was = 1'b0;
  logic        dumping = 1'b0;
  logic [33:0] outputs;

  assign outputs = {fast, strobe, rst, a_top, a_sum, a_fb, a_out, a_in, a_p, a_m, a_n, b_top, b_sum, b_fb, b_out,
                    b_p, b_m, b_n, cmp_in, cmp_out, thr_q, thr_mid, mux_vin, mux_vmid, bias_en, code, valid};

  always @(negedge clk) begin
    if (dumping) begin
      if (valid === 1'b1) codes++;
      if ($isunknown(outputs)) unknown++;
      if (!en && ({fast, rst, a_top, a_fb, a_out, a_m, b_top, b_fb, b_out, b_m} !== '1
                  || {strobe, a_sum, a_in, a_p, a_n, b_sum, b_p, b_n, cmp_in, cmp_out, thr_q, thr_mid, mux_vin,
                      mux_vmid, bias_en, code, valid} !== '0)) awake++;
    end
    if (rst === 1'b1 && rst_was !== 1'b1) starts++;
    rst_was = rst;
  end

  // SEQUENCE
  // A running dump starts and ends at a falling edge just after a conversion start, so it spans whole
  // conversions. A powered-down dump starts once the synchronizer has parked the controller.
  int    conversions;
  int    down_clocks;
  logic  down;
  string vcd;
  real   start;

  initial begin
    down = $value$plusargs("down_clocks=%d", down_clocks);
    if (!$value$plusargs("fast=%d", mode) || !$value$plusargs("vcd=%s", vcd)
        || down == $value$plusargs("conversions=%d", conversions)) begin
      $display("power_tb: needs +fast=0|1, +vcd=FILE and either +conversions=N or +down_clocks=N");
      $fatal(1);
    end
    if (down) conversions = 0;

    repeat (3) @(posedge clk);
    #1.0 rst_n = 1'b1;

    wait (starts == WARMUP);
    if (down) begin
      repeat (20) @(posedge clk);
      #3.3 en = 1'b0;
      repeat (PARKING) @(posedge clk);
    end
    @(negedge clk);
    $dumpfile(vcd);
    $dumpvars(2, dut);
    dumping = 1'b1;
    start   = $realtime;

    fork
      if (down) repeat (down_clocks - 1) @(negedge clk);
      else wait (starts == WARMUP + conversions);
      begin
        repeat (MAX_CLOCKS) @(negedge clk);
        $display("power_tb: no end after %0d clocks", MAX_CLOCKS);
        $fatal(1);
      end
    join_any
    @(negedge clk);
    $dumpflush;

    if (awake > 0) begin
      $display("power_tb: outputs active in %0d clocks powered down", awake);
      $fatal(1);
    end
    if (down) $display("mode = down");
    else if (fast === 1'b1) $display("mode = fast");
    else if (fast === 1'b0) $display("mode = slow");
    else $display("mode = unknown");
    $display("conversions = %0d", conversions);
    $display("clocks = %0d", $rtoi(($realtime - start) / TCLK + 0.5));
    $display("codes = %0d", codes);
    $display("unknown_clocks = %0d", unknown);
    $finish;
  end

endmodule
