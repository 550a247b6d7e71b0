`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME

// the level shifter's delay is part of the divider's measured clock-to-div delay
module outbuf_model (
  input  logic inp,
  output logic out
);

  assign out = inp;

endmodule
