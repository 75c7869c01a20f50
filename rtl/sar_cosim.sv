// Single-vector wrapper of sar_logic for d_cosim
module sar_cosim (
    input  logic [3:0]  in,
    output logic [30:0] out
);

  sar_logic core (
      .clk    (in[3]),
      .rst_n  (in[2]),
      .comp_q (in[1]),
      .comp_qb(in[0]),
      .sample (out[30]),
      .compare(out[29]),
      .dac_p  (out[28:20]),
      .dac_n  (out[19:11]),
      .data   (out[10:1]),
      .valid  (out[0])
  );

endmodule
