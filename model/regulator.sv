`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off ZERODLY

module regulator_model (
  input  logic en,
  input  logic bias_ready,
  input  real  intat,
  output real  vreg,
  output real  target,
  output logic ready
);

  import model_parameters::*;

  localparam real READY_WINDOW = 0.05;
  localparam real SETTLED_V = 1e-7;

  logic active;
  logic timed;

  assign active = en && bias_ready;

  // equation 5 of the regulator page
  always_comb
    target = reg_gain * reg_vs_v - reg_r1_ohm * intat;

  initial begin
    vreg = 0;
    timed = 0;
  end

  // first-order settling, updated at least every tenth of the time constant
  initial begin
    wait (loaded);
    forever begin
      real aim;
      real start;
      real elapsed;
      aim = active ? target : 0.0;
      if ((vreg > aim ? vreg - aim : aim - vreg) <= SETTLED_V) begin
        vreg = aim;
        @(active or target);
      end else begin
        start = now_s();
        fork
          #(0.1 * reg_tau_s * 1e9);
          @(active or target);
        join_any
        disable fork;
        elapsed = now_s() - start;
        vreg = aim + (vreg - aim) * $exp(-elapsed / reg_tau_s);
      end
    end
  end

  initial begin
    wait (loaded);
    forever begin
      wait (active);
      fork
        #(reg_ready_s * 1e9);
        wait (!active);
      join_any
      disable fork;
      if (active) begin
        timed = 1;
        wait (!active);
        timed = 0;
      end
    end
  end

  assign ready = timed && vreg > target * (1.0 - READY_WINDOW)
                 && vreg < target * (1.0 + READY_WINDOW);

endmodule
