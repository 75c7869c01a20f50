`timescale 1ns / 1ps

// Self-checking testbench and reset test of sar_logic, around a model of the arrays and comparator
module tb_sar_logic;

  localparam real ClockPeriod = 31.25;
  localparam real Lsb = 3.0 / 1024.0;
  localparam real DecisionDelay = 6.0;
  localparam real LateResolve = 2.0;
  // A residue this close to zero leaves the comparator undecided at the register edge.
  localparam real UndecidedWindow = 0.01 * Lsb;
  localparam int MaxLevels = 2048;
  localparam int MaxReports = 30;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp_q;
  logic       comp_qb;
  logic       sample;
  logic       compare;
  logic [8:0] dac_p;
  logic [8:0] dac_n;
  logic [9:0] data;
  logic       valid;

  sar_logic dut (.*);

  always #(ClockPeriod / 2.0) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int seed = 7;

  task automatic fail(input string what);
    failures++;
    if (failures <= MaxReports) $display("error: %0t: %s", $realtime, what);
  endtask

  // arrays and comparator
  real vin = 0.0;
  real held = 0.0;
  bit  undecided = 1'b0;

  always @(negedge sample) begin
    held = vin;
    undecided = 1'b0;
  end

  function automatic real residue();
    real r = held;
    for (int i = 0; i < 9; i++) begin
      if (dac_p[i] === 1'b1) r -= Lsb * (1 << i);
      if (dac_n[i] === 1'b1) r += Lsb * (1 << i);
    end
    return r;
  endfunction

  // The comparator clock is !clk gated by compare, so it evaluates in the low half.
  // When it is undecided, both outputs sit at one level that every flop reads alike,
  // and the latch resolves either way after the register edge.
  always @(negedge clk)
    if (compare === 1'b1) begin : evaluate
      real r;
      bit  level;
      r = residue();
      if (r > UndecidedWindow || r < -UndecidedWindow) begin
        #(DecisionDelay);
        comp_q  = r > 0.0;
        comp_qb = !(r > 0.0);
      end else begin
        undecided = 1'b1;
        level = $random(seed) & 1;
        #(DecisionDelay);
        comp_q  = level;
        comp_qb = level;
        @(posedge clk);
        #(LateResolve);
        level = $random(seed) & 1;
        comp_q  = level;
        comp_qb = !level;
      end
    end

  // unknown outputs
  logic reset_seen = 1'b0;

  function automatic int unknown_bits();
    logic [30:0] outputs;
    int n = 0;
    outputs = {sample, compare, dac_p, dac_n, data, valid};
    for (int i = 0; i < 31; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check_reset_values(input string when);
    int unknown = unknown_bits();
    unknown_outputs += unknown;
    if (unknown != 0)
      $display("error: %0t: %0d unknown outputs %s", $realtime, unknown, when);
    else if ({sample, compare, dac_p, dac_n, data, valid} !== 31'd0)
      fail($sformatf("outputs not at their reset values %s", when));
  endtask

  always @(clk) begin
    #1;
    if (reset_seen && rst_n === 1'b1) begin : scan
      int unknown;
      unknown = unknown_bits();
      unknown_outputs += unknown;
      if (unknown != 0) $display("error: %0t: %0d unknown outputs", $realtime, unknown);
    end
  end

  // frame sequence
  int         frame_cycle = -1;
  int         edges_since_release = 0;
  logic [8:0] last_dac_p = '0;
  logic [8:0] last_dac_n = '0;
  logic [9:0] last_data = '0;

  task automatic check_frame(input int c);
    int         banks;
    logic [8:0] mask;
    banks = c >= 7 ? c - 6 : 0;
    mask  = 9'h1ff & ~(9'h1ff >> banks);
    if (sample !== (c >= 1 && c <= 5)) fail($sformatf("sample wrong in cycle %0d", c));
    if (compare !== (c >= 6)) fail($sformatf("compare wrong in cycle %0d", c));
    if (valid !== (c == 0)) fail($sformatf("valid wrong in cycle %0d", c));
    if ((dac_p | dac_n) !== mask)
      fail($sformatf("banks %b/%b in cycle %0d, expected %b switched", dac_p, dac_n, c, mask));
    if ((dac_p & dac_n) !== 9'd0) fail($sformatf("both sides of a bank switched in cycle %0d", c));
    if (c >= 8 && ((dac_p & last_dac_p) !== last_dac_p || (dac_n & last_dac_n) !== last_dac_n))
      fail($sformatf("a switched bank changed side in cycle %0d", c));
    if (c != 0 && data !== last_data) fail($sformatf("data changed in cycle %0d", c));
    last_dac_p = dac_p;
    last_dac_n = dac_n;
    last_data  = data;
  endtask

  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'b1) begin
      frame_cycle = -1;
      edges_since_release = 0;
      last_dac_p = '0;
      last_dac_n = '0;
      last_data  = '0;
      if (reset_seen) check_reset_values("during reset");
    end else begin
      edges_since_release++;
      if (frame_cycle >= 0) begin
        frame_cycle = (frame_cycle + 1) % 16;
        check_frame(frame_cycle);
      end else if (sample === 1'b1) begin
        if (edges_since_release != 3)
          fail($sformatf("first sample %0d edges after reset release", edges_since_release));
        frame_cycle = 1;
        check_frame(frame_cycle);
      end else if ({sample, compare, dac_p, dac_n, data, valid} !== 31'd0) begin
        fail("outputs left their reset values before the first frame");
      end
    end
  end

  // conversions
  function automatic int ideal_code(input real level);
    real position = level / Lsb;
    if (position >= 511.0) return 1023;
    if (position < -511.0) return 0;
    return $rtoi(position + 1024.0) - 512;
  endfunction

  real levels[MaxLevels];
  bit  at_transition[MaxLevels];
  int  level_count = 0;
  int  undecided_count = 0;
  int  resolved_low = 0;
  int  resolved_high = 0;
  int  transition_count = 0;
  int  converted = 0;

  // Only a level within the window of a transition inside the range can leave
  // a residue of zero at some decision.
  function automatic bit near_transition(input real level);
    real position = level / Lsb;
    int  nearest = $rtoi(position + 1024.5) - 1024;
    return nearest >= -511 && nearest <= 511 &&
           (position - nearest) * Lsb <= UndecidedWindow &&
           (nearest - position) * Lsb <= UndecidedWindow;
  endfunction

  task automatic add_level(input real level);
    if (level_count >= MaxLevels) $fatal(1, "level table full");
    levels[level_count] = level;
    at_transition[level_count] = near_transition(level);
    if (at_transition[level_count]) transition_count++;
    level_count++;
  endtask

  task automatic convert(input int index);
    logic [9:0] code;
    int         low;
    int         high;
    @(posedge sample);
    vin = levels[index];
    @(posedge valid);
    #1;
    code = data;
    converted++;
    if (undecided) undecided_count++;
    if (undecided != at_transition[index])
      fail($sformatf("level %0.6f V %s", levels[index],
                     undecided ? "left the comparator undecided" : "on a transition was decided"));
    low  = ideal_code(levels[index] - 2.0 * UndecidedWindow);
    high = ideal_code(levels[index] + 2.0 * UndecidedWindow);
    if (undecided && low != high) begin
      if (code === low) resolved_low++;
      if (code === high) resolved_high++;
    end
    if (undecided ? (code !== low && code !== high) : code !== ideal_code(levels[index]))
      fail($sformatf("level %0.6f V gave code %0d, expected %0d%s", levels[index], code,
                     ideal_code(levels[index]), undecided ? $sformatf(" or %0d", low) : ""));
  endtask

  task automatic convert_range(input int first, input int last);
    for (int i = first; i < last; i++) convert(i);
  endtask

  // Reset is asserted off the clock edge, checked before the next edge, and
  // released off the edge again.
  task automatic reset_in_cycle(input int c);
    do begin
      @(posedge clk);
      #2;
    end while (frame_cycle != c);
    #3;
    rst_n = 1'b0;
    #1;
    check_reset_values($sformatf("1 ns after reset in cycle %0d", c));
    repeat (2) @(posedge clk);
    #7.3;
    rst_n = 1'b1;
  endtask

  int centres_end;
  int transitions_end;
  int random_end;

  // major transitions, offsets from them in LSB, and levels exactly on a transition
  int  transitions[7] = '{-384, -256, -128, 0, 128, 256, 384};
  real offsets[10] = '{-4.3, -2.7, -1.1, -0.5, -0.1, 0.1, 0.5, 1.1, 2.7, 4.3};
  int  exact[10] = '{0, -256, 256, -128, 128, 1, -1, 255, -255, 511};

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // test levels
    for (int c = 0; c < 1024; c++) add_level((c - 512 + 0.5) * Lsb);
    centres_end = level_count;
    foreach (transitions[t])
      foreach (offsets[o]) add_level((transitions[t] + offsets[o]) * Lsb);
    add_level(-1.7);
    add_level(-1.5);
    add_level(-1.499);
    add_level(1.499);
    add_level(1.5);
    add_level(1.7);
    transitions_end = level_count;
    for (int i = 0; i < 300; i++)
      add_level((real'($unsigned($random(seed))) / 4294967296.0 - 0.5) * 3.1);
    random_end = level_count;
    for (int repeat_index = 0; repeat_index < 4; repeat_index++)
      foreach (exact[e]) add_level(exact[e] * Lsb);

    // power-up reset with the latch unknown
    rst_n   = 1'bx;
    comp_q  = 1'bx;
    comp_qb = 1'bx;
    #1;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    check_reset_values("1 ns after power-up reset");
    #(3 * ClockPeriod);
    comp_q  = 1'b0;
    comp_qb = 1'b1;
    #7.3;
    rst_n = 1'b1;

    convert_range(0, centres_end);
    reset_in_cycle(10);
    convert_range(centres_end, transitions_end);
    convert_range(transitions_end, random_end);
    reset_in_cycle(3);
    convert_range(random_end, level_count);

    if (converted != level_count) fail($sformatf("%0d of %0d levels converted", converted, level_count));
    if (undecided_count != transition_count)
      fail($sformatf("%0d conversions were undecided, %0d levels are at a transition",
                     undecided_count, transition_count));
    // Both neighbours must turn up, or the late resolution was never exercised.
    if (resolved_low == 0 || resolved_high == 0)
      fail($sformatf("undecided conversions resolved %0d low and %0d high", resolved_low,
                     resolved_high));
    $display("note: %0d conversions, %0d undecided (%0d resolved low, %0d high)", converted,
             undecided_count, resolved_low, resolved_high);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Bound the run by the number of frames it needs, so a stuck sequence fails.
  initial begin
    #1;
    #((level_count + 10) * 2 * 16 * ClockPeriod);
    $fatal(1, "timed out after %0d of %0d conversions", converted, level_count);
  end

endmodule
