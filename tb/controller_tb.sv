// Self-checking bench of the controller inside the real-number model.
`timescale 1ns / 1ps

module controller_tb;

  localparam real TCLK = 31.25;
  localparam real VMID = 0.700;
  localparam real VREF = 0.350;
  localparam real LSB  = 2.0 * VREF / 256.0;

  localparam int          RANDOM_CONVERSIONS = 10000;
  localparam int          RANDOM_BLOCK       = 100;          // conversions in one mode
  localparam int          SLOW_EVERY         = 6;            // every sixth block is slow
  localparam int          CAL_ODDS           = 25;           // one conversion in 25 raises cal
  localparam int          DOWN_ODDS          = 40;           // one conversion in 40 meets en falling
  localparam int          SHOWN              = 20;           // failures printed in full
  localparam int          STALL_CLOCKS       = 1024;         // longest wait for a conversion start
  localparam int          TOTAL_CLOCKS       = 4_000_000;
  localparam logic [31:0] SEED               = 32'h2f6e_9c41;

  // DIGIT PATTERNS
  localparam int PLUS    = 0;
  localparam int MIDDLE  = 1;      // neither comparator in the middle band
  localparam int CROSSED = 2;      // high but not low, thresholds crossed
  localparam int MINUS   = 3;

  // CONVERSION KINDS
  localparam int NONE        = 0;  // first after reset or power-down, or in a new mode
  localparam int CODE        = 1;
  localparam int CALIBRATION = 2;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b1;
  logic       mode  = 1'b1;
  logic       cal   = 1'b0;
  real        vin   = 0.700;
  logic [7:0] code;
  logic       valid;

  semper_model dut (.*);

  always #(TCLK / 2.0) clk = !clk;

  // FAILURES
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // REFERENCE ARITHMETIC
  // An input exactly on a code edge reads the lower code, because the comparisons are strict.
  function automatic int ideal_code(input real level);
    real steps;
    steps = (level - VMID) / LSB;
    if (steps > 127.0) return 127;
    if (steps <= -128.0) return -128;
    return $rtoi($ceil(steps)) - 1;
  endfunction

  function automatic int saturated(input int value);
    return value > 127 ? 127 : value < -128 ? -128 : value;
  endfunction

  function automatic int pattern_of(input real residue, input real high_error, input real low_error);
    logic above_high, above_low;
    above_high = residue > VREF / 4.0 + high_error;
    above_low  = residue > -VREF / 4.0 + low_error;
    if (above_high && above_low) return PLUS;
    if (!above_high && !above_low) return MINUS;
    return above_high ? CROSSED : MIDDLE;
  endfunction

  function automatic int digit_of(input int pattern);
    return pattern == PLUS ? 1 : pattern == MINUS ? -1 : 0;
  endfunction

  function automatic string pattern_name(input int pattern);
    case (pattern)
      PLUS:    return "+1";
      MIDDLE:  return "0 from the middle band";
      CROSSED: return "0 from high but not low";
      default: return "-1";
    endcase
  endfunction

  // Residue entering a period (0 to 7) by the RSD recursion, d1 being decided in period 0. offset is the
  // residue offset added by every doubling.
  function automatic real residue_at(input real level, input real high_error, input real low_error,
                                     input int period, input real offset = 0.0);
    real residue;
    residue = level - VMID;
    for (int i = 0; i < period; i++)
      residue = 2.0 * residue - digit_of(pattern_of(residue, high_error, low_error)) * VREF + offset;
    return residue;
  endfunction

  function automatic int recursion_code(input real level, input real high_error, input real low_error,
                                        input real offset = 0.0);
    real residue;
    int  sum, digit;
    residue = level - VMID;
    sum = 0;
    for (int i = 0; i < 7; i++) begin
      digit   = digit_of(pattern_of(residue, high_error, low_error));
      sum     = sum + digit * (64 >> i);
      residue = 2.0 * residue - digit * VREF + offset;
    end
    return sum - 1 + (residue > 0.0 ? 1 : 0);
  endfunction

  // Input whose residue entering the period is the one given, after digits all equal to the prefix.
  function automatic real directed_input(input real residue, input int period, input int prefix);
    real level;
    level = residue;
    for (int i = 0; i < period; i++) level = (level + prefix * VREF) / 2.0;
    return VMID + level;
  endfunction

  // DIE OFFSET
  // The model's residue offset, equal in every doubling, adds up to an input shift of 127/128 of it. The
  // shift is kept to whole thousandths of an LSB, so an input on the random grid stays off every code edge,
  // and off a whole LSB, so that vmid does too. The redundancy then holds while the offset and a threshold
  // error together stay under Vref/4.
  int shift_steps = 0;             // input-referred shift, thousandths of an LSB

  function automatic real shift_volts();
    return shift_steps * LSB / 1000.0;
  endfunction

  // RANDOM NUMBERS
  logic [31:0] random_state = SEED;

  function automatic int unsigned draw(input int unsigned span);
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state % span;
  endfunction

  // MONITOR
  // Conversions are counted from the rising edge of rst (tick 1 of period 0). The valid of a conversion
  // comes with tick 0 of the next one, so it is seen before the next rst edge.
  int    clocks         = 0;
  int    calibrations   = 0;
  int    power_downs    = 0;
  int    stall          = 0;
  int    since_start    = 0;
  int    starts         = 0;
  int    checked        = 0;
  int    random_checked = 0;
  int    slow_checked   = 0;
  int    planned        = 0;       // codes the stimulus expects
  int    scale          = 1;       // clocks a tick
  logic  running        = 1'b0;    // a conversion has started since reset
  logic  rst_was        = 1'b0;
  logic  wanted         = 1'b0;
  logic  seen           = 1'b0;
  int    expected       = 0;
  logic  random_now     = 1'b0;
  real   level_now      = 0.0;
  string label_now      = "";

  // The request rules and the offset register, kept by the bench
  int    kind_now       = NONE;
  int    kind_next      = NONE;
  logic  pending_cal    = 1'b0;
  int    offset_code    = 0;       // the register's content
  int    raw_now        = 0;       // raw code of the calibration under way
  logic  was_down       = 1'b1;
  logic  waking         = 1'b1;
  logic  warming_now    = 1'b0;    // the conversion under way is the warm-up one
  int    wake           = 0;       // clocks since the release
  int    warmups        = 0;
  int    read_back      = 0;
  logic  [7:0] code_was = 8'd0;

  // RUN SYNCHRONIZER
  // The controller must park from the second clock edge that sees en low, and run from the second that sees
  // it high. The pin moves a few ps or ns off the edges, so both sample it alike. The synchronizer's clock
  // stops once en is low and the core is parked, and restarts as en rises, so en rising while clk is high
  // is taken at once by a short first edge. The parking flop follows the synchronizer on the falling edge.
  logic [1:0] en_seen     = 2'b00;
  logic       parked_seen = 1'b1;
  logic       awake_seen;
  logic       clock_seen;

  assign awake_seen = en || en_seen[0] || en_seen[1] || !parked_seen;
  assign clock_seen = clk && awake_seen;

  always @(posedge clock_seen or negedge rst_n)
    if (!rst_n) en_seen <= 2'b00;
    else en_seen <= {en_seen[0], en};

  always @(negedge clock_seen or negedge rst_n)
    if (!rst_n) parked_seen <= 1'b1;
    else parked_seen <= !en_seen[1];

  // SWITCH LINES
  // Parked, rst, a_top, a_fb, a_out, a_m, b_top, b_fb, b_out and b_m hold vout, the summing node, both top
  // plates and all four bottom plates at vmid, and every other line, the strobe and both mux selects are low.
  localparam logic [22:0] PARKED = 23'b0110_1100_1010_1101_0000_000;

  logic [22:0] lines;

  assign lines = {dut.strobe, dut.rst, dut.a_top, dut.a_sum, dut.a_fb, dut.a_out, dut.a_in, dut.a_p, dut.a_m,
                  dut.a_n, dut.b_top, dut.b_sum, dut.b_fb, dut.b_out, dut.b_p, dut.b_m, dut.b_n, dut.cmp_in,
                  dut.cmp_out, dut.thr_q, dut.thr_mid, dut.mux_vin, dut.mux_vmid};

  // EDGES
  // code and valid move only on a rising clock edge, or as rst_n falls, and valid is high for one clock.
  realtime rise_time  = 0.0;
  realtime valid_rose = 0.0;

  always @(posedge clk) rise_time = $realtime;

  always @(code or valid)
    if (rst_n === 1'b1 && $realtime != rise_time)
      fail($sformatf("code or valid moved %0.3f ns after a clock edge", $realtime - rise_time));

  always @(valid)
    if (valid === 1'b1) valid_rose = $realtime;
    else if (rst_n === 1'b1 && $realtime - valid_rose != TCLK)
      fail($sformatf("valid high for %0.3f ns", $realtime - valid_rose));

  // BIAS ENABLE
  // Checked against the bench's own flops at each rising edge of clk, where neither en nor rst_n moves.
  // bias_en may rise only with en, and with rst_n high it may fall only on a falling clock edge, half a
  // clock or more after the lines parked, with the synchronizer clear.
  realtime fall_time        = 0.0;
  realtime lines_parked_at  = 0.0;
  int      bias_falls       = 0;

  always @(negedge clk) fall_time = $realtime;

  always @(lines)
    if (lines === PARKED) lines_parked_at = $realtime;

  always @(posedge clk)
    if (dut.bias_en !== awake_seen)
      fail($sformatf("bias_en %b with en %b, synchronizer %b and parking flop %b", dut.bias_en, en, en_seen,
                     parked_seen));

  always @(posedge dut.bias_en)
    if (en !== 1'b1) fail("bias_en rose with en low");

  always @(negedge dut.bias_en)
    if (rst_n === 1'b1) begin
      bias_falls++;
      if (en !== 1'b0 || en_seen !== 2'b00) fail($sformatf("bias_en fell with en %b, synchronizer %b", en, en_seen));
      if (clk !== 1'b0 || $realtime != fall_time) fail("bias_en fell off a falling clock edge");
      if (lines !== PARKED) fail($sformatf("bias_en fell with lines %b", lines));
      else if ($realtime - lines_parked_at < TCLK / 2.0)
        fail($sformatf("bias_en fell %0.3f ns after the lines parked", $realtime - lines_parked_at));
    end

  // STOPPED CLOCK
  // Once en is low and the core is parked, no edge may reach a register. Watched on every internal clock
  // while the clock pin keeps running.
  logic    stopped;
  int      stopped_clocks = 0;
  int      stray_edges    = 0;

  assign stopped = en === 1'b0 && en_seen === 2'b00 && parked_seen === 1'b1;

  always @(posedge clk)
    if (stopped) stopped_clocks++;

  logic [6:0] clocks_inside;

  assign clocks_inside = {dut.sequencer.free_clk, dut.sequencer.run_clk, dut.sequencer.tick_clk,
                          dut.sequencer.period_clk, dut.sequencer.conversion_clk, dut.sequencer.offset_clk,
                          dut.sequencer.code_clk};

  always @(clocks_inside)
    if (stopped) begin
      stray_edges++;
      fail($sformatf("clock edge inside the controller while stopped (free, run, tick, period, conversion, offset, code: %b)",
                     clocks_inside));
    end

  task automatic finish_run(input logic complete);
    if (complete && checked != planned)
      fail($sformatf("%0d codes checked against %0d planned", checked, planned));
    if (complete && read_back != calibrations)
      fail($sformatf("%0d calibration results read against %0d calibrations", read_back, calibrations));
    if (complete && (stopped_clocks == 0 || bias_falls == 0 || warmups == 0))
      fail($sformatf("%0d stopped clocks, %0d bias falls and %0d warm-up conversions seen", stopped_clocks,
                     bias_falls, warmups));
    if (failures > SHOWN) $display("%0d more failures not shown", failures - SHOWN);
    $display("checked %0d codes (%0d random, %0d in slow mode), %0d calibrations and %0d power-downs in %0d clocks",
             checked, random_checked, slow_checked, calibrations, power_downs, clocks);
    $display("read %0d calibration results, watched %0d warm-up conversions and %0d clocks stopped (%0d stray edges)",
             read_back, warmups, stopped_clocks, stray_edges);
    $display("failures = %0d", failures);
    $finish;
  endtask

  always @(negedge clk) begin
    logic down, request, reading;
    clocks++;
    if (clocks > TOTAL_CLOCKS) begin
      fail($sformatf("watchdog, the run exceeded %0d clocks", TOTAL_CLOCKS));
      finish_run(1'b0);
    end

    // RESET AND POWER-DOWN
    // A calibration cut short leaves its request pending, and only rst_n clears the register.
    down = !rst_n || !en_seen[1];
    if (down) begin
      if (valid !== 1'b0) fail(rst_n ? "valid while powered down" : "valid during reset");
      if (code !== 8'd0) fail($sformatf("code %b while %s", code, rst_n ? "powered down" : "in reset"));
      if (lines !== PARKED || dut.fast !== 1'b1)
        fail($sformatf("not parked while %s: lines %b, fast %b", rst_n ? "powered down" : "in reset", lines,
                       dut.fast));
      if (!rst_n) begin
        offset_code = 0;
        pending_cal = 1'b0;
      end else if (dut.sequencer.offset !== offset_code[7:0])
        fail($sformatf("offset register %0d while powered down, %0d before", $signed(dut.sequencer.offset),
                       offset_code));
      if (rst_n && !was_down) power_downs++;
      running     = 1'b0;
      warming_now = 1'b0;
      wanted      = 1'b0;
      kind_now    = NONE;
      stall       = 0;
      wake     = 0;
      waking   = 1'b1;
    end else begin
      stall++;
      if (stall > STALL_CLOCKS) begin
        fail($sformatf("watchdog, no conversion started in %0d clocks", STALL_CLOCKS));
        finish_run(1'b0);
      end
      if (running) since_start++;
      if (waking) wake++;
      if (dut.bias_en !== 1'b1) fail($sformatf("bias_en %b while running (%s)", dut.bias_en, label_now));

      // WARM-UP
      // From the release through the first conversion the core stays parked, with no strobe, and every
      // line opens at the tick 0 that ends it.
      if (waking || warming_now && since_start < 63 * scale) begin
        if (lines !== PARKED)
          fail($sformatf("lines %b in the warm-up, %0d clocks after the release", lines, wake));
      end else if (warming_now && since_start == 63 * scale && lines !== '0)
        fail($sformatf("lines %b at the tick 0 after the warm-up", lines));
      reading = running && since_start == 63 * scale && kind_now == CALIBRATION;

      // CODE
      if (valid === 1'b1) begin
        if (!wanted)
          fail($sformatf("valid from a conversion that must give none (%s)", label_now));
        else if (seen)
          fail($sformatf("second valid for one conversion (%s)", label_now));
        else begin
          checked++;
          if (random_now) random_checked++;
          if (scale == 8) slow_checked++;
          if ($signed(code) !== expected)
            fail($sformatf("%s, vin %.9f V: expected code %0d, read %0d", label_now, level_now,
                           expected, $signed(code)));
        end
        seen = 1'b1;
      end else if (valid !== 1'b0) fail($sformatf("valid unknown (%s)", label_now));
      if (valid !== 1'b1 && !reading && code !== code_was)
        fail($sformatf("code moved from %0d to %0d without valid (%s)", $signed(code_was), $signed(code), label_now));

      // CONVERSION END
      // On the edge that closes a conversion, a calibration's raw code enters the register and shows on code
      // with valid low, and the request rules decide what the next conversion is.
      if (running && since_start == 63 * scale) begin
        if (kind_now == CALIBRATION) begin
          read_back++;
          if ($signed(code) !== raw_now || valid !== 1'b0)
            fail($sformatf("code %0d with valid %b after a calibration of raw code %0d (%s)", $signed(code), valid,
                           raw_now, label_now));
          offset_code = raw_now;
          calibrations++;
        end
        request     = cal || pending_cal && kind_now != CALIBRATION;
        pending_cal = request;
        kind_next   = mode != (scale == 1) ? NONE : request ? CALIBRATION : CODE;
      end

      // CONVERSION START
      // The first conversion after a release starts on the third edge, as the run clock's first, and its
      // tick 1 would follow one tick later. It is the warm-up, with rst held, so the bench starts it by the
      // clock, and the next rising edge of rst must come exactly one conversion later.
      if (waking && wake == 2 + (mode ? 1 : 8) || dut.rst === 1'b1 && rst_was !== 1'b1) begin
        if (running) begin
          if (wanted && !seen) fail($sformatf("no valid for %s", label_now));
          if (since_start != 63 * scale + (mode ? 1 : 8))
            fail($sformatf("conversion of %0d clocks (%s)", since_start, label_now));
          kind_now    = kind_next;
          warming_now = 1'b0;
        end else begin
          if (!waking) fail("rst rose with no conversion running");
          else if (wake != 2 + (mode ? 1 : 8))
            fail($sformatf("rst rose %0d clocks after the release, in the warm-up", wake));
          pending_cal = cal || pending_cal;
          kind_now    = NONE;
          warming_now = 1'b1;
          warmups++;
        end
        if (dut.sequencer.offset !== offset_code[7:0])
          fail($sformatf("offset register %0d at a start, %0d expected", $signed(dut.sequencer.offset),
                         offset_code));
        waking      = 1'b0;
        scale       = mode ? 1 : 8;
        running     = 1'b1;
        wanted      = 1'b0;
        seen        = 1'b0;
        since_start = 0;
        stall       = 0;
        starts++;
      end

      // STROBE AT TICK 7
      if (running && dut.strobe !== (!warming_now && since_start < 63 * scale && since_start / scale % 8 == 6))
        fail($sformatf("strobe %b, %0d clocks into a conversion (%s)", dut.strobe, since_start, label_now));

      // INPUT MUX
      // Both switches are open at tick 0 of period 0 and in the warm-up, and vmid's alone is closed in a
      // calibration.
      if (!running || warming_now || since_start >= 63 * scale) begin
        if ({dut.mux_vin, dut.mux_vmid} !== 2'b00)
          fail($sformatf("input mux %b%b where both must be open (%s)", dut.mux_vin, dut.mux_vmid, label_now));
      end else if ({dut.mux_vin, dut.mux_vmid} !== (kind_now == CALIBRATION ? 2'b01 : 2'b10))
        fail($sformatf("input mux %b%b, %0d clocks into a conversion (%s)", dut.mux_vin, dut.mux_vmid,
                       since_start, label_now));
    end
    rst_was  = dut.rst;
    was_down = down;
    code_was = code;
  end

  // STIMULUS
  // The stimulus answers each conversion start with the input, the thresholds and the die offset of that
  // conversion, and says whether its code must come. A calibration samples vmid whatever vin is, and every
  // code is the raw code less the register, saturated.
  int   applied   = 0;
  logic in_random = 1'b0;

  task automatic convert(input real level, input real high_error, input real low_error,
                         input logic code_wanted, input string label);
    real sampled, offset;
    int  raw;
    wait (starts > applied);
    if (starts != applied + 1) fail($sformatf("stimulus %0d conversions late at %s", starts - applied - 1, label));
    applied          = starts;
    offset           = shift_volts() * 128.0 / 127.0;
    vin              = level;
    dut.error_high   = high_error;
    dut.error_low    = low_error;
    dut.offset_first = offset;
    dut.offset_a     = offset;
    dut.offset_b     = offset;
    sampled          = kind_now == CALIBRATION ? VMID : level;
    raw              = ideal_code(sampled + shift_volts());
    if (shift_steps != 0 && $abs(sampled + shift_volts() - VMID) < VREF
        && $abs((sampled + shift_volts() - VMID) / LSB - $floor((sampled + shift_volts() - VMID) / LSB + 0.5)) < 4.0e-4)
      fail($sformatf("input on a code edge with the die offset (%s)", label));
    if (recursion_code(sampled, high_error, low_error, offset) != raw)
      fail($sformatf("recursion gives %0d, not %0d (%s)", recursion_code(sampled, high_error, low_error, offset),
                     raw, label));
    if (code_wanted && kind_now != CODE)
      fail($sformatf("the stimulus wants a code from a conversion of kind %0d (%s)", kind_now, label));
    raw_now          = raw;
    expected         = saturated(raw - offset_code);
    wanted           = code_wanted;
    level_now        = level;
    label_now        = label;
    random_now       = in_random;
    if (code_wanted) planned++;
  endtask

  task automatic plain(input real level, input string label);
    convert(level, 0.0, 0.0, 1'b1, label);
  endtask

  task automatic discarded(input real level, input string label);
    convert(level, 0.0, 0.0, 1'b0, label);
  endtask

  task automatic calibration(input real level, input string label);
    convert(level, 0.0, 0.0, 1'b0, label);
    if (kind_now != CALIBRATION) fail($sformatf("no calibration where the stimulus expects one (%s)", label));
  endtask

  // A plain conversion whose raw code, with the die offset, is the one given
  task automatic raw_case(input int raw, input string label);
    plain(VMID + (raw + 0.5) * LSB - shift_volts(), $sformatf("%s, raw code %0d", label, raw));
  endtask

  // Reset is taken and released a few ns off the clock edge, mid-conversion.
  task automatic reset_after(input int clocks_in, input int hold);
    repeat (clocks_in) @(posedge clk);
    #7.0 rst_n = 1'b0;
    repeat (hold) @(posedge clk);
    #3.0 rst_n = 1'b1;
  endtask

  task automatic mode_after(input int clocks_in, input logic fast);
    repeat (clocks_in) @(posedge clk);
    #5.0 mode = fast;
  endtask

  task automatic cal_after(input int clocks_in, input logic value);
    repeat (clocks_in) @(posedge clk);
    #5.0 cal = value;
  endtask

  // en falls fall_delay after the edge clocks_in edges on, stays low for held edges and rises rise_delay
  // after the last of them. Started right after a conversion start, with fall_delay within a clock, en is
  // first seen low on the edge clocks_in + 1 after tick 1, and the conversion ends only if that is its last.
  task automatic power_down(input int clocks_in, input real fall_delay, input int held, input real rise_delay);
    if (clocks_in + 1 < 63 * scale) begin
      if (wanted) planned--;
      wanted = 1'b0;
    end
    repeat (clocks_in) @(posedge clk);
    #(fall_delay) en = 1'b0;
    repeat (held) @(posedge clk);
    #(rise_delay) en = 1'b1;
  endtask

  // DIRECTED CASES
  task automatic pattern_case(input string speed, input int period, input int prefix, input real residue,
                              input int pattern, input real high_error, input real low_error);
    real   level;
    string label;
    level = directed_input(residue, period, prefix);
    label = $sformatf("%s, period %0d digit %s after digits %0d", speed, period, pattern_name(pattern), prefix);
    for (int i = 0; i < period; i++)
      if (digit_of(pattern_of(residue_at(level, high_error, low_error, i), high_error, low_error)) != prefix)
        fail($sformatf("directed input misses its prefix in period %0d (%s)", i, label));
    if (pattern_of(residue_at(level, high_error, low_error, period), high_error, low_error) != pattern)
      fail($sformatf("directed input misses its pattern (%s)", label));
    if (recursion_code(level, high_error, low_error) != ideal_code(level))
      fail($sformatf("recursion gives %0d, not %0d (%s)", recursion_code(level, high_error, low_error),
                     ideal_code(level), label));
    convert(level, high_error, low_error, 1'b1, label);
  endtask

  task automatic last_bit_case(input string speed, input int prefix, input real residue);
    real   level;
    string label;
    level = directed_input(residue, 7, prefix);
    label = $sformatf("%s, period 7 residue %.3f V after digits %0d", speed, residue, prefix);
    for (int i = 0; i < 7; i++)
      if (digit_of(pattern_of(residue_at(level, 0.0, 0.0, i), 0.0, 0.0)) != prefix)
        fail($sformatf("directed input misses its prefix in period %0d (%s)", i, label));
    if (recursion_code(level, 0.0, 0.0) != ideal_code(level))
      fail($sformatf("recursion gives %0d, not %0d (%s)", recursion_code(level, 0.0, 0.0), ideal_code(level), label));
    plain(level, label);
  endtask

  // The crossed pair needs the high threshold below the low one, so both move by 100 mV and leave
  // a band of +-12.5 mV around vmid.
  task automatic directed_cases(input string speed);
    for (int period = 0; period < 7; period++)
      for (int prefix = -1; prefix <= 1; prefix++)
        if (period > 0 || prefix == 0) begin
          pattern_case(speed, period, prefix, 0.150, PLUS, 0.0, 0.0);
          pattern_case(speed, period, prefix, 0.030, MIDDLE, 0.0, 0.0);
          pattern_case(speed, period, prefix, -0.030, MIDDLE, 0.0, 0.0);
          pattern_case(speed, period, prefix, -0.150, MINUS, 0.0, 0.0);
          pattern_case(speed, period, prefix, 0.005, CROSSED, -0.1, 0.1);
          pattern_case(speed, period, prefix, -0.005, CROSSED, -0.1, 0.1);
        end
    for (int prefix = -1; prefix <= 1; prefix++) begin
      last_bit_case(speed, prefix, 0.100);
      last_bit_case(speed, prefix, 0.002);
      last_bit_case(speed, prefix, -0.002);
      last_bit_case(speed, prefix, -0.100);
    end

    // OVER-RANGE
    plain(0.0, {speed, ", vin at 0 V"});
    plain(0.2, {speed, ", vin at 0.2 V"});
    plain(VMID - VREF - 0.01, {speed, ", 10 mV below the range"});
    plain(VMID - VREF, {speed, ", bottom of the range"});
    plain(VMID - VREF + 0.5 * LSB, {speed, ", half a code above the bottom"});
    plain(VMID - VREF + 1.5 * LSB, {speed, ", one and a half codes above the bottom"});
    plain(VMID + VREF - 1.5 * LSB, {speed, ", one and a half codes below the top"});
    plain(VMID + VREF - 0.5 * LSB, {speed, ", half a code below the top"});
    plain(VMID + VREF, {speed, ", top of the range"});
    plain(VMID + VREF + 0.01, {speed, ", 10 mV above the range"});
    plain(1.2, {speed, ", vin at 1.2 V"});
    plain(1.8, {speed, ", vin at 1.8 V"});
  endtask

  // CALIBRATION CASES
  // Every conversion gets a die offset of its own, so the register shows which one calibrated.
  task automatic calibration_cases();
    // HELD ACROSS RESET
    shift_steps = 9500;
    discarded(VMID + 20.2 * LSB, "fast conversion cut by reset, cal high");
    cal = 1'b1;
    reset_after(40, 3);
    shift_steps = -6500;
    discarded(VMID - 3.3 * LSB, "first fast conversion after reset, cal held high");
    cal_after(20, 1'b0);
    shift_steps = 4500;
    calibration(VMID + 90.3 * LSB, "second fast conversion after reset, the pending calibration");
    plain(VMID - 3.3 * LSB, "first code after the calibration");
    plain(VMID + 41.9 * LSB, "second code after the calibration");

    // HELD ACROSS EN RISING
    discarded(VMID + 12.1 * LSB, "fast conversion cut by en, cal raised while powered down");
    repeat (30) @(posedge clk);
    #7.0 en = 1'b0;
    repeat (5) @(posedge clk);
    #4.0 cal = 1'b1;
    repeat (7) @(posedge clk);
    #3.0 en = 1'b1;
    shift_steps = -11500;
    discarded(VMID - 12.1 * LSB, "first fast conversion after en, cal held high");
    cal_after(20, 1'b0);
    shift_steps = 2500;
    calibration(VMID - 50.7 * LSB, "second fast conversion after en, the pending calibration");
    plain(VMID + 12.1 * LSB, "first code after en and calibration");

    // HELD ACROSS A MODE CHANGE
    plain(VMID + 61.7 * LSB, "last fast conversion, mode and cal change in it");
    mode_after(20, 1'b0);
    cal = 1'b1;
    shift_steps = 13500;
    discarded(VMID - 61.7 * LSB, "first slow conversion, cal held high");
    shift_steps = -3500;
    calibration(VMID + 1.1 * LSB, "second slow conversion, the pending calibration");
    shift_steps = 5500;
    calibration(VMID + 1.1 * LSB, "third slow conversion, cal still high");
    cal_after(100, 1'b0);
    plain(VMID - 61.7 * LSB, "first slow code after the calibrations");
    plain(VMID + 100.9 * LSB, "last slow conversion, mode changes in it");
    mode_after(250, 1'b1);
    discarded(VMID + 100.9 * LSB, "first fast conversion after the calibrations");
    plain(VMID + 100.9 * LSB, "second fast conversion after the calibrations");

    // CUT BY EN
    // A calibration cut short is made again in the first conversion after en that gives a code.
    shift_steps = -2500;
    plain(VMID + 5.7 * LSB, "fast conversion raising cal");
    cal_after(20, 1'b1);
    calibration(VMID + 40.0 * LSB, "calibration cut by en");
    cal_after(10, 1'b0);
    power_down(20, 9.0, 6, 2.0);
    discarded(VMID + 5.7 * LSB, "first fast conversion after en, calibration pending");
    calibration(VMID - 40.0 * LSB, "second fast conversion after en, the calibration made again");
    plain(VMID + 5.7 * LSB, "first code after the calibration made again");

    // SATURATION
    // A calibration of +28 and one of -29 codes, the most the model's offset gives inside the redundancy,
    // with raw codes that reach both ends of the range after correction.
    shift_steps = 28500;
    plain(VMID + 0.2 * LSB, "fast conversion raising cal, 28.5 codes of offset");
    cal_after(20, 1'b1);
    calibration(VMID - 120.0 * LSB, "calibration of +28 codes");
    cal_after(20, 1'b0);
    raw_case(127, "register +28");
    raw_case(-99, "register +28");
    raw_case(-100, "register +28");
    raw_case(-101, "register +28");
    raw_case(-128, "register +28");
    plain(0.0, "register +28, vin at 0 V");
    plain(1.8, "register +28, vin at 1.8 V");
    shift_steps = -28500;
    plain(VMID, "fast conversion raising cal, -28.5 codes of offset");
    cal_after(20, 1'b1);
    calibration(VMID + 120.0 * LSB, "calibration of -29 codes");
    cal_after(20, 1'b0);
    raw_case(-128, "register -29");
    raw_case(97, "register -29");
    raw_case(98, "register -29");
    raw_case(99, "register -29");
    raw_case(127, "register -29");
    plain(0.0, "register -29, vin at 0 V");
    plain(1.8, "register -29, vin at 1.8 V");
  endtask

  // POWER-DOWN CASES
  // en falls in every period, in turn mid-clock, 1 ps after an edge and 1 ps before one, and rises the same
  // ways. Then en is first seen on a conversion's last edge, which still gives its code, and on the edge
  // before, which does not. A pulse between two edges is never seen.
  real FALLS [3] = '{7.0, 0.001, TCLK - 0.001};
  real RISES [3] = '{TCLK - 0.001, 0.001, 11.0};

  task automatic power_down_cases(input string speed);
    int tick, slow;
    slow = speed == "slow" ? 8 : 1;
    shift_steps = 3500;
    plain(VMID - 17.3 * LSB, {speed, ", conversion raising cal"});
    cal_after(3 * slow, 1'b1);
    calibration(VMID + 17.3 * LSB, {speed, ", calibration before the power-downs"});
    cal_after(3 * slow, 1'b0);
    for (int period = 0; period < 8; period++) begin
      tick = (3 * period + 1) % 8;
      discarded(VMID + (13.3 * period - 50.2) * LSB, $sformatf("%s, conversion cut by en in period %0d tick %0d",
                                                              speed, period, tick));
      power_down((8 * period + tick - 1) * slow + (slow > 1 ? period : 0), FALLS[period % 3], 1 + 5 * period,
                 RISES[period % 3]);
      discarded(VMID + (77.7 - 21.13 * period) * LSB, $sformatf("%s, first conversion after en fell in period %0d",
                                                               speed, period));
      plain(VMID + (77.7 - 21.13 * period) * LSB, $sformatf("%s, second conversion after en fell in period %0d",
                                                           speed, period));
    end

    plain(VMID + 33.3 * LSB, {speed, ", en first seen on the last edge"});
    power_down(63 * slow - 1, TCLK - 0.001, 4, 0.001);
    discarded(VMID - 33.3 * LSB, {speed, ", first conversion after en seen on the last edge"});
    plain(VMID - 33.3 * LSB, {speed, ", second conversion after en seen on the last edge"});
    discarded(VMID + 66.6 * LSB, {speed, ", en first seen on the edge before the last"});
    power_down(63 * slow - 2, 0.001, 2, TCLK - 0.001);
    discarded(VMID - 66.6 * LSB, {speed, ", first conversion after en seen on the edge before the last"});
    plain(VMID - 66.6 * LSB, {speed, ", second conversion after en seen on the edge before the last"});

    plain(VMID + 99.9 * LSB, {speed, ", conversion with a 10 ns en pulse between edges"});
    repeat (20) @(posedge clk);
    #8.0 en = 1'b0;
    #10.0 en = 1'b1;
    plain(VMID - 99.9 * LSB, {speed, ", conversion after the pulse"});
  endtask

  // RANDOM RUN
  // Inputs sit on a grid of a thousandth of a code, half a step off every edge, so rounding in the
  // model's recursion cannot move a code. Threshold errors are drawn within +-80 mV, inside the
  // redundancy of +-87.5 mV.
  function automatic real random_level();
    real fraction;
    fraction = (draw(1000) + 0.5) / 1000.0;
    if (draw(32) == 0) return VMID + (draw(2) ? 1.0 : -1.0) * (130.0 + draw(100) + fraction) * LSB;
    return VMID + (int'(draw(262)) - 131 + fraction) * LSB;
  endfunction

  function automatic real random_error(input real bound);
    int steps;
    steps = $rtoi(bound / 1.0e-4);
    return (int'(draw(2 * steps + 1)) - steps) * 1.0e-4;
  endfunction

  // Each block has a die offset of up to 8 codes, and its threshold errors leave 2.5 mV of the redundancy.
  function automatic int random_shift();
    int steps;
    steps = int'(draw(16001)) - 8000;
    return steps % 1000 == 0 ? steps + 500 : steps;
  endfunction

  function automatic real near_edge();
    case (draw(3))
      0:       return 0.001;
      1:       return TCLK - 0.001;
      default: return (draw(31000) + 125) / 1000.0;
    endcase
  endfunction

  // Each conversion may raise cal for the next start, drop it again, or meet en falling at any clock.
  task automatic random_run();
    int   done, block, span;
    logic fast, last, fresh;
    real  level, high_error, low_error, bound;
    done      = 0;
    block     = 0;
    fresh     = 1'b0;
    in_random = 1'b1;
    while (done < RANDOM_CONVERSIONS) begin
      fast        = block % SLOW_EVERY != SLOW_EVERY - 1;
      shift_steps = random_shift();
      bound       = 0.085 - $abs(shift_volts()) * 128.0 / 127.0;
      if (bound > 0.08) bound = 0.08;
      if (fast != mode) begin
        mode_after(20, fast);
        discarded(random_level(), $sformatf("random, first of block %0d", block));
        fresh = 1'b0;
      end
      for (int i = 0; i < RANDOM_BLOCK && done < RANDOM_CONVERSIONS; i++) begin
        level      = random_level();
        high_error = random_error(bound);
        low_error  = random_error(bound);
        convert(level, high_error, low_error, 1'b0, $sformatf("random %0d", done));
        if (fresh != (kind_now == NONE))
          fail($sformatf("random %0d is of kind %0d %s power-down", done, kind_now, fresh ? "after a" : "without"));
        if (kind_now == CODE) begin
          wanted = 1'b1;
          planned++;
        end
        done++;
        fresh = 1'b0;
        span  = 63 * (fast ? 1 : 8);
        last  = i == RANDOM_BLOCK - 1 && ((block + 1) % SLOW_EVERY != SLOW_EVERY - 1) != fast;
        if (!last) begin
          if (draw(DOWN_ODDS) == 0) begin
            power_down(draw(span), near_edge(), 1 + draw(40), near_edge());
            fresh = 1'b1;
          end else if (!cal && draw(CAL_ODDS) == 0) cal_after(draw(span - 2), 1'b1);
          else if (cal && draw(2) == 0) cal_after(draw(span - 2), 1'b0);
        end
      end
      block++;
    end
  endtask

  // SEQUENCE
  initial begin
    repeat (3) @(posedge clk);
    #1.0 rst_n = 1'b1;
    discarded(VMID, "first after reset");

    directed_cases("fast");

    // FAST TO SLOW
    plain(VMID + 37.3 * LSB, "last fast conversion, mode changes in it");
    mode_after(20, 1'b0);
    discarded(VMID - 12.6 * LSB, "first slow conversion");
    plain(VMID - 12.6 * LSB, "second slow conversion");
    plain(VMID + 101.2 * LSB, "third slow conversion");

    directed_cases("slow");

    // RESET IN A SLOW CONVERSION
    discarded(VMID + 64.5 * LSB, "slow conversion cut by reset");
    reset_after(300, 4);
    discarded(VMID + 64.5 * LSB, "first slow conversion after reset");
    plain(VMID - 99.9 * LSB, "second slow conversion after reset");
    plain(VMID + 0.4 * LSB, "third slow conversion after reset");

    // SLOW TO FAST
    plain(VMID - 77.7 * LSB, "last slow conversion, mode changes in it");
    mode_after(250, 1'b1);
    discarded(VMID + 5.5 * LSB, "first fast conversion");
    plain(VMID + 5.5 * LSB, "second fast conversion");
    plain(VMID - 127.2 * LSB, "third fast conversion");

    // MODE PULSE BETWEEN STARTS
    plain(VMID + 88.8 * LSB, "fast conversion with a slow pulse on mode");
    mode_after(10, 1'b0);
    mode_after(20, 1'b1);
    plain(VMID - 44.4 * LSB, "fast conversion after the pulse");

    // RESET IN A FAST CONVERSION
    discarded(VMID + 20.2 * LSB, "fast conversion cut by reset");
    reset_after(40, 3);
    discarded(VMID - 3.3 * LSB, "first fast conversion after reset");
    plain(VMID - 3.3 * LSB, "second fast conversion after reset");
    plain(VMID + 126.6 * LSB, "third fast conversion after reset");

    calibration_cases();
    power_down_cases("fast");
    plain(VMID + 22.2 * LSB, "last fast conversion before the slow power-downs, mode changes in it");
    mode_after(20, 1'b0);
    discarded(VMID + 22.2 * LSB, "first slow conversion before the power-downs");
    power_down_cases("slow");
    plain(VMID - 22.2 * LSB, "last slow conversion before the random run, mode changes in it");
    mode_after(20, 1'b1);
    discarded(VMID - 22.2 * LSB, "first fast conversion before the random run");

    random_run();

    // The next start closes the last conversion's check.
    wait (starts > applied);
    finish_run(1'b1);
  end

endmodule
