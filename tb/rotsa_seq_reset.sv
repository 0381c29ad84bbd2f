// ============================================================================
// rotsa_seq_reset.sv  Reset test of rotsa_seq from unknown flip-flops
// ============================================================================

`timescale 1ns / 1fs

// ============================================================================
// One sequencer and the count of its unknown outputs
// ============================================================================
// Every sample counts each of int_rst and ready that is x or z. Samples are
// taken 1 ps after pd first rises, then on every strobe (four a clock) and
// at every change of int_rst or ready, up to the end of the run. x_outputs
// is the sum of these counts over all cases.

module reset_case (
    input logic clk,
    input logic pd,
    input logic strobe
);

  localparam real SETTLE_NS = 1.0e-3;

  logic int_rst, ready;

  rotsa_seq seq (
      .clk    (clk),
      .pd     (pd),
      .int_rst(int_rst),
      .ready  (ready)
  );

  int   unknown  = 0;
  int   samples  = 0;
  logic raised   = 1'b0;
  logic released = 1'b0;
  logic woke     = 1'b0;

  task automatic sample();
    samples++;
    if (int_rst !== 1'b0 && int_rst !== 1'b1) unknown++;
    if (ready !== 1'b0 && ready !== 1'b1) unknown++;
  endtask

  always @(posedge pd)
    if (!raised) begin
      raised = 1'b1;
      #(SETTLE_NS) sample();
    end

  always @(negedge pd) if (raised) released = 1'b1;
  always @(posedge ready) if (released && pd === 1'b0) woke = 1'b1;

  always @(posedge strobe) if (raised) sample();
  always @(int_rst or ready) if (raised) sample();

endmodule

// ============================================================================
// Cases
// ============================================================================

module rotsa_seq_reset;

  localparam real PERIOD_NS  = 7.8125;
  localparam int  RUN_CLOCKS = 220;

  logic clk = 1'b0;
  logic strobe = 1'b0;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // strobes a quarter clock apart, an eighth of a clock off the edges
  initial begin
    #(PERIOD_NS / 8.0);
    forever begin
      strobe = 1'b1;
      #(PERIOD_NS / 8.0) strobe = 1'b0;
      #(PERIOD_NS / 8.0);
    end
  end

  task automatic wait_clocks(input int count, input real offset_ns);
    repeat (count) @(posedge clk);
    #(offset_ns);
  endtask

  // gated clock as in clkbuf, pd raised from low while clk runs
  logic pd_gated = 1'b0;
  reset_case gated (.clk(clk & ~pd_gated), .pd(pd_gated), .strobe(strobe));

  initial begin
    wait_clocks(5, 1.1);
    pd_gated = 1'b1;
    wait_clocks(12, 5.2);
    pd_gated = 1'b0;
  end

  // clock not gated, pd raised while clk is high
  logic pd_free = 1'b0;
  reset_case free (.clk(clk), .pd(pd_free), .strobe(strobe));

  initial begin
    wait_clocks(3, 0.6);
    pd_free = 1'b1;
    wait_clocks(10, 2.3);
    pd_free = 1'b0;
  end

  // clock unknown through the rise of pd and while it is high
  logic pd_unknown_clock = 1'b0;
  logic clock_unknown = 1'b1;
  reset_case unknown_clock (
      .clk   (clock_unknown ? 1'bx : clk & ~pd_unknown_clock),
      .pd    (pd_unknown_clock),
      .strobe(strobe)
  );

  initial begin
    wait_clocks(2, 1.7);
    pd_unknown_clock = 1'b1;
    wait_clocks(10, 0.9);
    clock_unknown = 1'b0;
    wait_clocks(4, 6.0);
    pd_unknown_clock = 1'b0;
  end

  // clock toggling between 0 and unknown through the rise of pd
  logic pd_toggling_unknown = 1'b0;
  logic clock_toggles_unknown = 1'b1;
  reset_case toggling_unknown (
      .clk   (clock_toggles_unknown ? (clk ? 1'bx : 1'b0) : clk & ~pd_toggling_unknown),
      .pd    (pd_toggling_unknown),
      .strobe(strobe)
  );

  initial begin
    wait_clocks(4, 4.8);
    pd_toggling_unknown = 1'b1;
    wait_clocks(8, 3.1);
    clock_toggles_unknown = 1'b0;
    wait_clocks(3, 2.4);
    pd_toggling_unknown = 1'b0;
  end

  // clock stopped low through the rise of pd, and for 20 clocks after the
  // release
  logic pd_stopped_low = 1'b0;
  logic clock_stopped_low = 1'b1;
  reset_case stopped_low (
      .clk   (clock_stopped_low ? 1'b0 : clk & ~pd_stopped_low),
      .pd    (pd_stopped_low),
      .strobe(strobe)
  );

  initial begin
    wait_clocks(3, 2.9);
    pd_stopped_low = 1'b1;
    wait_clocks(6, 5.9);
    pd_stopped_low = 1'b0;
    wait_clocks(20, 1.4);
    clock_stopped_low = 1'b0;
  end

  // clock stopped high, the same
  logic pd_stopped_high = 1'b0;
  logic clock_stopped_high = 1'b1;
  reset_case stopped_high (
      .clk   (clock_stopped_high ? 1'b1 : clk & ~pd_stopped_high),
      .pd    (pd_stopped_high),
      .strobe(strobe)
  );

  initial begin
    wait_clocks(6, 0.3);
    pd_stopped_high = 1'b1;
    wait_clocks(6, 4.5);
    pd_stopped_high = 1'b0;
    wait_clocks(20, 6.6);
    clock_stopped_high = 1'b0;
  end

  // power-up: pd rises from unknown at time 0, gated clock
  logic pd_power_up;
  reset_case power_up (.clk(clk & ~pd_power_up), .pd(pd_power_up), .strobe(strobe));

  initial begin
    #0;
    pd_power_up = 1'b1;
    wait_clocks(10, 2.2);
    pd_power_up = 1'b0;
  end

  // ==========================================================================
  // Result
  // ==========================================================================
  // A case whose pd never rose, was never released or never reached ready
  // checked nothing after the release, so the run stops without a result.

  task automatic report(input string name, input int samples, input int unknown,
                        input logic raised, input logic released, input logic woke);
    $display("case %-18s %5d samples, %3d unknown", name, samples, unknown);
    if (!raised || !released || !woke)
      $fatal(1, "case %s: pd raised %b, released %b, ready reached %b", name, raised, released, woke);
  endtask

  initial begin
    repeat (RUN_CLOCKS) @(posedge clk);
    report("gated", gated.samples, gated.unknown, gated.raised, gated.released, gated.woke);
    report("free", free.samples, free.unknown, free.raised, free.released, free.woke);
    report("unknown_clock", unknown_clock.samples, unknown_clock.unknown, unknown_clock.raised,
           unknown_clock.released, unknown_clock.woke);
    report("toggling_unknown", toggling_unknown.samples, toggling_unknown.unknown,
           toggling_unknown.raised, toggling_unknown.released, toggling_unknown.woke);
    report("stopped_low", stopped_low.samples, stopped_low.unknown, stopped_low.raised,
           stopped_low.released, stopped_low.woke);
    report("stopped_high", stopped_high.samples, stopped_high.unknown, stopped_high.raised,
           stopped_high.released, stopped_high.woke);
    report("power_up", power_up.samples, power_up.unknown, power_up.raised, power_up.released,
           power_up.woke);
    $display("x_outputs = %0d", gated.unknown + free.unknown + unknown_clock.unknown
             + toggling_unknown.unknown + stopped_low.unknown + stopped_high.unknown
             + power_up.unknown);
    $finish;
  end

endmodule
