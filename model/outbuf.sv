`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME

module outbuf_model (
  input  logic inp,
  output logic out
);

  // no delay of its own, since divider_delay_s is measured through this path
  assign out = inp;

endmodule
