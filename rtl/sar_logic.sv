// SAR register for the monotonic-switching converter. In each frame of 16 clocks
// the arrays return to VREF in cycle 0, the inputs are tracked in cycles 1 to 5,
// and the comparator decides once in each of cycles 6 to 15, MSB first. Each decision
// is held in one flop, and the bank drives and the code bit are decoded from that
// flop and a registered flag, so an undecided comparator can never switch both or
// neither bank. The code is held on data for the whole next frame, and valid is
// high for the first clock of that frame (cycle 0).

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_q,
    // Only comp_q is sampled. A second flop on comp_qb could read the same
    // undecided latch the other way, so the port is kept for the interface alone.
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

  // decisions, bit 9 first
  logic [9:1] decision;
  logic [9:1] decided;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      decision <= '0;
      decided  <= '0;
    end else if (cycle == LastCycle) begin
      decided <= '0;
    end else begin
      for (int b = 1; b <= 9; b++)
        if (cycle == 4'(15 - b)) begin
          decision[b] <= comp_q;
          decided[b]  <= 1'b1;
        end
    end

  // Bank drives are decoded, not registered. decision and decided change on the
  // same edge, so the side that does not fall can see a pulse as short as the
  // clock-to-output skew of the two flops. The buffer chains filter it.
  assign dac_p = decision & decided;
  assign dac_n = ~decision & decided;

  // output register
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      data  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= cycle == LastCycle;
      if (cycle == LastCycle) data <= {decision, comp_q};
    end

endmodule
