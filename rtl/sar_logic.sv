// SAR register for the monotonic-switching converter. In each frame of 16 clocks
// the arrays return to VREF in cycle 0, the inputs are tracked in cycles 1 to 5,
// and the comparator decides once in each of cycles 6 to 15, MSB first. Each bank
// drive is a flop of its own, clocked only at its decision edge and at the frame's
// clear edge, and the code is held on data for the whole next frame, with valid
// high for the first clock of that frame (cycle 0).

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_q,
    // Only comp_q is sampled. A flop on comp_qb could read the same undecided
    // latch the other way, so the port is kept for the interface alone.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       comp_qb,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       sample,
    output logic       compare,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] data,
    output logic       valid
);

  localparam logic [3:0] LastCycle = 4'd15;

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // frame counter and phases
  logic [3:0] cycle;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle   <= '0;
      sample  <= 1'b0;
      compare <= 1'b0;
    end else begin
      cycle   <= cycle + 4'd1;
      sample  <= cycle <= 4'd4;
      compare <= cycle >= 4'd5 && cycle != LastCycle;
    end

  // bank drives, bank 8 first
  // Each drive is its own flop, so it makes at most one edge per clock and the side
  // that must not fall cannot pulse. Both flops read the one comp_q net, which the
  // SR latch holds at a logic level at the edge, so they always take opposite values.
  logic clear;

  assign clear = cycle == LastCycle;

  sar_bank bank8 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd6), .clear, .p(dac_p[8]), .n(dac_n[8]));
  sar_bank bank7 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd7), .clear, .p(dac_p[7]), .n(dac_n[7]));
  sar_bank bank6 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd8), .clear, .p(dac_p[6]), .n(dac_n[6]));
  sar_bank bank5 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd9), .clear, .p(dac_p[5]), .n(dac_n[5]));
  sar_bank bank4 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd10), .clear, .p(dac_p[4]), .n(dac_n[4]));
  sar_bank bank3 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd11), .clear, .p(dac_p[3]), .n(dac_n[3]));
  sar_bank bank2 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd12), .clear, .p(dac_p[2]), .n(dac_n[2]));
  sar_bank bank1 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd13), .clear, .p(dac_p[1]), .n(dac_n[1]));
  sar_bank bank0 (.clk, .reset_n, .comp_q, .decide(cycle == 4'd14), .clear, .p(dac_p[0]), .n(dac_n[0]));

  // output register
  logic data_clock;

  sar_clock_gate data_gate (
      .clk   (clk),
      .enable(clear),
      .gated (data_clock)
  );

  always_ff @(posedge data_clock or negedge reset_n)
    if (!reset_n) data <= '0;
    else          data <= {dac_p, comp_q};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) valid <= 1'b0;
    else          valid <= cycle == LastCycle;

endmodule

/* verilator lint_off DECLFILENAME */
// One bank's pair of drives, clocked only at its decision edge and the clear edge
module sar_bank (
    input  logic clk,
    input  logic reset_n,
    input  logic comp_q,
    input  logic decide,
    input  logic clear,
    output logic p,
    output logic n
);

  logic gated;

  sar_clock_gate gate (
      .clk   (clk),
      .enable(decide || clear),
      .gated (gated)
  );

  always_ff @(posedge gated or negedge reset_n)
    if (!reset_n) begin
      p <= 1'b0;
      n <= 1'b0;
    end else begin
      p <= comp_q && !clear;
      n <= !comp_q && !clear;
    end

endmodule

// Latch-based clock gate: the enable is taken while clk is low, so gated cannot
// glitch. Synthesis gets the flow's own gate, which maps onto the kit's cell.
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE clock_gate (
      .CK (clk),
      .E  (enable),
      .GCK(gated)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule
/* verilator lint_on DECLFILENAME */
