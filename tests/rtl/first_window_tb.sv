`timescale 1ns / 1ps

module first_window_tb;

  localparam real REF_HALF_NS = 10.0;
  localparam real RING_HALF_NS = 1.25;

  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        ref_clk = 1'b0;
  logic        div = 1'b0;
  logic        bg_ready = 1'b0;
  logic        reg_ready = 1'b0;
  logic        early = 1'b0;
  logic        crossing = 1'b0;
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

  ring_multiplier_logic dut (.*);

  always #5 pclk = ~pclk;
  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  // a 400 MHz ring divided by 8 on its falling edges, restarted while load is high
  logic ring = 1'b0;
  int   count = 0;
  always #(RING_HALF_NS) ring = ~ring;
  always @(negedge ring) begin
    if (load) begin
      count <= 0;
      div <= 1'b0;
    end else begin
      count <= count == 7 ? 0 : count + 1;
      if (count == 3)
        div <= 1'b1;
      if (count == 7)
        div <= 1'b0;
    end
  end

  task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
    @(posedge pclk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = value;
    @(posedge pclk);
    penable = 1'b1;
    @(posedge pclk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  // reg_ready rises at several phases of the reference; the window counts from the
  // release of load after the search's dropped first window
  real fewest = 1e9;
  real ready_ns;
  int  releases;

  always @(negedge load)
    if (reg_ready && dut.search.primed)
      releases++;

  initial begin
    for (int trial = 0; trial < 5; trial++) begin
      presetn = 1'b0;
      bg_ready = 1'b0;
      reg_ready = 1'b0;
      #100;
      presetn = 1'b1;
      apb_write(8'h00, 32'h1);
      #500;
      bg_ready = 1'b1;
      #(1000.0 + 3.7 * trial);
      reg_ready = 1'b1;
      ready_ns = $realtime;
      releases = 0;
      wait (releases == 1);
      if (($realtime - ready_ns) / (2.0 * REF_HALF_NS) < fewest)
        fewest = ($realtime - ready_ns) / (2.0 * REF_HALF_NS);
    end
    $display("first_window_cycles = %.2f", fewest);
    $finish;
  end

  initial begin
    #100000;
    $display("first counted window never opened");
    $fatal(1, "first_window_tb: time-out");
  end

endmodule
