// ============================================================================
// rotsa_record.sv  Bitstream records of the Rotsa model
// ============================================================================
// One line of bits for each input level, then the level and the peaks of
// x1, x2 and v. Plusargs: +out=FILE, +clocks=N (kept), +settle=N (dropped)
// and either +tone_hz=F +first_dbfs=A +step_db=S +levels=K, or +dc=LEVEL
// with +dc_after=LEVEL from clock +dc_switch=N after the release. Levels
// are in full-scale units. The model's parameters come from
// model_params.svh in the include path.

`timescale 1ns / 1fs

module rotsa_record;

  localparam real PERIOD_NS  = 7.8125;
  localparam real FULL_SCALE = 1.0;      // differential peak, V
  localparam real PI         = 3.14159265358979;

  logic clk = 1'b1;         // rising edges on whole clocks, off the model's steps
  logic pd = 1'b0;
  logic int_rst = 1'b1;
  real  u = 0.0;
  logic bs;
  real  x1, x2, v;

  rotsa_model #(
`include "model_params.svh"
  ) loop (
      .clk    (clk),
      .pd     (pd),
      .int_rst(int_rst),
      .u      (u),
      .bs     (bs),
      .x1     (x1),
      .x2     (x2),
      .v      (v)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Three quarters of a clock after the rising edge, off the grids of the
  // model's steps and of the input, and after the DAC has taken the decision
  // of the edge before
  task automatic sample_point();
    @(posedge clk);
    #(0.75 * PERIOD_NS);
  endtask

  // ==========================================================================
  // Records
  // ==========================================================================

  integer file, clocks, settle, levels, level, index, dc_switch, reset_clocks;
  real    now, tone_hz, first_dbfs, step_db, amplitude, dc_level, dc_after;
  real    peak1, peak2, peakv;
  string  out;
  logic   dc_mode;

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "no +settle");
    dc_mode = $value$plusargs("dc=%f", dc_level);
    if (dc_mode) begin
      levels  = 1;
      tone_hz = 0.0;
      if (!$value$plusargs("dc_after=%f", dc_after)) dc_after = dc_level;
      if (!$value$plusargs("dc_switch=%d", dc_switch)) dc_switch = 0;
      if (!$value$plusargs("reset_clocks=%d", reset_clocks)) reset_clocks = 8;
    end else begin
      reset_clocks = 8;
      if (!$value$plusargs("tone_hz=%f", tone_hz)) $fatal(1, "no +tone_hz");
      if (!$value$plusargs("first_dbfs=%f", first_dbfs)) $fatal(1, "no +first_dbfs");
      if (!$value$plusargs("step_db=%f", step_db)) $fatal(1, "no +step_db");
      if (!$value$plusargs("levels=%d", levels)) $fatal(1, "no +levels");
    end

    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "cannot write %s", out);

    for (level = 0; level < levels; level++) begin
      amplitude = dc_mode ? dc_level : $pow(10.0, (first_dbfs + level * step_db) / 20.0);

      // integrators in reset before each record
      int_rst = 1'b1;
      u       = 0.0;
      repeat (reset_clocks) sample_point();
      int_rst = 1'b0;
      peak1 = 0.0;  peak2 = 0.0;  peakv = 0.0;

      for (index = -settle; index < clocks; index++) begin
        sample_point();
        if (dc_mode && index == dc_switch) dc_level = dc_after;
        if (index >= 0) begin
          $fwrite(file, "%0d", bs);
          if (x1 > peak1 || -x1 > peak1) peak1 = x1 > 0 ? x1 : -x1;
          if (x2 > peak2 || -x2 > peak2) peak2 = x2 > 0 ? x2 : -x2;
          if (v > peakv || -v > peakv)   peakv = v > 0 ? v : -v;
        end
      end
      $fwrite(file, " %g %g %g %g\n", amplitude, peak1, peak2, peakv);
    end
    $fclose(file);
    $finish;
  end

  // input, refreshed every 1/25 clock on the clock's grid; the model steps
  // half way between, so the two never share a time slot
  always begin
    #(PERIOD_NS / 25.0);
    // $realtime is read alone first, because a product with it reads 0 in
    // the Verilator build
    now = $realtime;
    if (dc_mode) u = FULL_SCALE * dc_level;
    else if (!int_rst) u = FULL_SCALE * amplitude * $sin(2.0 * PI * tone_hz * now * 1.0e-9);
  end

endmodule
