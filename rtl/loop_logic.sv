`timescale 1ns / 1ps

module loop_logic (
  input  logic [21:0] din,
  output logic [26:0] dout_high,
  output logic [26:0] dout_middle,
  output logic [26:0] dout_low
);

  logic        ref_clock;
  logic        rst_n;
  logic        enable;
  logic        freeze;
  logic        early;
  logic        crossing;
  logic [2:0]  gain;
  logic        load;
  logic [11:0] load_code;

  assign {ref_clock, rst_n, enable, freeze, early, crossing, gain, load, load_code} = din;

  logic [11:0] code;
  logic [62:0] therm_n;
  logic [5:0]  bin_n;

  tracker integrator (
    .clk       (ref_clock),
    .rst_n     (rst_n),
    .early     (early),
    .crossing  (crossing),
    .enable    (enable),
    .freeze    (freeze),
    .gain      (gain),
    .load      (load),
    .load_code (load_code),
    .code      (code)
  );

  // while load is held the dac follows load_code directly, so a preset or a
  // search result reaches the ring before the reference clock runs
  logic [11:0] dac_code;
  assign dac_code = load ? load_code : code;

  dac_decode decode (
    .code    (dac_code),
    .therm_n (therm_n),
    .bin_n   (bin_n)
  );

  // the verilator shim in ngspice handles at most 32 bits a port, so the
  // 81-bit output is split into three words of one storage class, which
  // keeps their declared order
  assign {dout_high, dout_middle, dout_low} = {therm_n, bin_n, dac_code};

endmodule
