`timescale 1ns / 1fs

module model_bench;

  import model_parameters::*;

  localparam real REF_PERIOD_NS = 20.0;
  localparam real RAMP_NS = 1000.0;
  localparam int  BIAS_CYCLES = 2000;
  localparam int  LOCK_CYCLES = 5000;
  localparam int  SETTLE_CYCLES = 256;
  localparam int  MEAN_CYCLES = 64;

  // plusargs
  string test_name;
  int    ratio_value = 8;
  int    seed = 1;
  int    preset = -1;
  real   phase_error_ps = 200.0;
  int    cycles = 40;
  int    gain = 0;
  real   step_lsb = 1.0;

  // reference and supply
  logic ref_clk = 0;
  real  vdd = 0.0;
  int   ref_cycles = 0;

  initial begin
    #(REF_PERIOD_NS / 2);
    forever begin
      ref_clk = 1;
      ref_cycles++;
      #(REF_PERIOD_NS / 2);
      ref_clk = 0;
      #(REF_PERIOD_NS / 2);
    end
  end

  task automatic ramp_supply();
    for (int k = 1; k <= 100; k++) begin
      #(RAMP_NS / 100);
      vdd = 1.2 * k / 100.0;
    end
  endtask

  // model pins
  logic        en;
  logic [3:0]  trim = 4'b1000;
  logic        inj_en;
  logic [3:0]  ratio;
  logic        load;
  logic [62:0] therm_n;
  logic [5:0]  bin_n;
  logic        clk_out0;
  logic        div;
  logic        early;
  logic        crossing;
  logic        bg_ready;
  logic        reg_ready;

  ring_multiplier_model model (.*);

  // tracker and decode alone, as the transistor loop deck runs them
  logic        loop_rst_n = 0;
  logic        loop_load = 1;
  logic [11:0] loop_load_code = 12'd2048;
  logic        loop_inj_en = 0;
  logic [26:0] dout_high;
  logic [26:0] dout_middle;
  logic [26:0] dout_low;
  logic [11:0] loop_code;
  logic [62:0] loop_therm_n;
  logic [5:0]  loop_bin_n;

  loop_logic loop (
    .din         ({ref_clk, loop_rst_n, 1'b1, 1'b0, early, crossing, 3'(gain),
                   loop_load, loop_load_code}),
    .dout_high   (dout_high),
    .dout_middle (dout_middle),
    .dout_low    (dout_low)
  );

  assign {loop_therm_n, loop_bin_n, loop_code} = {dout_high, dout_middle, dout_low};

  function automatic real loop_value();
    return real'(loop.integrator.value) / 1024.0;
  endfunction

`ifdef WITH_LOGIC
  // whole logic with its apb port
  logic        pclk = 0;
  logic        presetn = 0;
  logic        psel = 0;
  logic        penable = 0;
  logic        pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        logic_en;
  logic        logic_inj_en;
  logic        logic_load;
  logic [3:0]  logic_ratio;
  logic [3:0]  logic_trim;
  logic [62:0] logic_therm_n;
  logic [5:0]  logic_bin_n;
  logic        locked;
  logic        lost_lock;
  logic        cal_fail;

  always #5 pclk = ~pclk;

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
    .en        (logic_en),
    .inj_en    (logic_inj_en),
    .load      (logic_load),
    .ratio     (logic_ratio),
    .trim      (logic_trim),
    .therm_n   (logic_therm_n),
    .bin_n     (logic_bin_n),
    .locked    (locked),
    .lost_lock (lost_lock),
    .cal_fail  (cal_fail)
  );

  // +trace prints the sequence as the model sees it
  bit trace = 0;
  initial trace = $test$plusargs("trace");

  always @(logic_en, bg_ready, reg_ready, logic_inj_en, locked, lost_lock, cal_fail)
    if (trace)
      $display("trace %.3f us: en %0d bg_ready %0d reg_ready %0d inj_en %0d locked %0d lost_lock %0d cal_fail %0d code %0d",
               $realtime * 1e-3, logic_en, bg_ready, reg_ready, logic_inj_en, locked, lost_lock, cal_fail,
               model.code);

  always @(posedge logic_load)
    if (trace)
      $display("trace %.3f us: load, code %0d, %.3f MHz", $realtime * 1e-3, model.code,
               model.frequency_hz * 1e-6);

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    int waits = 0;
    @(posedge pclk);
    psel <= 1;
    pwrite <= 1;
    paddr <= address;
    pwdata <= data;
    penable <= 0;
    @(posedge pclk);
    penable <= 1;
    do begin
      @(posedge pclk);
      waits++;
      if (waits > 16)
        finish_fail($sformatf("apb write to %h not answered", address));
    end while (!pready);
    if (pslverr)
      finish_fail($sformatf("apb write to %h refused", address));
    psel <= 0;
    penable <= 0;
    pwrite <= 0;
  endtask
