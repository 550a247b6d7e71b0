`timescale 1ns / 1fs

module sw_tb;

  localparam real REF_HALF_NS = 10.0;
  localparam real REF_PERIOD_NS = 20.0;
  localparam real PCLK_HALF_NS = 15.0;

  // requests of the software thread, numbered as in sw_dpi.c
  localparam int READ  = 1;
  localparam int WRITE = 2;
  localparam int DELAY = 3;
  localparam int PROBE = 4;
  localparam int DONE  = 5;

  // probes, numbered as in sw_test.h
  localparam int STOP_REFERENCE  = 0;
  localparam int START_REFERENCE = 1;
  localparam int INJECTION_SEEN  = 2;
  localparam int ENABLE_SEEN     = 3;
  localparam int RATIO_PINS      = 4;
  localparam int TRIM_PINS       = 5;
  localparam int LOCKED_PIN      = 6;
  localparam int LOCK_DROPS      = 7;
  localparam int REF_EDGES       = 8;
  localparam int MISCOUNTED      = 9;
  localparam int FREQUENCY_KHZ   = 10;
  localparam int TIME_NS         = 11;

  // hang guards of the service loop
  localparam int REQUEST_LIMIT = 100000;
  localparam real TIME_LIMIT_NS = 1.0e6;

  import "DPI-C" function int sw_start(input string name);
  import "DPI-C" function int sw_poll(output int address, output int data);
  import "DPI-C" function void sw_reply(input int data, input int error);
  import "DPI-C" function int sw_report_count();
  import "DPI-C" function string sw_report(input int index);

  // clocks and supply
  logic pclk = 0;
  logic ref_clk = 0;
  bit   ref_running = 1;
  real  vdd = 0.0;

  always #(PCLK_HALF_NS) pclk = ~pclk;

  always begin
    #(REF_HALF_NS);
    if (ref_running)
      ref_clk = ~ref_clk;
  end

  // apb
  logic        presetn = 0;
  logic        psel = 0;
  logic        penable = 0;
  logic        pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  // between logic and model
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
  logic        clk_out0;
  logic        div;
  logic        early;
  logic        crossing;
  logic        bg_ready;
  logic        reg_ready;

  ring_multiplier_logic dut (
    .pclk      (pclk),
    .presetn   (presetn),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .ref_clk   (ref_clk),
    .div       (div),
    .bg_ready  (bg_ready),
    .reg_ready (reg_ready),
    .early     (early),
    .crossing  (crossing),
    .en        (en),
    .inj_en    (inj_en),
    .load      (load),
    .ratio     (ratio),
    .trim      (trim),
    .therm_n   (therm_n),
    .bin_n     (bin_n),
    .locked    (locked),
    .lost_lock (lost_lock),
    .cal_fail  (cal_fail)
  );

  ring_multiplier_model model (
    .vdd       (vdd),
    .en        (en),
    .trim      (trim),
    .ref_clk   (ref_clk),
    .inj_en    (inj_en),
    .ratio     (ratio),
    .load      (load),
    .therm_n   (therm_n),
    .bin_n     (bin_n),
    .clk_out0  (clk_out0),
    .div       (div),
    .early     (early),
    .crossing  (crossing),
    .bg_ready  (bg_ready),
    .reg_ready (reg_ready)
  );

  // what the software asks about
  bit injection_seen = 0;
  bit enable_seen = 0;
  int lock_drops = 0;
  int ref_edges = 0;
  int div_in_cycle = 0;
  int miscounted = 0;

  always @(posedge inj_en) injection_seen = 1;
  always @(posedge en) enable_seen = 1;
  always @(negedge locked) lock_drops++;

  // reference cycles without exactly one div edge
  always @(posedge div) div_in_cycle++;
  always @(posedge ref_clk) begin
    ref_edges++;
    if (div_in_cycle != 1)
      miscounted++;
    div_in_cycle = 0;
  end

  function automatic int probe(input int what);
    case (what)
      STOP_REFERENCE:  ref_running = 0;
      START_REFERENCE: ref_running = 1;
      INJECTION_SEEN:  return int'(injection_seen);
      ENABLE_SEEN:     return int'(enable_seen);
      RATIO_PINS:      return int'(ratio);
      TRIM_PINS:       return int'(trim);
      LOCKED_PIN:      return int'(locked === 1'b1);
      LOCK_DROPS:      return lock_drops;
      REF_EDGES:       return ref_edges;
      MISCOUNTED:      return miscounted;
      FREQUENCY_KHZ:   return int'(model.frequency_hz * 1e-3);
      TIME_NS:         return int'($realtime);
      default:         $fatal(1, "unknown probe %0d", what);
    endcase
    return 0;
  endfunction

  // sequence as the logic sees it, on request
  bit trace = 0;
  initial trace = $test$plusargs("trace");
  always @(dut.state or locked or lost_lock or ref_running)
    if (trace)
      $display("%0.1f ns: state %0d locked %b lost_lock %b reference %b code %0d", $realtime, dut.state, locked,
               lost_lock, ref_running, model.code);

  // bus, no wait states expected
  task automatic apb_access(input bit write, input logic [7:0] address, input logic [31:0] data,
                            output logic [31:0] read_data, output bit error);
    int waits;
    psel <= 1;
    pwrite <= write;
    paddr <= address;
    pwdata <= data;
    penable <= 0;
    @(posedge pclk);
    penable <= 1;
    waits = 0;
    do begin
      @(posedge pclk);
      waits++;
      if (waits > 16) begin
        $display("case %s: fail (apb access to %h not answered)", case_name, address);
        $finish;
      end
    end while (!pready);
    read_data = prdata;
    error = pslverr;
    psel <= 0;
    penable <= 0;
    pwrite <= 0;
  endtask

  task automatic ramp_supply(input real ramp_ns);
    int steps = 100;
    for (int k = 1; k <= steps; k++) begin
      #(ramp_ns / steps);
      vdd = 1.2 * k / steps;
    end
  endtask

  string case_name;

  initial begin
    int kind;
    int address;
    int data;
    int requests;
    logic [31:0] read_data;
    bit error;

    if (!$value$plusargs("case=%s", case_name)) begin
      $display("case none: fail (no +case given)");
      $finish;
    end
    wait (model_parameters::loaded);
    ramp_supply(1000);
    #100;
    @(posedge pclk);
    presetn = 1;
    repeat (4) @(posedge ref_clk);

    if (sw_start(case_name) == 0) begin
      $display("case %s: fail (software thread not started)", case_name);
      $finish;
    end

    // one request a pclk cycle; the software thread stands still meanwhile
    requests = 0;
    forever begin
      @(posedge pclk);
      kind = sw_poll(address, data);
      if (kind == DONE)
        break;
      requests++;
      if (requests > REQUEST_LIMIT || $realtime > TIME_LIMIT_NS) begin
        $display("case %s: fail (software still running after %0d requests, %.1f us)", case_name, requests,
                 $realtime * 1e-3);
        $finish;
      end
      case (kind)
        READ: begin
          apb_access(0, 8'(address), 0, read_data, error);
          sw_reply(int'(read_data), int'(error));
        end
        WRITE: begin
          apb_access(1, 8'(address), data, read_data, error);
          sw_reply(0, int'(error));
        end
        DELAY: begin
          #(REF_PERIOD_NS * data);
          sw_reply(0, 0);
        end
        PROBE: sw_reply(probe(address), 0);
        default: begin
          $display("case %s: fail (unknown request %0d)", case_name, kind);
          $finish;
        end
      endcase
    end

    for (int k = 0; k < sw_report_count(); k++)
      $display("%s", sw_report(k));
    $display("requests = %0d", requests);
    $finish;
  end

endmodule
