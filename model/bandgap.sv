`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off ZERODLY
// verilator lint_off BLKSEQ

module bandgap_model (
  input  real        vdd,
  input  logic       en,
  input  logic [3:0] trim,
  output real        intat,
  output logic       ready
);

  import model_parameters::*;

  // the supply counts as up above this level, below the specification's 1.14 V
  localparam real VDD_UP_V = 1.10;
  // the transistor core can pass through its zero-current state in this band
  localparam real VDD_GLITCH_V = 0.85;

  logic powered;
  logic glitch;
  logic held;

  assign powered = en && vdd >= VDD_UP_V;
  assign ready = held || glitch;
  assign intat = intat_a + (real'(trim) - 8.0) * intat_step_a;

  initial begin
    held = 0;
    glitch = 0;
  end

  // ready after its time from en with vdd up
  initial begin
    wait (loaded);
    forever begin
      wait (powered);
      fork
        #(bg_ready_s * 1e9);
        wait (!powered);
      join_any
      disable fork;
      if (powered) begin
        held = 1;
        wait (!powered);
        held = 0;
      end
    end
  end

  // false ready while the supply ramps through the core's empty state
  logic in_band;
  assign in_band = en && vdd >= VDD_GLITCH_V && vdd < VDD_UP_V;

  always @(posedge in_band) begin
    if (loaded && bg_ready_glitch_s > 0 && !held) begin
      glitch = 1;
      #(bg_ready_glitch_s * 1e9);
      glitch = 0;
    end
  end

endmodule
