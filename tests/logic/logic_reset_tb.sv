`timescale 1ns / 1ps

module logic_reset_tb;

  logic        pclk = 0;
  logic        ref_clk = 0;
  logic        div = 0;
  logic        presetn = 0;
  logic        psel = 0;
  logic        penable = 0;
  logic        pwrite = 0;
  logic [7:0]  paddr = 8'h14;
  logic [31:0] pwdata = 32'h0;
  logic        bg_ready = 0;
  logic        reg_ready = 0;
  logic        early = 0;
  logic        crossing = 0;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        en;
  logic        inj_en;
  logic        load;
  logic [3:0]  ratio;
  logic [3:0]  trim;
  logic [62:0] therm_n;
  logic [5:0]  bin_n;
  logic        locked;
  logic        lost_lock;
  logic        cal_fail;

  always #15 pclk = ~pclk;
  always #10 ref_clk = ~ref_clk;
  always #10.3 div = ~div;

  // the samplers change after every reference edge
  always @(posedge ref_clk) begin
    early <= #0.3 $random;
    crossing <= #0.3 $random;
  end

  ring_multiplier_logic dut (.*);

  string names [16] = '{"prdata", "pready", "pslverr", "en", "inj_en", "load", "ratio", "trim",
                        "therm_n", "bin_n", "locked", "lost_lock", "cal_fail", "", "", ""};
  bit unknown [13];

  task automatic sample();
    bit now [13];
    now[0]  = $isunknown(prdata);
    now[1]  = $isunknown(pready);
    now[2]  = $isunknown(pslverr);
    now[3]  = $isunknown(en);
    now[4]  = $isunknown(inj_en);
    now[5]  = $isunknown(load);
    now[6]  = $isunknown(ratio);
    now[7]  = $isunknown(trim);
    now[8]  = $isunknown(therm_n);
    now[9]  = $isunknown(bin_n);
    now[10] = $isunknown(locked);
    now[11] = $isunknown(lost_lock);
    now[12] = $isunknown(cal_fail);
    foreach (now[k])
      unknown[k] |= now[k];
  endtask

  initial begin
    int count;

    // in reset, every clock running
    #200;
    sample();

    // after release, with a status read on the bus
    presetn = 1;
    repeat (20) @(posedge pclk);
    psel <= 1;
    @(posedge pclk);
    penable <= 1;
    @(posedge pclk);
    sample();
    psel <= 0;
    penable <= 0;
    repeat (20) @(posedge ref_clk);
    sample();

    count = 0;
    foreach (unknown[k])
      if (unknown[k]) begin
        $display("unknown output: %s", names[k]);
        count++;
      end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
