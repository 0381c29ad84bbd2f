// ============================================================================
// rotsa_seq_tb.sv  Self-checking wake-up bench around the loop model
// ============================================================================

`timescale 1ns / 1fs

module rotsa_seq_tb;

  localparam real PERIOD_NS     = 7.8125;
  localparam real STEP_NS       = PERIOD_NS / 25.0;
  localparam real HIGH_NS       = 12.0 * STEP_NS;     // 48% duty
  localparam real SAMPLE_NS     = 0.75 * PERIOD_NS;
  localparam real EDGE_NS       = 1.0e-3;             // margin around an edge
  localparam int  SYNC_CLOCKS   = 2;
  localparam int  RESET_CLOCKS  = 80;
  localparam int  SETTLE_CLOCKS = 32;
  localparam int  RELEASE_CLOCK = SYNC_CLOCKS + RESET_CLOCKS;
  localparam int  READY_CLOCK   = RELEASE_CLOCK + SETTLE_CLOCKS;
  localparam int  TRACK_CLOCKS  = 512;
  localparam real INPUT_V       = 0.5;
  localparam real FULL_SCALE_V  = 1.0;
  localparam real TRACK_MAX_PCT = 2.0;
  localparam int  MAX_CLOCKS    = 12000;
  localparam int  SEED          = 1;

  // ==========================================================================
  // Clock, pd and the gated clock of clkbuf
  // ==========================================================================
  // Both clock edges lie on the model's grid, so the duty is 12 of 25 steps.
  // clk_seq is clk gated by pd as in clkbuf: when pd falls while clk is
  // high, it rises at the release, and that edge is the sequencer's first
  // clock.

  logic clk = 1'b0;
  logic pd;
  wire  clk_seq = clk & ~pd;

  initial begin
    #(PERIOD_NS);
    forever begin
      clk = 1'b1;
      #(HIGH_NS) clk = 1'b0;
      #(PERIOD_NS - HIGH_NS);
    end
  end

  // ==========================================================================
  // Sequencers and the loop model
  // ==========================================================================
  // seq starts with unknown flip-flops and drives the model. seq_random
  // starts in a seeded random state with ready high and int_rst low, the
  // state that a power-up with pd low can leave.

  logic int_rst, ready, int_rst_random, ready_random;
  real  u = INPUT_V;
  logic bs;
  real  x1, x2, v;

  rotsa_seq seq (
      .clk    (clk_seq),
      .pd     (pd),
      .int_rst(int_rst),
      .ready  (ready)
  );

  rotsa_seq seq_random (
      .clk    (clk_seq),
      .pd     (pd),
      .int_rst(int_rst_random),
      .ready  (ready_random)
  );

  rotsa_model loop (
      .clk    (clk),
      .pd     (pd),
      .int_rst(int_rst),
      .u      (u),
      .bs     (bs),
      .x1     (x1),
      .x2     (x2),
      .v      (v)
  );

  // ==========================================================================
  // Failures
  // ==========================================================================

  int    failures = 0;
  string case_name = "power-up";

  task automatic fail(input string reason);
    failures++;
    $display("FAIL %12.4f ns  %s: %s", $realtime, case_name, reason);
  endtask

  // ==========================================================================
  // Reference
  // ==========================================================================
  // The sequencer's clocks since the last fall of pd follow from the release
  // time and the clock alone: the release itself when clk is high then,
  // and every rising edge of clk after it.

  logic powered = 1'b0;
  real  release_time = 0.0;
  real  int_rst_rise_time = 0.0;

  always @(posedge pd) powered = 1'b1;

  always @(negedge pd) begin
    real phase;
    release_time = $realtime;
    phase = release_time - PERIOD_NS * $floor(release_time / PERIOD_NS);
    if (phase < EDGE_NS || PERIOD_NS - phase < EDGE_NS || (phase > HIGH_NS - EDGE_NS && phase < HIGH_NS + EDGE_NS))
      fail($sformatf("release %0.4f ns from a clock edge, outside the bench's cases", phase));
  end

  always @(posedge int_rst) int_rst_rise_time = $realtime;

  function automatic int sequencer_clocks(input real t);
    real phase, next_edge;
    int  clocks;
    phase     = release_time - PERIOD_NS * $floor(release_time / PERIOD_NS);
    next_edge = release_time - phase + PERIOD_NS;
    clocks    = phase < HIGH_NS ? 1 : 0;
    if (t > next_edge - EDGE_NS) clocks += 1 + int'($floor((t - next_edge + EDGE_NS) / PERIOD_NS));
    return clocks;
  endfunction

  // ==========================================================================
  // Checks of int_rst and ready
  // ==========================================================================
  // Each output is checked at every clock and at every change it makes.

  task automatic check_outputs(input string name, input logic int_rst_now, input logic ready_now,
                               input string when);
    logic  int_rst_expected, ready_expected;
    int    clocks;
    string state;
    if (pd === 1'b1) begin
      int_rst_expected = 1'b1;
      ready_expected   = 1'b0;
      state            = "pd high";
    end else if (pd === 1'b0) begin
      clocks           = sequencer_clocks($realtime);
      state            = $sformatf("clock %0d after the release", clocks);
      int_rst_expected = clocks < RELEASE_CLOCK;
      ready_expected   = clocks >= READY_CLOCK;
    end else begin
      fail($sformatf("pd is %b", pd));
      return;
    end

    if (int_rst_now !== int_rst_expected)
      fail($sformatf("%s.int_rst is %b %s, expected %b (%s)", name, int_rst_now, when,
                     int_rst_expected, state));
    if (ready_now !== ready_expected)
      fail($sformatf("%s.ready is %b %s, expected %b (%s)", name, ready_now, when,
                     ready_expected, state));
  endtask

  always @(int_rst or ready)
    if (powered) check_outputs("seq", int_rst, ready, "on a change");

  always @(int_rst_random or ready_random)
    if (powered) check_outputs("seq_random", int_rst_random, ready_random, "on a change");

  // ==========================================================================
  // Clock by clock: outputs, integrators held in reset, watchdog
  // ==========================================================================

  int clocks_run = 0;

  always @(posedge clk) begin
    real phase;
    phase = $realtime - PERIOD_NS * $floor($realtime / PERIOD_NS + 0.5);
    if (phase > EDGE_NS || phase < -EDGE_NS) $fatal(1, "clk rose %0.4f ns off its grid", phase);

    #(SAMPLE_NS);
    clocks_run++;
    if (clocks_run > MAX_CLOCKS) $fatal(1, "bench ran past %0d clocks", MAX_CLOCKS);

    if (powered) begin
      check_outputs("seq", int_rst, ready, "at the clock");
      check_outputs("seq_random", int_rst_random, ready_random, "at the clock");

      // the model steps once before a new reset reaches its integrators
      if (int_rst === 1'b1 && $realtime - int_rst_rise_time > STEP_NS && (x1 != 0.0 || x2 != 0.0))
        fail($sformatf("x1 %g V, x2 %g V with int_rst high", x1, x2));
    end
  end

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================
  // An offset is taken after a rising edge of clk; a negative one is taken
  // before the following edge.

  task automatic after_edge(input real offset_ns);
    @(posedge clk);
    if (offset_ns >= 0.0) #(offset_ns);
    else                  #(PERIOD_NS + offset_ns);
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic release_pd(input string name, input real offset_ns);
    case_name = name;
    after_edge(offset_ns);
    pd = 1'b0;
  endtask

  task automatic raise_pd(input real offset_ns, input int hold_clocks);
    after_edge(offset_ns);
    if (ready !== 1'b1) fail("ready low where pd is raised");
    pd = 1'b1;
    #(EDGE_NS);
    if (int_rst !== 1'b1 || ready !== 1'b0)
      fail($sformatf("int_rst %b, ready %b just after pd rose", int_rst, ready));
    clocks(hold_clocks);
  endtask

  // pd pulse of width_ns, offset_ns after the edge of the given clock since
  // the last call
  task automatic pulse_pd(input int clock, input real offset_ns, input real width_ns);
    clocks(clock - 1);
    after_edge(offset_ns);
    pd = 1'b1;
    #(EDGE_NS);
    if (int_rst !== 1'b1 || ready !== 1'b0)
      fail($sformatf("int_rst %b, ready %b just after a pd pulse began", int_rst, ready));
    #(width_ns - EDGE_NS);
    pd = 1'b0;
  endtask

  // bitstream mean over TRACK_CLOCKS once ready is high, against the input
  task automatic track();
    int  ones, unknown;
    real mean, error_pct;
    ones = 0;
    unknown = 0;
    if (ready !== 1'b1) fail("ready low where tracking starts");
    repeat (TRACK_CLOCKS) begin
      @(posedge clk);
      #(SAMPLE_NS);
      if (bs === 1'b1) ones++;
      else if (bs !== 1'b0) unknown++;
    end
    mean      = 2.0 * ones / TRACK_CLOCKS - 1.0;
    error_pct = 100.0 * (mean - INPUT_V / FULL_SCALE_V);
    if (error_pct < 0.0) error_pct = -error_pct;
    $display("case %-28s bitstream mean %8.5f, error %6.3f %% FS", case_name, mean, error_pct);
    if (unknown > 0) fail($sformatf("bs unknown at %0d clocks", unknown));
    if (error_pct > TRACK_MAX_PCT)
      fail($sformatf("bitstream mean %0.5f is %0.3f %% FS from the input", mean, error_pct));
  endtask

  // release, wait for ready, track, then raise pd while ready is high
  task automatic wake(input string name, input real release_ns, input real raise_ns);
    release_pd(name, release_ns);
    clocks(READY_CLOCK + 1);
    track();
    raise_pd(raise_ns, 8);
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  initial begin
    integer seed, draw;

    // Power-up: random state in seq_random, then pd high from time 0. The
    // first draws of a small seed have few bits set, so the fourth is used.
    // pd rises from unknown after the deposit, because an edge-triggered
    // reset in simulation needs that event to act.
    seed = SEED;
    repeat (4) draw = $random(seed);
    seq_random.release_sync = draw[31:30];
    seq_random.count        = draw[22:16];
    seq_random.int_rst      = 1'b0;
    seq_random.ready        = 1'b1;
    $display("seq_random starts with release_sync %b, count %0d, int_rst 0, ready 1",
             seq_random.release_sync, seq_random.count);
    #0;
    pd = 1'b1;
    clocks(16);

    // release at six phases of the clock (high phase 0 to 3.75 ns)
    wake("release 0.05 ns after clk",  0.05, 2.0);
    wake("release 0.05 ns before clk", -0.05, 5.5);
    wake("release 1.30 ns after clk",  1.30, 2.0);
    wake("release 3.70 ns after clk",  3.70, 5.5);
    wake("release 3.80 ns after clk",  3.80, 2.0);
    wake("release 6.10 ns after clk",  6.10, 5.5);

    // short pd pulses: synchronizer, reset and settling phases, then with
    // ready high
    release_pd("pulse at clock 1", 4.40);
    pulse_pd(1, 5.00, 1.0);
    clocks(READY_CLOCK + 1);
    track();
    raise_pd(2.0, 8);

    release_pd("pulse in the reset phase", 2.20);
    pulse_pd(20, 0.90, 2.5);
    clocks(READY_CLOCK + 1);
    track();
    raise_pd(5.5, 8);

    release_pd("pulse in the settling phase", 5.10);
    pulse_pd(80, 4.40, 1.0);
    clocks(READY_CLOCK + 1);
    track();
    raise_pd(2.0, 8);

    release_pd("pulse with ready high", 0.70);
    clocks(READY_CLOCK + 8);
    pulse_pd(1, 1.80, 1.5);
    clocks(READY_CLOCK + 1);
    track();
    raise_pd(5.5, 8);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
