`timescale 1ns / 1fs
// verilator lint_off UNUSEDSIGNAL
// verilator lint_off SYNCASYNCNET

module ring_multiplier_model (
  input  real         vdd,
  input  logic        en,
  input  logic [3:0]  trim,
  input  logic        ref_clk,
  input  logic        inj_en,
  input  logic [3:0]  ratio,
  input  logic        load,
  input  logic [62:0] therm_n,
  input  logic [5:0]  bin_n,
  output logic        clk_out0,
  output logic        div,
  output logic        early,
  output logic        crossing,
  output logic        bg_ready,
  output logic        reg_ready
);

  import model_parameters::*;

  real  intat;
  real  vreg;
  real  vreg_target;
  real  dac_current_a;
  real  frequency_hz;
  real  phase_error_s;
  real  sample_phase;
  int   sample_count;
  int   code;
  logic code_valid;
  logic held_rising;
  logic inj;
  logic sclk;
  logic p0;

  initial model_parameters::load();

  bandgap_model bandgap (
    .vdd   (vdd),
    .en    (en),
    .trim  (trim),
    .intat (intat),
    .ready (bg_ready)
  );

  regulator_model regulator (
    .en         (en),
    .bias_ready (bg_ready),
    .intat      (intat),
    .vreg       (vreg),
    .target     (vreg_target),
    .ready      (reg_ready)
  );

  idac_model idac (
    .en         (en),
    .therm_n    (therm_n),
    .bin_n      (bin_n),
    .current    (dac_current_a),
    .code       (code),
    .valid      (code_valid)
  );

  injpulse_model injpulse (
    .ref_clk (ref_clk),
    .inj_en  (inj_en),
    .inj     (inj),
    .sclk    (sclk)
  );

  ring_model ring (
    .en            (en),
    .vreg          (vreg),
    .current       (dac_current_a),
    .inj           (inj),
    .sclk          (sclk),
    .ratio         (ratio),
    .p0            (p0),
    .frequency_hz  (frequency_hz),
    .sample_phase  (sample_phase),
    .phase_error_s (phase_error_s),
    .held_rising   (held_rising),
    .sample_count  (sample_count)
  );

  sampler_model #(.STAGE_LAG(0.0)) early_sampler (
    .sample_count (sample_count),
    .sample_phase (sample_phase),
    .frequency_hz (frequency_hz),
    .offset_s     (sampler_offset_s),
    .stuck        (early_stuck),
    .out          (early)
  );

  // stage 2 lags stage 0 by a quarter cycle
  sampler_model #(.STAGE_LAG(0.25)) crossing_sampler (
    .sample_count (sample_count),
    .sample_phase (sample_phase),
    .frequency_hz (frequency_hz),
    .offset_s     (0.0),
    .stuck        (crossing_stuck),
    .out          (crossing)
  );

  outbuf_model outbuf0 (
    .inp (p0),
    .out (clk_out0)
  );

  divider_model divider (
    .clk   (clk_out0),
    .load  (load),
    .ratio (ratio),
    .div   (div)
  );

  model_checks checks (
    .en         (en),
    .reg_ready  (reg_ready),
    .ref_clk    (ref_clk),
    .inj_en     (inj_en),
    .load       (load),
    .ratio      (ratio),
    .therm_n    (therm_n),
    .bin_n      (bin_n),
    .code_valid (code_valid),
    .code       (code)
  );

  // equation 5 at trim 1000 must meet the characterised rail
  initial begin
    real target;
    wait (loaded);
    target = reg_gain * reg_vs_v - reg_r1_ohm * intat_a;
    if (target < vreg_v * 0.95 || target > vreg_v * 1.05)
      fail($sformatf("equation 5 gives %.4f V at trim 1000 against vreg_v %.4f V", target, vreg_v));
  end

endmodule
