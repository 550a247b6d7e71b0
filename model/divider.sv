`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off ZERODLY
// verilator lint_off BLKSEQ

module divider_model (
  input  logic       clk,
  input  logic       load,
  input  logic [3:0] ratio,
  output logic       div
);

  import model_parameters::*;

  // load reaches the counter through two flops on the ring clock
  logic sync;
  logic clear;
  int   count;
  real  last_edge;

  initial begin
    sync = 1;
    clear = 1;
    count = 0;
    div = 0;
    last_edge = -1.0;
  end

  always @(negedge clk)
    sync <= load;

  always @(posedge clk)
    clear <= sync;

  // count falling edges, div high for one clock in N; an edge that comes
  // sooner than the divider's highest clock allows is lost
  always @(negedge clk) begin
    real t;
    int n;
    t = now_s();
    n = ratio < 4'd2 ? 2 : int'(ratio);
    if (clear) begin
      count = n - 3;
      last_edge = t;
      div <= #(divider_delay_s * 1e9) 1'b0;
    end else if (last_edge < 0.0 || t - last_edge >= 1.0 / divider_max_hz) begin
      last_edge = t;
      count = (count + 1) % n;
      if (count == 0)
        div <= #(divider_delay_s * 1e9) 1'b1;
      else if (count == 1)
        div <= #(divider_delay_s * 1e9) 1'b0;
    end
  end

endmodule
