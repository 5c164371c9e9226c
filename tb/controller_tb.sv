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
  localparam int          SHOWN              = 20;           // failures printed in full
  localparam int          STALL_CLOCKS       = 1024;         // longest wait for a conversion start
  localparam int          TOTAL_CLOCKS       = 4_000_000;
  localparam logic [31:0] SEED               = 32'h2f6e_9c41;

  // DIGIT PATTERNS
  localparam int PLUS    = 0;
  localparam int MIDDLE  = 1;      // neither comparator in the middle band
  localparam int CROSSED = 2;      // high but not low, thresholds crossed
  localparam int MINUS   = 3;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode  = 1'b1;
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

  // Residue entering a period (0 to 7) by the RSD recursion, d1 being decided in period 0.
  function automatic real residue_at(input real level, input real high_error, input real low_error,
                                     input int period);
    real residue;
    residue = level - VMID;
    for (int i = 0; i < period; i++)
      residue = 2.0 * residue - digit_of(pattern_of(residue, high_error, low_error)) * VREF;
    return residue;
  endfunction

  function automatic int recursion_code(input real level, input real high_error, input real low_error);
    real residue;
    int  sum, digit;
    residue = level - VMID;
    sum = 0;
    for (int i = 0; i < 7; i++) begin
      digit   = digit_of(pattern_of(residue, high_error, low_error));
      sum     = sum + digit * (64 >> i);
      residue = 2.0 * residue - digit * VREF;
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

  task automatic finish_run(input logic complete);
    if (complete && checked != planned)
      fail($sformatf("%0d codes checked against %0d planned", checked, planned));
    if (failures > SHOWN) $display("%0d more failures not shown", failures - SHOWN);
    $display("checked %0d codes (%0d random, %0d in slow mode) in %0d clocks", checked, random_checked,
             slow_checked, clocks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  always @(negedge clk) begin
    clocks++;
    if (clocks > TOTAL_CLOCKS) begin
      fail($sformatf("watchdog, the run exceeded %0d clocks", TOTAL_CLOCKS));
      finish_run(1'b0);
    end

    if (!rst_n) begin
      if (valid !== 1'b0) fail("valid during reset");
      running = 1'b0;
      wanted  = 1'b0;
      stall   = 0;
    end else begin
      stall++;
      if (stall > STALL_CLOCKS) begin
        fail($sformatf("watchdog, no conversion started in %0d clocks", STALL_CLOCKS));
        finish_run(1'b0);
      end
      if (running) since_start++;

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

      // CONVERSION START
      if (dut.rst === 1'b1 && rst_was !== 1'b1) begin
        if (running) begin
          if (wanted && !seen) fail($sformatf("no valid for %s", label_now));
          if (since_start != 63 * scale + (mode ? 1 : 8))
            fail($sformatf("conversion of %0d clocks (%s)", since_start, label_now));
        end
        scale       = mode ? 1 : 8;
        running     = 1'b1;
        wanted      = 1'b0;
        seen        = 1'b0;
        since_start = 0;
        stall       = 0;
        starts++;
      end

      // STROBE AT TICK 7
      if (running && dut.strobe !== (since_start < 63 * scale && since_start / scale % 8 == 6))
        fail($sformatf("strobe %b, %0d clocks into a conversion (%s)", dut.strobe, since_start, label_now));
    end
    rst_was = dut.rst;
  end

  // STIMULUS
  // The stimulus answers each conversion start with the input and the thresholds of that conversion,
  // and says whether its code must come.
  int   applied   = 0;
  logic in_random = 1'b0;

  task automatic convert(input real level, input real high_error, input real low_error,
                         input logic code_wanted, input string label);
    wait (starts > applied);
    if (starts != applied + 1) fail($sformatf("stimulus %0d conversions late at %s", starts - applied - 1, label));
    applied        = starts;
    vin            = level;
    dut.error_high = high_error;
    dut.error_low  = low_error;
    expected       = ideal_code(level);
    wanted         = code_wanted;
    level_now      = level;
    label_now      = label;
    random_now     = in_random;
    if (code_wanted) planned++;
  endtask

  task automatic plain(input real level, input string label);
    convert(level, 0.0, 0.0, 1'b1, label);
  endtask

  task automatic discarded(input real level, input string label);
    convert(level, 0.0, 0.0, 1'b0, label);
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

  function automatic real random_error();
    return (int'(draw(1601)) - 800) * 1.0e-4;
  endfunction

  task automatic random_run();
    int   done, block;
    logic fast;
    real  level, high_error, low_error;
    done      = 0;
    block     = 0;
    in_random = 1'b1;
    while (done < RANDOM_CONVERSIONS) begin
      fast = block % SLOW_EVERY != SLOW_EVERY - 1;
      if (fast != mode) begin
        mode_after(20, fast);
        discarded(random_level(), $sformatf("random, first of block %0d", block));
      end
      for (int i = 0; i < RANDOM_BLOCK && done < RANDOM_CONVERSIONS; i++) begin
        level      = random_level();
        high_error = random_error();
        low_error  = random_error();
        convert(level, high_error, low_error, 1'b1, $sformatf("random %0d", done));
        done++;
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

    random_run();

    // The next start closes the last conversion's check.
    wait (starts > applied);
    finish_run(1'b1);
  end

endmodule
