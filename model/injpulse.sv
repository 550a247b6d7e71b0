`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off ZERODLY
// verilator lint_off BLKSEQ

module injpulse_model (
  input  logic ref_clk,
  input  logic inj_en,
  output logic inj,
  output logic sclk
);

  import model_parameters::*;

  // width of the strobes, short against the ring's half period
  localparam real STROBE_S = 10e-12;

  initial begin
    inj = 0;
    sclk = 0;
  end

  // inj opens just ahead of the sampling instant so the ring sees both on one strobe
  always @(posedge ref_clk) begin
    logic enabled;
    enabled = inj_en;
    if (loaded) begin
      #((inj_delay_s - STROBE_S) * 1e9);
      inj = enabled;
      #(STROBE_S * 1e9);
      sclk = 1;
      #(STROBE_S * 1e9);
      sclk = 0;
      inj = 0;
    end
  end

endmodule
