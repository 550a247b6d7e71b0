`timescale 1ns / 1ps

module tracker_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        crossing = 1'b0;
  logic        enable = 1'b0;
  logic        freeze = 1'b0;
  logic [2:0]  gain = 3'd0;
  logic        load = 1'b0;
  logic [11:0] load_code = '0;
  logic [11:0] code;
  logic [62:0] therm_n;
  logic [5:0]  bin_n;

  int passed = 0;
  int failed = 0;

  tracker dut (.*);
  dac_decode decode (.code, .therm_n, .bin_n);

  always #10 clk = ~clk;

  task automatic check(input string name, input longint got, input longint want);
    if (got === want) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: got %0d, expected %0d", name, got, want);
    end
  endtask

  // one reference cycle with the given sampler outputs
  task automatic cycle(input logic early_value, input logic crossing_value);
    @(negedge clk);
    early = early_value;
    crossing = crossing_value;
    @(posedge clk);
    #1;
  endtask

  task automatic preset(input logic [11:0] value);
    @(negedge clk);
    load = 1'b1;
    load_code = value;
    @(posedge clk);
    #1;
    load = 1'b0;
  endtask

  longint previous;
  int ones;
  logic [11:0] decode_codes [6] = '{12'd0, 12'd63, 12'd64, 12'd2400, 12'd4032, 12'd4095};

  // move of the fractional register since the last sample
  function automatic longint moved(input longint start);
    moved = longint'(dut.value) - start;
  endfunction

  initial begin
    // reset
    #25;
    check("code in reset", code, 0);
    check("outputs known in reset", $isunknown({code, therm_n, bin_n}), 0);
    rst_n = 1'b1;

    // load
    preset(12'd2000);
    check("load integer", code, 2000);
    check("load clears fraction", dut.value, 2000 << 10);

    // direction on both crossings, in acquisition at gain 0
    enable = 1'b1;
    gain = 3'd5;
    previous = dut.value;
    cycle(1'b0, 1'b0);
    check("late, crossing 0, moves up", moved(previous), 128);
    previous = dut.value;
    cycle(1'b1, 1'b1);
    check("early, crossing 1, moves up", moved(previous), 128);
    previous = dut.value;
    cycle(1'b1, 1'b0);
    check("early, crossing 0, moves down at gain 0", moved(previous), -128);
    previous = dut.value;
    cycle(1'b0, 1'b1);
    check("late, crossing 1, moves down, gain 0 after one change", moved(previous), -128);
    previous = dut.value;
    cycle(1'b0, 1'b0);
    check("late, crossing 0, second change, gain 0", moved(previous), 128);
    previous = dut.value;
    cycle(1'b0, 1'b0);
    check("late, crossing 0, moves up at register gain", moved(previous), 4);

    // acquisition holds gain 0 until the second sign change
    for (int g = 0; g < 8; g++) begin
      gain = 3'(g);
      preset(12'd1000);
      for (int k = 0; k < 3; k++) begin
        previous = dut.value;
        cycle(1'b0, 1'b0);
        check($sformatf("acquisition step, gain %0d", g), moved(previous), 128);
      end
      previous = dut.value;
      cycle(1'b1, 1'b0);
      check($sformatf("first sign change step, gain %0d", g), moved(previous), -128);
      previous = dut.value;
      cycle(1'b1, 1'b0);
      check($sformatf("acquisition step after one change, gain %0d", g), moved(previous), -128);
      previous = dut.value;
      cycle(1'b0, 1'b0);
      check($sformatf("second sign change step, gain %0d", g), moved(previous), 128);
      previous = dut.value;
      cycle(1'b0, 1'b0);
      check($sformatf("tracking step up, gain %0d", g), moved(previous), 128 >> ((g < 2) ? 2 : g));
      previous = dut.value;
      cycle(1'b1, 1'b0);
      check($sformatf("tracking step, gain %0d", g), moved(previous), -(128 >> ((g < 2) ? 2 : g)));
    end

    // freeze and enable hold the code
    gain = 3'd0;
    preset(12'd1500);
    freeze = 1'b1;
    previous = dut.value;
    repeat (4) cycle(1'b0, 1'b0);
    check("freeze holds", moved(previous), 0);
    freeze = 1'b0;
    enable = 1'b0;
    repeat (4) cycle(1'b0, 1'b0);
    check("disable holds", moved(previous), 0);
    enable = 1'b1;

    // saturation at both rails
    preset(12'd4095);
    repeat (20) cycle(1'b0, 1'b0);
    check("top rail code", code, 4095);
    check("top rail fraction", dut.value, (1 << 22) - 1);
    cycle(1'b1, 1'b0);
    check("leaves top rail", code, 4095);
    check("leaves top rail fraction", dut.value, (1 << 22) - 1 - 128);
    preset(12'd0);
    repeat (20) cycle(1'b1, 1'b0);
    check("bottom rail code", code, 0);
    check("bottom rail fraction", dut.value, 0);

    // one integer step needs eight cycles at gain 0
    preset(12'd2400);
    repeat (7) cycle(1'b0, 1'b0);
    check("seven eighths stay below", code, 2400);
    cycle(1'b0, 1'b0);
    check("eighth step carries", code, 2401);

    // reload while tracking
    preset(12'd3000);
    check("reload integer", code, 3000);
    check("reload clears fraction", dut.value, 3000 << 10);

    // decode, active low
    foreach (decode_codes[i]) begin
      preset(decode_codes[i]);
      ones = 0;
      for (int k = 0; k < 63; k++)
        ones += !therm_n[k];
      check($sformatf("thermometer count, code %0d", decode_codes[i]), ones, decode_codes[i] >> 6);
      check($sformatf("thermometer order, code %0d", decode_codes[i]),
            therm_n == ~((63'(1) << (decode_codes[i] >> 6)) - 63'(1)), 1);
      check($sformatf("binary lines, code %0d", decode_codes[i]), bin_n, ~decode_codes[i][5:0] & 6'h3f);
    end

    // asynchronous reset
    #3 rst_n = 1'b0;
    #1;
    check("asynchronous reset", code, 0);

    $display("tracker: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "tracker testbench failed");
    $finish;
  end

endmodule
