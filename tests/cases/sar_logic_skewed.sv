`timescale 1ns / 1ps

// Test input for the drive pulse count: the SAR register with its bank drives decoded
// from a decision flop and a flag, with 0.3 ns of skew between the two. The decision
// flop keeps the last frame's value, so each of bits 9 to 1 that differs from the
// last frame's pulses the drive that must stay low.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_q,
    input  logic       comp_qb,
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

  // decision reaches the decode 0.3 ns after decided
  logic [9:1] decision_late;

  assign #0.3 decision_late = decision;
  assign dac_p = decision_late & decided;
  assign dac_n = ~decision_late & decided;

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
