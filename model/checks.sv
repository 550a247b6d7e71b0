`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off BLKSEQ

module model_checks (
  input logic        en,
  input logic        reg_ready,
  input logic        ref_clk,
  input logic        inj_en,
  input logic        load,
  input logic [3:0]  ratio,
  input logic [62:0] therm_n,
  input logic [5:0]  bin_n,
  input logic        code_valid,
  input int          code
);

  import model_parameters::*;

  // two reloads this close, both with injection on, mean a search window
  localparam int SEARCH_RELOAD_CYCLES = 40;

  int cycles_since_load;

  initial cycles_since_load = 1 << 30;

  // a build with assertions turned off must stop rather than pass unchecked
  initial begin
    automatic bit armed = 0;
    assert (1) armed = 1;
    if (!armed)
      fail("model checks built without assertions");
  end

  always @(therm_n, bin_n) begin
    if (loaded && $realtime > 0 && en) begin
      assert (reg_ready)
        else fail("dac lines changed before reg_ready");
      assert (code_valid)
        else fail($sformatf("dac lines not a thermometer code (therm_n = %h)", therm_n));
      assert (code >= 0 && code <= 4095)
        else fail($sformatf("dac code %0d out of range", code));
    end
  end

  always @(posedge load) begin
    if (loaded && $realtime > 0 && en) begin
      assert (reg_ready)
        else fail("divider reloaded before reg_ready");
      assert (!inj_en || cycles_since_load >= SEARCH_RELOAD_CYCLES)
        else fail($sformatf("injection on during the search (reloads %0d reference cycles apart)",
                            cycles_since_load));
    end
    if (inj_en)
      cycles_since_load = 0;
  end

  always @(posedge ref_clk) begin
    if (!inj_en)
      cycles_since_load = 1 << 30;
    else if (cycles_since_load < (1 << 30))
      cycles_since_load++;
  end

  always @(en, ratio) begin
    if (loaded && en)
      assert (ratio >= 4'd5 && ratio <= 4'd9)
        else fail($sformatf("ratio %0d outside 5 to 9", ratio));
  end

endmodule
