module dac_decode (
  input  logic [11:0] code,
  output logic [62:0] therm_n,
  output logic [5:0]  bin_n
);

  logic [5:0] segments;
  assign segments = code[11:6];

  // the dac cells conduct while their line is low
  always_comb begin
    for (int k = 0; k < 63; k++)
      therm_n[k] = 6'(k) >= segments;
  end

  assign bin_n = ~code[5:0];

endmodule