`endif

  // which side drives the model's inputs
  typedef enum {DRIVE_LOOP, DRIVE_LOGIC} driver_t;
  driver_t driver = DRIVE_LOOP;
  logic    bench_en = 0;

  always_comb begin
`ifdef WITH_LOGIC
    if (driver == DRIVE_LOGIC) begin
      en = logic_en;
      inj_en = logic_inj_en;
      load = logic_load;
      ratio = logic_ratio;
      therm_n = logic_therm_n;
      bin_n = logic_bin_n;
    end else
`endif
    begin
      en = bench_en;
      inj_en = loop_inj_en;
      load = 1'b0;
      ratio = 4'(ratio_value);
      therm_n = loop_therm_n;
      bin_n = loop_bin_n;
    end
  end

  // results
  task automatic finish_fail(input string reason);
    $display("result = fail %s", reason);
    $fatal(1, "model_bench: %s", reason);
  endtask

  task automatic finish_ok();
    $display("result = ok");
    $finish;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // the rail ready and the dac's bias settled, as the transistor runs start
  task automatic wait_bias();
    int waited = 0;
    while (!reg_ready || model.idac.bias < 1.0) begin
      @(posedge ref_clk);
      waited++;
      if (waited > BIAS_CYCLES)
        finish_fail("regulator not ready");
    end
  endtask

  // dac transfer and ring of the model, for the free-running target
  function automatic real code_current(input int code);
    real sum = dac_offset_a + real'(code / 64) * dac_therm_cell_a;
    for (int j = 0; j < 6; j++)
      if (code[j])
        sum += real'(1 << j) * dac_binary_lsb_a;
    return sum;
  endfunction

  function automatic real code_frequency(input int code);
    return model.ring.frequency_at(code_current(code), model.vreg);
  endfunction

  function automatic real target_code(input real target_hz);
    int low = 0;
    int high = 4095;
    if (code_frequency(high) < target_hz || code_frequency(low) > target_hz)
      return -1.0;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (code_frequency(middle) < target_hz)
        low = middle;
      else
        high = middle;
    end
    return real'(low) + (target_hz - code_frequency(low))
                        / (code_frequency(high) - code_frequency(low));
  endfunction

  // preset loaded, ring placed, injection and tracking from one edge
  task automatic start_loop(input int code, input real late_ps);
    real edge_ns;
    loop_load_code = 12'(code);
    loop_load = 1;
    loop_rst_n = 1;
    bench_en = 1;
    wait_bias();
    wait_cycles(20);

    // half a cycle before the first injecting edge
    @(negedge ref_clk);
    loop_inj_en = 1;
    edge_ns = $realtime + REF_PERIOD_NS / 2;
    model.ring.place_rising_crossing((edge_ns + late_ps * 1e-3) * 1e-9 + inj_delay_s);
    @(posedge ref_clk);
    #5;
    loop_load = 0;
  endtask

  task automatic sample_after_edge();
    @(posedge ref_clk);
    #(inj_delay_s * 1e9 + 1.0);
  endtask

  task automatic run_phase_step();
    real target;
    int  first_change = 0;
    real initial_error;
    real last_errors = 0.0;
    int  start_code;

    wait (loaded);
    fork ramp_supply(); join_none
    #(RAMP_NS);
    bench_en = 1;
    wait_bias();
    wait_cycles(20);
    target = target_code(real'(ratio_value) * 1e9 / REF_PERIOD_NS);
    if (target < 0)
      finish_fail("no code reaches the target frequency");
    $display("target_code = %.2f", target);
    start_code = preset >= 0 ? preset : $rtoi(target + 0.5) + 2;
    start_loop(start_code, phase_error_ps);

    // cycle 0 was sampled before the tracker's release
    for (int k = 0; k < cycles; k++) begin
      if (k > 0)
        sample_after_edge();
      $display("cycle %0d: phase_error_ps = %.2f code = %0d early = %0d crossing = %0d",
               k, model.phase_error_s * 1e12, model.code, early, crossing);
      if (k == 0)
        initial_error = model.phase_error_s * 1e12;
      if (first_change == 0 && model.code != start_code)
        first_change = model.code > start_code ? 1 : -1;
      if (k >= cycles - 5)
        last_errors += (model.phase_error_s < 0 ? -model.phase_error_s : model.phase_error_s) * 1e12 / 5.0;
    end
    if (first_change == 0)
      finish_fail("the code never moved");
    if ((first_change > 0) != (target > real'(start_code)))
      finish_fail("first code change away from the target");
    if (last_errors >= (initial_error < 0 ? -initial_error : initial_error))
      finish_fail("phase error not reduced");
    finish_ok();
  endtask

  // the whole logic when it is built, else the tracker and decode alone
  bit  whole_logic = 0;

  function automatic real tracker_value();
`ifdef WITH_LOGIC
    if (whole_logic)
      return real'(dut.integrator.value) / 1024.0;
