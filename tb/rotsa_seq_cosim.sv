// ============================================================================
// rotsa_seq_cosim.sv  One-vector wrapper of rotsa_seq for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module rotsa_seq_cosim (
    input  logic [1:0] in,
    output logic [1:0] out
);

  // in = {pd, clk}, out = {ready, int_rst}
  rotsa_seq sequencer (
      .clk    (in[0]),
      .pd     (in[1]),
      .int_rst(out[0]),
      .ready  (out[1])
  );

endmodule
