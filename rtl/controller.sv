// Phase sequencer and RSD-to-two's-complement encoder of the cyclic converter.
`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,       // 1 = fast
    input  logic       cmp_hi,     // sig above vqp
    input  logic       cmp_lo,     // sig above vqn, or vmid in period 7
    output logic       fast,
    output logic       strobe,
    output logic       rst,
    output logic       a_top,
    output logic       a_sum,
    output logic       a_fb,
    output logic       a_out,
    output logic       a_in,
    output logic       a_p,
    output logic       a_m,
    output logic       a_n,
    output logic       b_top,
    output logic       b_sum,
    output logic       b_fb,
    output logic       b_out,
    output logic       b_p,
    output logic       b_m,
    output logic       b_n,
    output logic       cmp_in,
    output logic       cmp_out,
    output logic       thr_q,
    output logic       thr_mid,
    output logic [7:0] code,
    output logic       valid
);

  // RESET SYNCHRONIZER
  // rst_n clears every register at once but is released only on a clock edge, through two flops, so the
  // prescaler and both counters leave reset on the same edge even when rst_n rises next to one.
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // TICK PRESCALER
  logic [2:0] prescale;
  logic       tick;

  assign tick = fast || prescale == 3'd7;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) prescale <= 3'd0;
    else if (tick) prescale <= 3'd0;
    else prescale <= prescale + 3'd1;

  // TICK CLOCK
  // Every register below but valid moves only on a tick, so it is clocked by tick_clk, which passes exactly
  // the clk edges at which tick is high. Their logic reads neither tick nor the prescaler, because the edge
  // itself marks the tick, so no path but the reset runs from a register on clk to one on the later tick_clk.
  logic tick_clk;

  clock_gate tick_gate (.clock(clk), .enable(tick), .gated(tick_clk));

  // TICK AND PERIOD COUNTERS
  // Reset parks the counters at the last tick of period 7, so the first tick starts a conversion.
  logic [2:0] tick_count;
  logic [2:0] period;
  logic [2:0] next_tick;
  logic [2:0] next_period;
  logic       wrapping;      // the tick ends a period
  logic       closing;       // the tick ends a conversion
  logic       starting;

  assign next_tick   = tick_count + 3'd1;
  assign wrapping    = next_tick == 3'd0;
  assign next_period = wrapping ? period + 3'd1 : period;
  assign closing     = wrapping && next_period == 3'd0;
  assign starting    = tick && closing;

  always_ff @(posedge tick_clk or negedge reset_n)
    if (!reset_n) begin
      tick_count <= 3'd7;
      period     <= 3'd7;
    end else begin
      tick_count <= next_tick;
      period     <= next_period;
    end

  // MODE AND DISCARD
  // Mode is taken only at a conversion's start. The first conversion and one run in a new mode give no code.
  logic fresh;
  logic discard;

  always_ff @(posedge tick_clk or negedge reset_n)
    if (!reset_n) begin
      fast    <= 1'b1;
      fresh   <= 1'b1;
      discard <= 1'b1;
    end else if (closing) begin
      fast    <= mode;
      fresh   <= 1'b0;
      discard <= fresh || mode != fast;
    end

  // DIGIT CAPTURE
  // A high-but-not-low pair is read as d = 0, like a pair that saw the middle band.
  logic       digit_up;
  logic       digit_down;
  logic signed [8:0] sum;
  logic signed [8:0] weight;

  assign weight = 9'sd128 >>> next_period;

  always_ff @(posedge tick_clk or negedge reset_n)
    if (!reset_n) begin
      digit_up   <= 1'b0;
      digit_down <= 1'b0;
      sum        <= 9'sd0;
    end else if (wrapping) begin
      digit_up   <= cmp_hi && cmp_lo;
      digit_down <= !cmp_hi && !cmp_lo;
      if (next_period == 3'd0) sum <= 9'sd0;
      else if (cmp_hi && cmp_lo) sum <= sum + weight;
      else if (!cmp_hi && !cmp_lo) sum <= sum - weight;
    end

  // OUTPUT CODE
  // code = M - 1 + b, where b is the low comparator against vmid in period 7. valid stays on clk, so it is
  // high for one clock in either mode.
  logic signed [8:0] result;

  assign result = sum - 9'sd1 + {8'd0, cmp_lo};

  always_ff @(posedge tick_clk or negedge reset_n)
    if (!reset_n) code <= 8'd0;
    else if (closing && !discard) code <= result[7:0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) valid <= 1'b0;
    else valid <= starting && !discard;

  // PHASE DECODE
  // Every switch opens at tick 0 and the new state closes at tick 1. The sampling pair's top plates open at
  // tick 6, and the comparators are strobed at tick 7, one tick after sampling.
  logic [2:0] now_tick;
  logic [2:0] now_period;
  logic       closed;
  logic       sampling_top;
  logic       first;
  logic       a_amplifies;
  logic       b_amplifies;

  assign now_tick     = next_tick;
  assign now_period   = next_period;
  assign closed       = now_tick != 3'd0;
  assign sampling_top = closed && now_tick < 3'd6;
  assign first        = now_period == 3'd0;
  assign a_amplifies  = now_period[0];
  assign b_amplifies  = !first && !now_period[0];

  always_ff @(posedge tick_clk or negedge reset_n)
    if (!reset_n) begin
      {strobe, rst, a_top, a_sum, a_fb, a_out, a_in, a_p, a_m, a_n} <= '0;
      {b_top, b_sum, b_fb, b_out, b_p, b_m, b_n} <= '0;
      {cmp_in, cmp_out, thr_q, thr_mid} <= '0;
    end else begin
      strobe  <= now_tick == 3'd7;

      rst     <= closed && first;
      a_in    <= closed && first;
      a_top   <= sampling_top && (first || b_amplifies);
      a_sum   <= closed && a_amplifies;
      a_fb    <= closed && !first;
      a_out   <= closed && b_amplifies;

      b_top   <= sampling_top && a_amplifies;
      b_sum   <= closed && b_amplifies;
      b_fb    <= closed && !first;
      b_out   <= closed && a_amplifies;

      // the digit register was written on the tick-0 edge and is read here at tick 1
      a_p     <= closed && a_amplifies && digit_up;
      a_m     <= closed && a_amplifies && !digit_up && !digit_down;
      a_n     <= closed && a_amplifies && digit_down;
      b_p     <= closed && b_amplifies && digit_up;
      b_m     <= closed && b_amplifies && !digit_up && !digit_down;
      b_n     <= closed && b_amplifies && digit_down;

      cmp_in  <= closed && first;
      cmp_out <= closed && !first;
      thr_q   <= closed && now_period != 3'd7;
      thr_mid <= closed && now_period == 3'd7;
    end

endmodule

// Latch-based clock gate: gated follows clock while enable, sampled with clock low, is high.
module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic open;

  always_latch
    if (!clock) open <= enable;

  assign gated = clock && open;
`endif

endmodule
