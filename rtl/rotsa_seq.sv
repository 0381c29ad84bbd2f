// ============================================================================
// rotsa_seq.sv  Wake-up sequencer for the Rotsa modulator
// ============================================================================

`timescale 1ns / 1ps

module rotsa_seq #(
    parameter int RESET_CLOCKS  = 80,
    parameter int SETTLE_CLOCKS = 32
) (
    input  logic clk,
    input  logic pd,
    output logic int_rst,
    output logic ready
);

  localparam int DONE = RESET_CLOCKS + SETTLE_CLOCKS;

  logic [1:0] release_sync;
  logic [6:0] count;
  logic       running;

  // Release synchronizer
  // pd is asynchronous to clk: it resets at once and is released through two
  // flip-flops, so the count starts on a clean edge.
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign running = release_sync[1];

  // Clock count since release
  always_ff @(posedge clk or posedge pd)
    if (pd)                          count <= '0;
    else if (running && count != 7'(DONE)) count <= count + 7'd1;

  // Registered outputs
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      int_rst <= 1'b1;
      ready   <= 1'b0;
    end else begin
      int_rst <= !(running && count >= 7'(RESET_CLOCKS - 1));
      ready   <= running && count >= 7'(DONE - 1);
    end

endmodule
