`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME

module idac_model (
  input  logic        bias_ready,
  input  logic [62:0] therm_n,
  input  logic [5:0]  bin_n,
  output real         current,
  output int          code,
  output logic        valid
);

  import model_parameters::*;

  int cells;
  int binary;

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

  always_comb begin
    real sum;
    sum = dac_offset_a + real'(cells) * dac_therm_cell_a;
    for (int j = 0; j < 6; j++)
      if (!bin_n[j])
        sum += real'(1 << j) * dac_binary_lsb_a;
    current = bias_ready ? sum : 0.0;
  end

endmodule
