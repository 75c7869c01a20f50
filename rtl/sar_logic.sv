// SAR register for the monotonic-switching converter. In each frame of 16 clocks
// the arrays return to VREF in cycle 0, the inputs are tracked in cycles 1 to 5,
// and the comparator decides once in each of cycles 6 to 15, MSB first. Of the
// flops, only the four of the Gray-coded cycle counter see every clock. The reset
// release, the phases, the banks (three to a gate) and the output register sit
// behind clock gates that open only at the edges where they can change, and the
// code is held on data for the whole next frame, with valid high in its cycle 0.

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
  // The two flops share the output register's gate, which stays open while reset_n
  // is low, so they see every edge up to the release and one a frame after it.
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       data_clock;

  always_ff @(posedge data_clock or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // frame counter
  // The code is Gray, so one flop toggles per clock. Every decode reads the cycle
  // number, and synthesis folds the conversion into the decodes.
  function automatic logic [3:0] binary(input logic [3:0] code);
    logic [3:0] count;
    count[3] = code[3];
    for (int i = 2; i >= 0; i--) count[i] = count[i + 1] ^ code[i];
    return count;
  endfunction

  logic [3:0] code;
  logic [3:0] cycle;

  assign cycle = binary(code);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code <= '0;
    else          code <= (cycle + 4'd1) ^ ((cycle + 4'd1) >> 1);

  // phases
  // The three flops see only the edges that leave cycles 15, 0 and 5, where one of
  // them changes.
  logic phase_clock;

  sar_clock_gate phase_gate (
      .clk   (clk),
      .enable(cycle == LastCycle || cycle == 4'd0 || cycle == 4'd5),
      .gated (phase_clock)
  );

  always_ff @(posedge phase_clock or negedge reset_n)
    if (!reset_n) begin
      sample  <= 1'b0;
      compare <= 1'b0;
      valid   <= 1'b0;
    end else begin
      sample  <= cycle == 4'd0;
      compare <= cycle == 4'd5;
      valid   <= cycle == LastCycle;
    end

  // bank drives, bank 8 first
  // Each drive is its own flop, so it makes at most one edge per clock and the side
  // that must not fall cannot pulse. Both flops read the one comp_q net, which the
  // SR latch holds at a logic level at the edge, so they always take opposite values.
  logic       clear;
  logic       set_p;
  logic       set_n;
  logic [8:0] load;

  assign clear = cycle == LastCycle;
  assign set_p = comp_q && !clear;
  assign set_n = !comp_q && !clear;

  assign load[8] = cycle == 4'd6 || clear;
  assign load[7] = cycle == 4'd7 || clear;
  assign load[6] = cycle == 4'd8 || clear;
  assign load[5] = cycle == 4'd9 || clear;
  assign load[4] = cycle == 4'd10 || clear;
  assign load[3] = cycle == 4'd11 || clear;
  assign load[2] = cycle == 4'd12 || clear;
  assign load[1] = cycle == 4'd13 || clear;
  assign load[0] = cycle == 4'd14 || clear;

  // A gate opens at its three banks' decisions and at the clear. Each bank holds
  // its drives through the other two decisions.
  logic upper_clock;
  logic middle_clock;
  logic lower_clock;

  sar_clock_gate upper_gate (.clk, .enable(|load[8:6]), .gated(upper_clock));
  sar_clock_gate middle_gate (.clk, .enable(|load[5:3]), .gated(middle_clock));
  sar_clock_gate lower_gate (.clk, .enable(|load[2:0]), .gated(lower_clock));

  sar_bank bank8 (.clock(upper_clock), .reset_n, .load(load[8]), .set_p, .set_n, .p(dac_p[8]), .n(dac_n[8]));
  sar_bank bank7 (.clock(upper_clock), .reset_n, .load(load[7]), .set_p, .set_n, .p(dac_p[7]), .n(dac_n[7]));
  sar_bank bank6 (.clock(upper_clock), .reset_n, .load(load[6]), .set_p, .set_n, .p(dac_p[6]), .n(dac_n[6]));
  sar_bank bank5 (.clock(middle_clock), .reset_n, .load(load[5]), .set_p, .set_n, .p(dac_p[5]), .n(dac_n[5]));
  sar_bank bank4 (.clock(middle_clock), .reset_n, .load(load[4]), .set_p, .set_n, .p(dac_p[4]), .n(dac_n[4]));
  sar_bank bank3 (.clock(middle_clock), .reset_n, .load(load[3]), .set_p, .set_n, .p(dac_p[3]), .n(dac_n[3]));
  sar_bank bank2 (.clock(lower_clock), .reset_n, .load(load[2]), .set_p, .set_n, .p(dac_p[2]), .n(dac_n[2]));
  sar_bank bank1 (.clock(lower_clock), .reset_n, .load(load[1]), .set_p, .set_n, .p(dac_p[1]), .n(dac_n[1]));
  sar_bank bank0 (.clock(lower_clock), .reset_n, .load(load[0]), .set_p, .set_n, .p(dac_p[0]), .n(dac_n[0]));

  // output register
  sar_clock_gate data_gate (
      .clk   (clk),
      .enable(clear || !reset_n),
      .gated (data_clock)
  );

  always_ff @(posedge data_clock or negedge reset_n)
    if (!reset_n) data <= '0;
    else          data <= {dac_p, comp_q};

endmodule

/* verilator lint_off DECLFILENAME */
// One bank's pair of drives, loaded at its decision and at the clear
module sar_bank (
    input  logic clock,
    input  logic reset_n,
    input  logic load,
    input  logic set_p,
    input  logic set_n,
    output logic p,
    output logic n
);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      p <= 1'b0;
      n <= 1'b0;
    end else if (load) begin
      p <= set_p;
      n <= set_n;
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
