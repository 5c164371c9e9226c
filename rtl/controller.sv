// Phase sequencer, RSD-to-two's-complement encoder and offset correction of the cyclic converter.
`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,         // 0 = powered down
    input  logic       mode,       // 1 = fast
    input  logic       cal,        // 1 = calibrate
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
    output logic       mux_vin,
    output logic       mux_vmid,
    output logic       bias_en,
    output logic [7:0] code,
    output logic       valid
);

  // RESET SYNCHRONIZER
  // rst_n clears every register at once but is released only on a clock edge, through two flops, so the
  // prescaler and both counters leave reset on the same edge even when rst_n rises next to one. en is the
  // flops' data, so power-down enters and leaves the same reset on a clock edge too.
  logic [1:0] release_sync;
  logic       reset_n;
  logic       parked;        // high half a clock after both flops are clear
  logic       held;          // awake for a reason other than en
  logic       awake;
  logic       free_clk;

  always_ff @(posedge free_clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], en};

  assign reset_n = release_sync[1];

  // POWER-DOWN
  // The synchronizer's clock stops once en is low and the core is parked, so nothing in the controller
  // is clocked while powered down. awake rises with en itself and falls only on a falling clock edge, so
  // the gated clock stops without a short pulse. The bias bank takes the same signal: it comes up while en
  // crosses the synchronizer and goes down half a clock after the switches have parked the core at vmid.
  // parked samples both flops, so it holds awake high through every edge at which either of them moves.
  // Sampling release_sync[1] alone gives the same awake, but after an en pulse of one clock the two flops
  // swap on one edge, and awake could drop for their skew while the clock is high.
  always_ff @(negedge free_clk or negedge rst_n)
    if (!rst_n) parked <= 1'b1;
    else parked <= !release_sync[1] && !release_sync[0];

  assign held    = release_sync[0] || release_sync[1] || !parked;
  assign awake   = en || held;
  assign bias_en = awake;

  // en and held take separate pins of the gate, so the only loop through the synchronizer's own clock
  // enters at the gate's output and STA cuts it at the held pin, where a data check times it.
  clock_and free_gate (.clock(clk), .enable(en), .held(held), .gated(free_clk));

  // RUN CLOCK
  // The gate is enabled by both flops, so it stops one edge before reset_n falls and starts one edge after
  // it rises. Enabled by reset_n alone, it would still clock the sequencer on the edge that clears it, and
  // valid, code and the switches could pulse for the few hundred ps before the clear arrives.
  logic running;
  logic run_clk;

  assign running = release_sync[1] && release_sync[0];

  clock_gate #(.DRIVE(2)) run_gate (.clock(free_clk), .enable(running), .gated(run_clk));

  // TICK PRESCALER
  logic [2:0] prescale;
  logic       tick;

  assign tick = fast || prescale == 3'd7;

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) prescale <= 3'd0;
    else if (tick) prescale <= 3'd0;
    else prescale <= prescale + 3'd1;

  // TICK CLOCK
  // Every register below but valid moves only on a tick, so it is clocked by tick_clk, which passes exactly
  // the run_clk edges at which tick is high. Their logic reads neither tick nor the prescaler, because the
  // edge itself marks the tick, so no path but the reset runs from a register on run_clk to one on
  // tick_clk. The gate takes the free clock and running itself rather than run_clk, so that tick_clk comes
  // one gate delay earlier and the inputs, which may change 1 ns after an edge, need fewer hold buffers.
  logic tick_clk;

  clock_gate #(.DRIVE(4)) tick_gate (.clock(free_clk), .enable(running && tick), .gated(tick_clk));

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

  // PERIOD AND CONVERSION CLOCKS
  // The registers written only as a period or a conversion ends take the run_clk edges of those ticks
  // from gates of their own beside the tick gate, so the three clocks have the same delay, and their logic
  // reads neither the tick nor the counters.
  logic ending;        // the tick ends a period
  logic period_clk;
  logic conversion_clk;

  assign ending = tick && wrapping;

  clock_gate #(.DRIVE(2)) period_gate (.clock(free_clk), .enable(running && ending), .gated(period_clk));
  clock_gate #(.DRIVE(4)) conversion_gate (.clock(free_clk), .enable(running && starting), .gated(conversion_clk));

  // MODE, DISCARD AND CALIBRATION
  // Mode and cal are taken only at a conversion's start. The first conversion and one run in a new mode
  // give no code, so a calibration waits in pending for a conversion that would give one. pending stays
  // set until the calibration ends, so one cut short by power-down is made again after it.
  logic fresh;
  logic warming;       // the first conversion after reset or en, spent parked while the bias settles
  logic discard;
  logic calibrating;
  logic pending;
  logic presenting;    // the conversion now starting would give a code
  logic request;

  assign presenting = !fresh && mode == fast;
  assign request    = cal || pending && !calibrating;

  always_ff @(posedge conversion_clk or negedge reset_n)
    if (!reset_n) begin
      fast        <= 1'b1;
      fresh       <= 1'b1;
      warming     <= 1'b1;
      discard     <= 1'b1;
      calibrating <= 1'b0;
    end else begin
      fast        <= mode;
      fresh       <= 1'b0;
      warming     <= fresh;
      discard     <= !presenting;
      calibrating <= request && presenting;
    end

  // pending and the offset register are released by rst_n itself. Every gate is then shut until the third
  // clock edge, so the release never meets an edge of their clocks and needs no synchronizer.
  always_ff @(posedge conversion_clk or negedge rst_n)
    if (!rst_n) pending <= 1'b0;
    else pending <= request;

  // DIGIT CAPTURE
  // A high-but-not-low pair is read as d = 0, like a pair that saw the middle band. These registers need
  // no reset: the first tick after a release clears sum, and the digits are written before the first
  // conversion that reads them, since the one before it is spent parked. The weights of one conversion add
  // up to 127, so sum needs eight bits.
  logic       digit_up;
  logic       digit_down;
  logic signed [7:0] sum;
  logic        [7:0] weight;

  assign weight = 8'd128 >> next_period;

  always_ff @(posedge period_clk) begin
    digit_up   <= cmp_hi && cmp_lo;
    digit_down <= !cmp_hi && !cmp_lo;
    if (next_period == 3'd0) sum <= 8'sd0;
    else sum <= sum + (cmp_hi && cmp_lo ? weight : !cmp_hi && !cmp_lo ? -weight : 8'd0);
  end

  // OUTPUT CODE
  // The raw code is M - 1 + b, where b is the low comparator against vmid in period 7. Every conversion
  // but a calibration presents it less the offset, saturated. One adder does both, as M + ~offset + b, and
  // a calibration takes the offset as 0 there and keeps the raw code, which never saturates. The raw code
  // of a calibration also goes to code, with valid low, so the register can be read. valid stays on
  // run_clk, so it is high for one clock in either mode. The offset register and code each take a gate of
  // their own, opened only at the conversion's end that writes them.
  logic signed [7:0] offset;
  logic        [7:0] subtracted;
  logic        [8:0] corrected;     // -255 to 255
  logic        [7:0] presented;
  logic              offset_clk;
  logic              code_clk;

  assign subtracted = calibrating ? 8'd0 : offset;
  assign corrected  = {sum[7], sum} + {~subtracted[7], ~subtracted} + {8'd0, cmp_lo};
  assign presented  = corrected[8] == corrected[7] ? corrected[7:0] : {corrected[8], {7{!corrected[8]}}};

  clock_gate offset_gate (.clock(free_clk), .enable(running && starting && calibrating), .gated(offset_clk));
  clock_gate code_gate (.clock(free_clk), .enable(running && starting && (calibrating || !discard)),
                        .gated(code_clk));

  always_ff @(posedge offset_clk or negedge rst_n)
    if (!rst_n) offset <= 8'sd0;
    else offset <= presented;

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n) code <= 8'd0;
    else code <= presented;

  always_ff @(posedge run_clk or negedge reset_n)
    if (!reset_n) valid <= 1'b0;
    else valid <= starting && !discard && !calibrating;

  // PHASE DECODE
  // Every switch opens at tick 0 and the new state closes at tick 1. The sampling pair's top plates open at
  // tick 6, and the comparators are strobed at tick 7, one tick after sampling. The input mux opens only at
  // tick 0 of period 0, where a calibration begins or ends.
  // In reset, powered down and through the first conversion after either, the core is parked: vout goes
  // to vmid through a_out, a_m, b_out and b_m, the summing node to vout through rst, both top plates to
  // vmid and every bottom plate to vout. With every switch open instead, the OTA's output fell as the bias
  // went and pulled the summing node 0.4 V below vmid. A bottom plate left floating leaks toward vss at
  // 125 C and, once switched onto vout in the first period that amplifies, pulls the summing node down too.
  localparam logic [22:0] PARKED = 23'b0110_1100_1010_1101_0000_000;   // strobe, rst ... mux_vmid

  logic [2:0] now_tick;
  logic [2:0] now_period;
  logic       closed;
  logic       sampling_top;
  logic       first;
  logic       opening;
  logic       a_amplifies;
  logic       b_amplifies;

  assign now_tick     = next_tick;
  assign now_period   = next_period;
  assign closed       = now_tick != 3'd0;
  assign sampling_top = closed && now_tick < 3'd6;
  assign first        = now_period == 3'd0;
  assign opening      = first && !closed;
  assign a_amplifies  = now_period[0];
  assign b_amplifies  = !first && !now_period[0];

  always_ff @(posedge tick_clk or negedge reset_n)
    if (!reset_n) begin
      {strobe, rst, a_top, a_sum, a_fb, a_out, a_in, a_p, a_m, a_n, b_top, b_sum, b_fb, b_out, b_p, b_m, b_n,
       cmp_in, cmp_out, thr_q, thr_mid, mux_vin, mux_vmid} <= PARKED;
    end else if (closing ? fresh : warming) begin
      {strobe, rst, a_top, a_sum, a_fb, a_out, a_in, a_p, a_m, a_n, b_top, b_sum, b_fb, b_out, b_p, b_m, b_n,
       cmp_in, cmp_out, thr_q, thr_mid, mux_vin, mux_vmid} <= PARKED;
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

      mux_vin  <= !opening && !calibrating;
      mux_vmid <= !opening && calibrating;
    end

endmodule

// Latch-based clock gate: gated follows clock while enable, sampled with clock low, is high.
module clock_gate #(
    parameter int DRIVE = 1         // 1, 2 or 4
) (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  if (DRIVE == 4) begin : drive_4
    sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
  end else if (DRIVE == 2) begin : drive_2
    sky130_fd_sc_hd__dlclkp_2 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
  end else begin : drive_1
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clock), .GATE(enable), .GCLK(gated));
  end
`else
  logic open;

  always_latch
    if (!clock) open <= enable;

  assign gated = clock && open;
`endif

endmodule

// AND clock gate with two enables, which may move only while clock is low unless by design.
module clock_and (
    input  logic clock,
    input  logic enable,
    input  logic held,
    output logic gated
);

// An OR-AND cell with the clock on input B1, whose toggling draws almost nothing while both enables are
// low, and its spare input tied high. The plain OR-AND cell draws 2.3 fJ a cycle on its clock input,
// 0.04 uA at 32 MHz.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__o211a_1 gate (.A1(enable), .A2(held), .B1(clock), .C1(1'b1), .X(gated));
`else
  assign gated = clock && (enable || held);
`endif

endmodule