`endif
    return loop_value();
  endfunction

`ifdef WITH_LOGIC
  // supply ramp, reset release, registers, enable, then wait for locked
  task automatic start_and_lock(input bit write_gain, output real release_ns);
    int waited = 0;
    ramp_supply();
    #200;
    @(posedge pclk);
    presetn = 1;
    release_ns = $realtime;
    if (ratio_value != 8)
      apb_write(8'h04, 32'(ratio_value));
    if (write_gain)
      apb_write(8'h0C, 32'(gain));
    apb_write(8'h00, 32'h1);
    while (!locked) begin
      @(posedge ref_clk);
      waited++;
      if (cal_fail)
        finish_fail("cal_fail");
      if (waited > LOCK_CYCLES)
        finish_fail($sformatf("no lock within %0d reference cycles", LOCK_CYCLES));
    end
  endtask
`endif

  task automatic lock_whole_logic();
`ifdef WITH_LOGIC
    real release_ns;
    driver = DRIVE_LOGIC;
    start_and_lock(1'b1, release_ns);
`endif
  endtask

  task automatic run_bandwidth();
    real target;
    real code_before;
    real code_after;
    real history[$];
    real step_hz;
    real step_size;
    int  run_cycles;
    int  locked_code;
    real low_mark;
    real high_mark;
    real t_low;
    real t_high;
    real bandwidth;

    wait (loaded);
`ifdef WITH_LOGIC
    whole_logic = !$test$plusargs("tracker_only");
`endif
    $display("loop = %s", whole_logic ? "ring_multiplier_logic" : "tracker and decode");
    if (whole_logic) begin
      lock_whole_logic();
    end else begin
      fork ramp_supply(); join_none
      #(RAMP_NS);
      bench_en = 1;
      wait_bias();
      wait_cycles(20);
      target = target_code(real'(ratio_value) * 1e9 / REF_PERIOD_NS);
      if (target < 0)
        finish_fail("no code reaches the target frequency");
      $display("target_code = %.2f", target);
      start_loop($rtoi(target + 0.5), 0.0);
    end

    // settle, then the mean code before the step
    code_before = 0.0;
    for (int k = 0; k < SETTLE_CYCLES; k++) begin
      sample_after_edge();
      if (k >= SETTLE_CYCLES - MEAN_CYCLES)
        code_before += tracker_value() / MEAN_CYCLES;
    end
    if (model.frequency_hz <= 0)
      finish_fail("ring stopped before the step");

    // the free-running frequency change of step_lsb codes at the locked code
    locked_code = $rtoi(code_before + 0.5);
    step_hz = step_lsb * (code_frequency(locked_code + 1) - code_frequency(locked_code));
    model.ring.set_frequency_scale(ring_frequency_scale * (1.0 + step_hz / model.frequency_hz));
    $display("locked_code = %.3f", code_before);
    $display("step_mhz = %.4f", step_hz * 1e-6);

    step_size = gain < 2 ? 1.0 / 32.0 : 2.0 ** (-(gain + 3));
    run_cycles = $rtoi(8.0 * step_lsb / step_size) + 4 * MEAN_CYCLES;
    history.push_back(code_before);
    for (int k = 0; k < run_cycles; k++) begin
      sample_after_edge();
      history.push_back(tracker_value());
      if (model.frequency_hz <= 0)
        finish_fail("ring stopped after the step");
`ifdef WITH_LOGIC
      if (whole_logic && (lost_lock || !locked))
        finish_fail($sformatf("lock lost %0d reference cycles after the step", k + 1));
`endif
    end
    code_after = 0.0;
    for (int k = history.size() - MEAN_CYCLES; k < history.size(); k++)
      code_after += history[k] / MEAN_CYCLES;
    $display("settled_code = %.3f", code_after);
    if ((code_before - code_after) < 0.5 * step_lsb)
      finish_fail($sformatf("code moved by %.3f LSB after a %.2f LSB step",
                            code_before - code_after, step_lsb));

    low_mark = code_before + 0.1 * (code_after - code_before);
    high_mark = code_before + 0.9 * (code_after - code_before);
    t_low = -1.0;
    t_high = -1.0;
    for (int k = 1; k < history.size(); k++) begin
      real x0 = history[k - 1];
      real x1 = history[k];
      if (t_low < 0 && x1 <= low_mark && x0 > low_mark)
        t_low = k - 1 + (x0 - low_mark) / (x0 - x1);
      if (t_high < 0 && x1 <= high_mark && x0 > high_mark)
        t_high = k - 1 + (x0 - high_mark) / (x0 - x1);
    end
    if (t_low < 0 || t_high <= t_low)
      finish_fail("no 10 to 90 % rise found");
    bandwidth = 0.35 / ((t_high - t_low) * REF_PERIOD_NS * 1e-9);
    $display("rise_cycles = %.2f", t_high - t_low);
    $display("track_bw_mhz = %.4f", bandwidth * 1e-6);
    finish_ok();
  endtask

  // where div rises in the reference cycle, the lock detector's margin
  real last_ref_rise = 0.0;

  always @(posedge ref_clk)
    last_ref_rise = $realtime;

  task automatic div_after_ref(output real offset_ns);
    @(posedge div);
    offset_ns = $realtime - last_ref_rise;
  endtask

  task automatic run_cold_start();
`ifdef WITH_LOGIC
    string held;
    real div_offset;
    real release_ns;
    driver = DRIVE_LOGIC;
    #1;
    model.ring.phase = real'($urandom(seed) % 1000000) / 1000000.0;
    $display("initial_phase = %.6f", model.ring.phase);
    $display("lock_bound_us = %.3f", real'(LOCK_CYCLES) * REF_PERIOD_NS * 1e-3);
    start_and_lock(1'b0, release_ns);
    $display("lock_us = %.3f", ($realtime - release_ns) * 1e-3);
    $display("lock_code = %0d", model.code);
    $display("lock_frequency_mhz = %.4f", model.frequency_hz * 1e-6);
    held = model.held_rising ? "rising" : "falling";
    $display("held_crossing = %s", held);
    div_after_ref(div_offset);
    $display("div_after_ref_ns = %.3f", div_offset);
    finish_ok();
`else
    finish_fail("ring_multiplier_logic is not in rtl/");
`endif
  endtask

  initial begin
    if (!$value$plusargs("test=%s", test_name))
      finish_fail("no +test given");
    void'($value$plusargs("ratio=%d", ratio_value));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("preset=%d", preset));
    void'($value$plusargs("phase_error_ps=%f", phase_error_ps));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("gain=%d", gain));
    void'($value$plusargs("step_lsb=%f", step_lsb));
    if (ratio_value < 5 || ratio_value > 9)
      finish_fail($sformatf("ratio %0d outside 5 to 9", ratio_value));
    if (gain < 0 || gain > 7)
      finish_fail($sformatf("gain %0d outside 0 to 7", gain));
    wait (loaded);
    $display("test = %s", test_name);
    $display("parameters = %s", source);
    case (test_name)
      "phase_step": run_phase_step();
      "bandwidth":  run_bandwidth();
      "cold_start": run_cold_start();
      "parameters": begin
        string path;
        int file;
        if (!$value$plusargs("write=%s", path))
          finish_fail("+test=parameters needs +write=FILE");
        file = $fopen(path, "w");
        if (file == 0)
          finish_fail($sformatf("cannot write '%s'", path));
        write_file(file);
        $fclose(file);
        finish_ok();
      end
      default:      finish_fail($sformatf("unknown test '%s'", test_name));
    endcase
  end

endmodule
