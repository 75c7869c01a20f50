`timescale 1ns / 1ps

// Gate-level testbench of the routed SAR register, with the flow's delays
module tb_sar_gates;

  localparam real ClockPeriod = 31.25;
  // Clock and reset as in the converter bench: edges at 16.125 + 31.25 n ns,
  // reset released at 150.5 ns, so frame 0 starts at the second edge after it.
  localparam real FirstEdge = 16.125;
  localparam real ResetRelease = 150.5;
  localparam real FirstFrame = FirstEdge + 6 * ClockPeriod;
  localparam real FrameLength = 16 * ClockPeriod;
  localparam real DecisionDelay = 6.0;
  localparam int MaxFrames = 4096;
  localparam int MaxReports = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp_q = 1'b0;
  logic       comp_qb = 1'b1;
  logic       sample;
  logic       compare;
  logic [8:0] dac_p;
  logic [8:0] dac_n;
  logic [9:0] data;
  logic       valid;

  sar_logic dut (.*);

  // options
  int    frames = 0;
  int    seed = 1;
  int    vcd_first = -1;
  int    vcd_stop = -1;
  string decision_file;
  string sdf_file;
  string vcd_file;
  logic [9:0] decisions[MaxFrames];

  int failures = 0;
  int drive_pulses = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= MaxReports) $display("error: %0t: %s", $realtime, what);
  endtask

  initial begin
    if (!$value$plusargs("frames=%d", frames) || frames < 1 || frames > MaxFrames)
      $fatal(1, "+frames=N (1 to %0d) is required", MaxFrames);
    if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("decisions=%s", decision_file)) begin
      for (int f = 0; f < MaxFrames; f++) decisions[f] = 10'bx;
      $readmemb(decision_file, decisions);
      for (int f = 0; f < frames; f++)
        if ($isunknown(decisions[f])) $fatal(1, "%s holds no decisions for frame %0d", decision_file, f);
    end else begin
      for (int f = 0; f < frames; f++) decisions[f] = 10'($urandom(seed));
    end
    // the comparator stays low after the last frame
    for (int f = frames; f < MaxFrames; f++) decisions[f] = '0;
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      if (!$value$plusargs("vcd_first=%d", vcd_first) || !$value$plusargs("vcd_stop=%d", vcd_stop)
          || vcd_first < 0 || vcd_stop <= vcd_first || vcd_stop > frames)
        $fatal(1, "+vcd needs +vcd_first and +vcd_stop within the %0d frames", frames);
    end
  end

  // clock and reset
  initial begin
    #(FirstEdge);
    forever begin
      clk = 1'b1;
      #(ClockPeriod / 2.0);
      clk = 1'b0;
      #(ClockPeriod / 2.0);
    end
  end

  initial begin
    #(ResetRelease);
    rst_n = 1'b1;
  end

  // comparator and SR latch
  // The comparator evaluates in the low half of each compare cycle, and the latch
  // holds its decision through the high half.
  int decision_index = 0;

  always @(negedge clk)
    if (compare === 1'b1) begin : evaluate
      int frame;
      int bit_index;
      frame = decision_index / 10;
      bit_index = 9 - decision_index % 10;
      decision_index++;
      #(DecisionDelay);
      comp_q  = frame < frames ? decisions[frame][bit_index] : 1'b0;
      comp_qb = !comp_q;
    end

  // reference register
  // It follows the frame from reset release, one clock at a time.
  int         edges = 0;
  logic [8:0] expected_p = '0;
  logic [8:0] expected_n = '0;
  logic [8:0] previous_p = '0;
  logic [8:0] previous_n = '0;
  logic [9:0] expected_data = '0;
  logic       expected_valid = 1'b0;
  int         toggles_p[9];
  int         toggles_n[9];
  logic [8:0] last_p = '0;
  logic [8:0] last_n = '0;

  initial
    for (int k = 0; k < 9; k++) begin
      toggles_p[k] = 0;
      toggles_n[k] = 0;
    end

  // Edges of a drive beyond the one the reference calls for in a cycle are counted,
  // two to a pulse, so a drive that must not move and one that moves back both count.
  always @(dac_p or dac_n) begin
    for (int k = 0; k < 9; k++) begin
      if (dac_p[k] !== last_p[k]) toggles_p[k]++;
      if (dac_n[k] !== last_n[k]) toggles_n[k]++;
    end
    last_p = dac_p;
    last_n = dac_n;
  end

  function automatic int pulses(input int toggles, input bit moves);
    return toggles > int'(moves) ? (toggles - int'(moves) + 1) / 2 : 0;
  endfunction

  always @(posedge clk) begin : reference
    int frame;
    int cycle;
    int decision;
    if (rst_n !== 1'b1) begin
      for (int k = 0; k < 9; k++) begin
        toggles_p[k] = 0;
        toggles_n[k] = 0;
      end
    end else begin
      // cycle of the frame that this edge starts
      edges++;
      frame = (edges - 2) / 16;
      cycle = (edges - 2) % 16;
      if (edges < 2) begin
        frame = -1;
        cycle = -1;
      end

      // account for the cycle that this edge ends
      for (int k = 0; k < 9; k++) begin
        drive_pulses += pulses(toggles_p[k], expected_p[k] != previous_p[k]);
        drive_pulses += pulses(toggles_n[k], expected_n[k] != previous_n[k]);
        toggles_p[k] = 0;
        toggles_n[k] = 0;
      end
      previous_p = expected_p;
      previous_n = expected_n;

      expected_valid = cycle == 0 && frame > 0;
      if (cycle == 0) begin
        if (frame > 0) expected_data = decisions[frame - 1];
        expected_p = '0;
        expected_n = '0;
      end else if (cycle >= 7) begin
        decision = cycle - 7;
        expected_p[8 - decision] = decisions[frame][9 - decision];
        expected_n[8 - decision] = !decisions[frame][9 - decision];
      end

      // outputs settle well within the half cycle
      #(ClockPeriod / 2.0 - 1.0);
      if (dac_p !== expected_p || dac_n !== expected_n)
        fail($sformatf("banks %b/%b, expected %b/%b", dac_p, dac_n, expected_p, expected_n));
      if (valid !== expected_valid) fail($sformatf("valid %b, expected %b", valid, expected_valid));
      if (data !== expected_data) fail($sformatf("data %b, expected %b", data, expected_data));
      if (cycle >= 0 && sample !== (cycle >= 1 && cycle <= 5)) fail("sample wrong");
      if (cycle >= 0 && compare !== (cycle >= 6)) fail("compare wrong");
    end
  end

  // activity record and run length
  // The record starts 1 ns ahead of a frame's first edge, so that it holds every
  // edge of its frames and no other.
  initial begin
    #1;
    if (vcd_first >= 0) begin
      #(FirstFrame + vcd_first * FrameLength - 2.0);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      #((vcd_stop - vcd_first) * FrameLength);
      // A last timestamp marks the end of the span for the power tool.
      $dumpall;
    end else begin
      #(FirstFrame + (frames + 1) * FrameLength + ClockPeriod - 1.0);
    end
    if (decision_index < 10 * frames && vcd_first < 0)
      fail($sformatf("%0d of %0d decisions taken", decision_index, 10 * frames));
    $display("drive_pulses = %0d", drive_pulses);
    $display("gate_failures = %0d", failures);
    $finish;
  end

endmodule
