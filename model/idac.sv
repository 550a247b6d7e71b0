`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off ZERODLY

module idac_model (
  input  logic        en,
  input  logic [62:0] therm_n,
  input  logic [5:0]  bin_n,
  output real         current,
  output int          code,
  output logic        valid
);

  import model_parameters::*;

  localparam real SETTLED = 1e-7;

  int  cells;
  int  binary;
  real bias;

  // cells conduct while their line is low, the thermometer fills from therm_n[0]
  always_comb begin
    cells = 0;
    valid = 1;
    for (int k = 0; k < 63; k++) begin
      if (!therm_n[k]) begin
        if (cells != k)
          valid = 0;
        cells++;
      end
    end
    binary = int'(6'(~bin_n));
    code = 64 * cells + binary;
  end

  // bias share of the settled current after en: a dead time, then first order
  initial begin
    bias = 0.0;
    wait (loaded);
    forever begin
      real start;
      wait (en);
      start = now_s();
      fork
        #(dac_start_delay_s * 1e9);
        wait (!en);
      join_any
      disable fork;
      while (en && bias < 1.0) begin
        fork
          #(0.1 * dac_start_tau_s * 1e9);
          wait (!en);
        join_any
        disable fork;
        bias = 1.0 - $exp(-(now_s() - start - dac_start_delay_s) / dac_start_tau_s);
        if (1.0 - bias <= SETTLED)
          bias = 1.0;
      end
      if (en)
        wait (!en);
      bias = 0.0;
    end
  end

  always_comb begin
    real sum;
    sum = dac_offset_a + real'(cells) * dac_therm_cell_a;
    for (int j = 0; j < 6; j++)
      if (!bin_n[j])
        sum += real'(1 << j) * dac_binary_lsb_a;
    current = bias * sum;
  end

endmodule
