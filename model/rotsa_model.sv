// ============================================================================
// rotsa_model.sv  Real-number model of the Rotsa loop
// ============================================================================

`timescale 1ns / 1fs

module rotsa_model #(
    // time step and clock, ns
    parameter real    PERIOD_NS     = 7.8125,
    parameter integer STEPS         = 25,            // DT of 312.5 ps, whole fs

    // first integrator: Rin, C1, resonator Rg1, ota_int1
    parameter real    RIN           = 19998.0,
    parameter real    C1            = 1.7217e-12,
    parameter real    RG1           = 4.3561e5,
    parameter real    GAIN1         = 3162.0,        // 70 dB
    parameter real    GBW1          = 400.0e6,
    parameter real    SWING1        = 1.2,

    // second integrator: R2, C2, ota_int2
    parameter real    R2            = 19998.0,
    parameter real    C2            = 1.413e-12,
    parameter real    GAIN2         = 3162.0,
    parameter real    GBW2          = 300.0e6,
    parameter real    SWING2        = 1.2,

    // summer: closed-loop gains, k0 derivative, Rf, step response, swing
    parameter real    SUM_A0        = 0.16364,       // Rf / Ra0
    parameter real    SUM_A1        = 0.34300,       // Rf / Ra1
    parameter real    SUM_A2        = 0.34919,       // Rf / Ra2
    parameter real    SUM_RFCK0     = 4.6937e-9,     // Rf Ck0, s
    parameter real    SUM_RF        = 81383.0,
    parameter real    SUM_FN        = 90.0e6,        // natural frequency, Hz
    parameter real    SUM_ZETA      = 0.5,           // damping
    parameter real    SUM_SWING     = 1.2,

    // fast loop: gm output current i = G1 vh + G2 vh^2 + ... + G5 vh^5 + I_OFF
    parameter real    GM_G1         = 4.046e-6,
    parameter real    GM_G2         = 0.0,
    parameter real    GM_G3         = 0.0,
    parameter real    GM_G4         = 0.0,
    parameter real    GM_G5         = 0.0,
    parameter real    GM_OFFSET     = 0.0,
    parameter real    HOLD_MEMORY   = 0.0,
    parameter real    HOLD_FEEDTHROUGH = 0.0,     // share of v on the held output, low phase
    parameter real    HOLD_DELAY    = 0.094e-9,

    // comparator, retiming flip-flop and DAC
    parameter real    COMP_OFFSET   = 0.0,           // input at which the decision flips
    parameter real    IDAC          = 50.0e-6,
    parameter real    LOOP_DELAY    = 8.98e-9,       // sampling edge to DAC current, s

    // input-referred circuit noise in 0 to 2 MHz (estimate from .noise)
    parameter real    NOISE_VRMS    = 0.0,
    parameter real    NOISE_BAND    = 2.0e6,
    parameter integer SEED          = 1
) (
    input  logic clk,
    input  logic pd,
    input  logic int_rst,
    input  real  u,
    output logic bs,
    output real  x1,
    output real  x2,
    output real  v
);

  localparam real PI     = 3.14159265358979;
  localparam real DT     = PERIOD_NS * 1.0e-9 / STEPS;
  localparam real DT_NS  = PERIOD_NS / STEPS;
  localparam real ALPHA1 = 1.0 - $exp(-2.0 * PI * GBW1 * DT);
  localparam real ALPHA2 = 1.0 - $exp(-2.0 * PI * GBW2 * DT);

  // noise per clock, held for the clock, so that its share below NOISE_BAND
  // is NOISE_VRMS
  localparam real NOISE_SIGMA = NOISE_VRMS * $sqrt(1.0e9 / (2.0 * PERIOD_NS * NOISE_BAND));

  // ==========================================================================
  // State
  // ==========================================================================

  real x1_cap, x2_cap;        // capacitor voltages, ideal integrators
  real x1_last;               // OTA output a step ago, for the k0 derivative
  real v_sum;                 // summer target before its response
  real v_slope;               // dv/dt of the summer's output
  real sum_p11, sum_p12, sum_p21, sum_p22;   // summer step over DT
  real held, held_next;       // fast-loop sample in the gm and the one due
  real hold_time;             // when held_next reaches the gm output
  real dac, noise;
  real loop_delay;            // LOOP_DELAY, or +loop_delay_s of the run
  real dac_time [0:3];        // decisions on their way to the DAC
  real dac_value [0:3];
  integer dac_head, dac_tail;
  integer seed;
  logic edge_pending;
  real edge_time, v_last, now;
  logic decision;

  // ==========================================================================
  // Helpers
  // ==========================================================================

  function automatic real clip(input real value, input real limit);
    clip = value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  function automatic real gm_current(input real sample);
    gm_current = GM_G1 * sample + GM_G2 * sample ** 2 + GM_G3 * sample ** 3
                 + GM_G4 * sample ** 4 + GM_G5 * sample ** 5 + GM_OFFSET;
  endfunction

  // share of the step [now - DT_NS, now] after a switch at time t, ns
  function automatic real after(input real t);
    if (t <= now - DT_NS) after = 1.0;
    else if (t >= now)    after = 0.0;
    else                  after = (now - t) / DT_NS;
  endfunction

  // exp(A DT) of the summer, A = [0 1; -wn^2 -2 zeta wn], for every damping
  task automatic summer_step_matrix();
    real wn, sigma, wd, decay, c, sn;
    wn    = 2.0 * PI * SUM_FN;
    sigma = SUM_ZETA * wn;
    decay = $exp(-sigma * DT);
    if (SUM_ZETA < 1.0) begin
      wd = wn * $sqrt(1.0 - SUM_ZETA * SUM_ZETA);
      c  = $cos(wd * DT);
      sn = $sin(wd * DT) / wd;
    end else if (SUM_ZETA > 1.0) begin
      wd = wn * $sqrt(SUM_ZETA * SUM_ZETA - 1.0);
      c  = ($exp(wd * DT) + $exp(-wd * DT)) / 2.0;
      sn = ($exp(wd * DT) - $exp(-wd * DT)) / (2.0 * wd);
    end else begin
      c  = 1.0;
      sn = DT;
    end
    sum_p11 = decay * (c + sigma * sn);
    sum_p12 = decay * sn;
    sum_p21 = -decay * wn * wn * sn;
    sum_p22 = decay * (c - sigma * sn);
  endtask

  function automatic real gaussian();
    real first, second;
    first  = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    gaussian = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  // ==========================================================================
  // Clocked parts: comparator, track-and-hold, retiming flip-flop
  // ==========================================================================
  // The steps lie half a step off the clock's grid, so no rising edge shares
  // a time slot with a step. The step after an edge takes v at the edge by
  // linear interpolation.

  task automatic clock_edge();
    real v_edge;
    v_edge   = v_last + (v - v_last) * (edge_time - (now - DT_NS)) / DT_NS;
    decision = v_edge > COMP_OFFSET;

    held_next = (1.0 - HOLD_MEMORY) * v_edge + HOLD_MEMORY * held_next;
    hold_time = edge_time + HOLD_DELAY * 1.0e9;

    dac_time[dac_tail]  = edge_time + loop_delay * 1.0e9;
    dac_value[dac_tail] = decision ? 1.0 : -1.0;
    dac_tail            = (dac_tail + 1) % 4;

    noise = NOISE_SIGMA * gaussian();
  endtask

  always @(posedge clk) begin
    edge_time    = $realtime;
    edge_pending = 1'b1;
  end

  // ==========================================================================
  // Continuous-time loop, one fixed step
  // ==========================================================================

  initial begin
    if (!$value$plusargs("loop_delay_s=%f", loop_delay)) loop_delay = LOOP_DELAY;
    summer_step_matrix();
    seed      = SEED;
    x1_cap    = 0.0;  x2_cap = 0.0;  x1 = 0.0;  x2 = 0.0;  x1_last = 0.0;
    v         = 0.0;  v_last = 0.0;  v_sum = 0.0;  v_slope = 0.0;
    held      = 0.0;  held_next = 0.0;  hold_time = 0.0;
    dac       = 0.0;  noise = 0.0;
    dac_head  = 0;    dac_tail = 0;
    edge_pending = 1'b0;
    edge_time = 0.0;
    bs        = 1'b0;

    #(DT_NS / 2.0);
    forever begin
      real input_current, dac_current, gm_in, gm_out, share, x1_slope;
      #(DT_NS);
      now = $realtime;

      // DAC: the decision due in this step switches part of it
      dac_current = dac;
      if (dac_head != dac_tail && dac_time[dac_head] <= now) begin
        share       = after(dac_time[dac_head]);
        dac_current = dac * (1.0 - share) + dac_value[dac_head] * share;
        dac         = dac_value[dac_head];
        dac_head    = (dac_head + 1) % 4;
        bs          = dac > 0.0;
      end

      // track-and-hold output into the gm; in the low phase a share of v
      // couples onto the held output of the drawn track-and-hold
      gm_in = held;
      if (now - edge_time >= PERIOD_NS / 2.0) gm_in = held + HOLD_FEEDTHROUGH * (v - held);
      gm_out = gm_current(gm_in);
      if (hold_time > 0.0 && hold_time <= now) begin
        share     = after(hold_time);
        gm_out    = gm_out * (1.0 - share) + gm_current(held_next) * share;
        held      = held_next;
        hold_time = 0.0;
      end

      if (pd) begin
        x1_cap = 0.0;  x2_cap = 0.0;  x1 = 0.0;  x2 = 0.0;  x1_last = 0.0;
        v = 0.0;  v_last = 0.0;  v_slope = 0.0;  held = 0.0;  held_next = 0.0;  dac = 0.0;
        dac_head = dac_tail;
        bs = 1'b0;
      end else begin
        // first integrator: C1 dx1/dt = u / Rin - x2 / Rg1 - y Idac, with the
        // virtual-ground error of a finite gain
        input_current = (u + noise) / RIN - x2 / RG1 - dac_current * IDAC
                        - x1 / GAIN1 * (1.0 / RIN + 1.0 / RG1);
        x1_cap = clip(x1_cap + input_current * DT / C1, SWING1);
        x1     = clip(x1 + ALPHA1 * (x1_cap - x1), SWING1);

        // second integrator: C2 dx2/dt = x1 / R2
        x2_cap = clip(x2_cap + (x1 - x2 / GAIN2) / R2 * DT / C2, SWING2);
        x2     = clip(x2 + ALPHA2 * (x2_cap - x2), SWING2);

        // integrator reset switches short both capacitors
        if (int_rst) begin
          x1_cap = 0.0;  x2_cap = 0.0;  x1 = 0.0;  x2 = 0.0;
        end

        // summer: feed-forward, k0 derivative of x1 and fast loop make the
        // target, which v follows as v'' + 2 zeta wn v' + wn^2 v = wn^2 v_sum,
        // exact over the step with the target held
        x1_slope = (x1 - x1_last) / DT;
        x1_last  = x1;
        v_sum    = SUM_A0 * (u + noise) + SUM_A1 * x1 + SUM_A2 * x2
                   + SUM_RFCK0 * x1_slope + SUM_RF * gm_out;
        v_last   = v;
        v        = v_sum + sum_p11 * (v_last - v_sum) + sum_p12 * v_slope;
        v_slope  = sum_p21 * (v_last - v_sum) + sum_p22 * v_slope;
        if (v > SUM_SWING || v < -SUM_SWING) v_slope = 0.0;
        v        = clip(v, SUM_SWING);

        if (edge_pending) clock_edge();
      end
      edge_pending = 1'b0;
    end
  end

endmodule
