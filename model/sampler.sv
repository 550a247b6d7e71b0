`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off ZERODLY
// verilator lint_off BLKSEQ

module sampler_model #(
  parameter real STAGE_LAG = 0.0
) (
  input  int   sample_count,
  input  real  sample_phase,
  input  real  frequency_hz,
  input  real  offset_s,
  input  int   stuck,
  output logic out
);

  // out is 1 when inp is above inn at the sampling instant plus the input offset
  initial out = 0;

  always @(sample_count) begin
    real phase;
    phase = sample_phase - STAGE_LAG + frequency_hz * offset_s;
    if (stuck >= 0)
      out = stuck[0];
    else
      out = (phase - $floor(phase)) < 0.5;
  end

endmodule
