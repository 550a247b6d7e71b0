`timescale 1ns / 1fs

module logic_tb;

  localparam real REF_HALF_NS = 10.0;
  localparam real PCLK_HALF_NS = 15.0;

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] RATIO  = 8'h04;
  localparam logic [7:0] TRIM   = 8'h08;
  localparam logic [7:0] TRACK  = 8'h0C;
  localparam logic [7:0] CODE   = 8'h10;
  localparam logic [7:0] STATUS = 8'h14;
  localparam logic [7:0] ID     = 8'h18;

  localparam int OFF    = 0;
  localparam int BIAS   = 1;
  localparam int SEARCH = 2;
  localparam int INJECT = 3;
  localparam int TRACKING = 4;
  localparam int MANUAL = 5;
  localparam int FAIL   = 6;

  localparam int LOCK_CYCLES = 2500;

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
  logic        model_div;
  logic        model_early;
  logic        model_crossing;
  logic        bg_ready;
  logic        reg_ready;

  // stimulus of the bench on the logic's inputs
  bit   force_early = 0;
  logic forced_early = 0;
  real  div_delay_ns = 0.0;
  real  div_jitter_ns = 0.0;
  logic div;
  logic early;

  assign early = force_early ? forced_early : model_early;

  // each edge of the model's div reaches the logic after its own delay
  initial div = 0;
  always @(model_div) begin
    automatic logic value = model_div;
    automatic real delay = div_delay_ns + div_jitter_ns * (real'($urandom % 2001) / 1000.0 - 1.0);
    if (delay <= 0.0)
      div = value;
    else
      fork
        begin
          #(delay);
          div = value;
        end
      join_none
  end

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
    .crossing  (model_crossing),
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
    .div       (model_div),
    .early     (model_early),
    .crossing  (model_crossing),
    .bg_ready  (bg_ready),
    .reg_ready (reg_ready)
  );

  // results
  string case_name;
  int    failures = 0;
  int    checks = 0;
  string notes = "";

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      notes = {notes, notes == "" ? "" : "; ", what};
    end
  endtask

  int failed_cases = 0;

  // one line a case; a run may hold several
  task automatic report_case(input string name);
    if (failures == 0) begin
      $display("case %s: pass (%0d checks)", name, checks);
    end else begin
      $display("case %s: fail (%s)", name, notes);
      failed_cases++;
    end
    failures = 0;
    checks = 0;
    notes = "";
  endtask

  bit reported = 0;

  task automatic finish_case();
    if (!reported)
      report_case(case_name);
    $display("failures = %0d", failed_cases);
    $finish;
  endtask

  task automatic abort_case(input string why);
    failures++;
    notes = {notes, notes == "" ? "" : "; ", why};
    finish_case();
  endtask

  // bus
  task automatic apb_access(input bit write, input logic [7:0] address, input logic [31:0] data,
                            output logic [31:0] read_data, output bit error);
    int waits;
    @(posedge pclk);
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
      if (waits > 16)
        abort_case($sformatf("apb access to %h not answered", address));
    end while (!pready);
    read_data = prdata;
    error = pslverr;
    psel <= 0;
    penable <= 0;
    pwrite <= 0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] unused;
    bit error;
    apb_access(1, address, data, unused, error);
    expect_true(!error, $sformatf("write of %h to %h refused", data, address));
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    bit error;
    apb_access(0, address, 0, data, error);
    expect_true(!error, $sformatf("read of %h refused", address));
  endtask

  function automatic int status_state(input logic [31:0] status);
    return int'(status[2:0]);
  endfunction

  // waits, each bounded by reference cycles
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  task automatic wait_locked(input int limit, output int waited);
    waited = 0;
    while (!locked && waited < limit && !cal_fail) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  task automatic ramp_supply(input real ramp_ns);
    int steps = 100;
    for (int k = 1; k <= steps; k++) begin
      #(ramp_ns / steps);
      vdd = 1.2 * k / steps;
    end
  endtask

  task automatic release_reset();
    #100;
    @(posedge pclk);
    presetn = 1;
    wait_cycles(4);
  endtask

  // target of the ring at the programmed ratio
  function automatic real target_hz(input int n);
    return n * 50.0e6;
  endfunction

  function automatic real frequency_error(input int n);
    return (model.frequency_hz - target_hz(n)) / target_hz(n);
  endfunction

  // counts div edges in the last cycles, over a bounded window
  task automatic div_edges(input int cycles, output int edges);
    int start_count;
    start_count = div_count;
    wait_cycles(cycles);
    edges = div_count - start_count;
  endtask

  int div_count = 0;
  always @(posedge div) div_count++;

  // where div edges fall after the last rising reference edge
  realtime last_ref_edge = 0;
  real     div_phase_min_ns = 1e9;
  real     div_phase_max_ns = -1e9;
  bit      measure_phase = 0;
  always @(posedge ref_clk) last_ref_edge = $realtime;
  always @(posedge div)
    if (measure_phase) begin
      div_phase_min_ns = ($realtime - last_ref_edge) < div_phase_min_ns ? ($realtime - last_ref_edge) : div_phase_min_ns;
      div_phase_max_ns = ($realtime - last_ref_edge) > div_phase_max_ns ? ($realtime - last_ref_edge) : div_phase_max_ns;
    end

  // lock from cold at ratio n; returns the cycles taken or -1
  task automatic start_and_lock(input int n, output int waited);
    if (n != 8)
      write_register(RATIO, n);
    write_register(CTRL, 32'h1);
    wait_locked(LOCK_CYCLES, waited);
    if (!locked)
      waited = -1;
  endtask

  task automatic check_in_lock(input int n, input string where);
    int edges;
    real error;
    logic [31:0] status;
    div_edges(200, edges);
    error = frequency_error(n);
    expect_true(locked, {where, ": locked low"});
    expect_true(!lost_lock, {where, ": lost_lock high"});
    expect_true(edges == 200, $sformatf("%s: %0d div edges in 200 cycles", where, edges));
    expect_true(error < 0.007 && error > -0.007,
                $sformatf("%s: free-running ring %.3f%% from N fref", where, error * 100));
    read_register(STATUS, status);
    expect_true(status_state(status) == TRACKING && status[3] && !status[4] && !status[5],
                $sformatf("%s: STATUS %h", where, status));
  endtask

  // state changes on request, for debugging a case
  bit trace = 0;
  initial trace = $test$plusargs("trace");
  always @(dut.state)
    if (trace)
      $display("%0.1f ns: state %0d code %0d frequency %.3f MHz", $realtime, dut.state, model.code,
               model.frequency_hz * 1e-6);
  initial begin
    #1;
    if ($test$plusargs("heartbeat"))
      forever begin
        #100;
        $display("%0.1f ns: search %0d timer %0d started %b idle %b load %b code %0d vreg %.6f f %.4f MHz div %0d", $realtime, dut.search.state, dut.search.timer, dut.search.started, dut.count_idle, load, model.code, model.vreg,
                 model.frequency_hz * 1e-6, div_count);
      end
  end
  always @(posedge ref_clk)
    if (trace && dut.search.state == 3'd4)
      $display("%0.1f ns: trial %0d edges %0d", $realtime, dut.search.trial, dut.search.edges);
  always @(posedge locked or posedge lost_lock or posedge cal_fail)
    if (trace)
      $display("%0.1f ns: locked %b lost_lock %b cal_fail %b code %0d", $realtime, locked, lost_lock,
               cal_fail, dut.tracker_code);

  // cases
  task automatic case_lock(input int n);
    int waited;
    ramp_supply(1000);
    release_reset();
    start_and_lock(n, waited);
    expect_true(waited > 0, $sformatf("no lock at N = %0d within %0d cycles", n, LOCK_CYCLES));
    if (waited > 0) begin
      $display("lock_cycles = %0d", waited);
      $display("lock_code = %0d", model.code);
      $display("lock_frequency_mhz = %.4f", model.frequency_hz * 1e-6);
      check_in_lock(n, "in lock");
      expect_true(ratio == 4'(n), $sformatf("ratio pins %0d", ratio));
    end
  endtask

  task automatic case_ratio_refused();
    int waited;
    int values [4] = '{0, 4, 10, 15};
    logic [31:0] ratio_old;
    logic [31:0] ratio_new;
    logic [31:0] status;
    logic [31:0] unused;
    bit error;
    ramp_supply(1000);
    release_reset();
    start_and_lock(8, waited);
    if (waited <= 0) begin
      foreach (values[k]) begin
        expect_true(0, "no lock before the write");
        report_case($sformatf("ratio_%0d", values[k]));
      end
      reported = 1;
      finish_case();
    end
    foreach (values[k]) begin
      read_register(RATIO, ratio_old);
      apb_access(1, RATIO, values[k], unused, error);
      expect_true(error, $sformatf("RATIO = %0d answered without PSLVERR", values[k]));
      wait_cycles(20);
      read_register(RATIO, ratio_new);
      expect_true(ratio_new == ratio_old, $sformatf("RATIO reads %0d after the write, %0d before", ratio_new, ratio_old));
      expect_true(ratio == 4'd8, $sformatf("ratio pins %0d", ratio));
      read_register(STATUS, status);
      expect_true(status_state(status) == TRACKING && status[3],
                  $sformatf("STATUS %h after the refused write", status));
      check_in_lock(8, "after the refused write");
      report_case($sformatf("ratio_%0d", values[k]));
    end
    reported = 1;
  endtask

  task automatic case_ratio_change();
    int waited;
    int cycles;
    bit cleared;
    bit searched;
    logic [31:0] status;
    ramp_supply(1000);
    release_reset();
    start_and_lock(8, waited);
    expect_true(waited > 0, "no lock at N = 8");
    write_register(RATIO, 9);
    cleared = 0;
    searched = 0;
    for (cycles = 0; cycles < 100; cycles++) begin
      @(posedge ref_clk);
      if (!locked)
        cleared = 1;
      if (dut.state == SEARCH)
        searched = 1;
      if (cleared && searched)
        break;
    end
    expect_true(cleared, "locked still high 100 cycles after RATIO = 9");
    expect_true(searched, "no search within 100 cycles of RATIO = 9");
    read_register(STATUS, status);
    expect_true(!status[3], $sformatf("STATUS %h shows locked during the new search", status));
    wait_locked(LOCK_CYCLES, waited);
    expect_true(locked, "no lock at N = 9 after the change");
    if (locked)
      check_in_lock(9, "after the change");
  endtask

  task automatic case_dead_ring();
    int cycles;
    logic [31:0] status;
    logic [31:0] code;
    bit injected = 0;
    ramp_supply(1000);
    release_reset();
    write_register(CTRL, 32'h1);
    for (cycles = 0; cycles < LOCK_CYCLES && !cal_fail; cycles++) begin
      @(posedge ref_clk);
      injected |= inj_en;
    end
    expect_true(cal_fail, $sformatf("no cal_fail within %0d cycles", LOCK_CYCLES));
    $display("cal_fail_cycles = %0d", cycles);
    wait_cycles(50);
    injected |= inj_en;
    read_register(STATUS, status);
    read_register(CODE, code);
    expect_true(!injected, "injection enabled");
    expect_true(!locked, "locked high");
    expect_true(status_state(status) == FAIL && status[5], $sformatf("STATUS %h", status));
    expect_true(code == 4095, $sformatf("search ended on code %0d", code));
  endtask

  task automatic case_slow_ring();
    case_dead_ring();
  endtask

  task automatic case_stopped_reference();
    int waited;
    int cycles;
    logic [31:0] status;
    ramp_supply(1000);
    release_reset();
    start_and_lock(8, waited);
    expect_true(waited > 0, "no lock before the reference stops");
    check_in_lock(8, "before the stop");
    @(negedge ref_clk);
    ref_running = 0;
    cycles = 0;
    while (!lost_lock && cycles < 100) begin
      @(posedge div);
      cycles++;
    end
    expect_true(lost_lock, "lost_lock low 100 div cycles after the reference stopped");
    expect_true(!locked, "locked still high with the reference stopped");
    $display("lost_lock_div_cycles = %0d", cycles);
    read_register(STATUS, status);
    expect_true(status[4] && !status[3], $sformatf("STATUS %h with the reference stopped", status));
  endtask

  task automatic case_div_delay(input real delay_ns, input real jitter_ns, input int n);
    int waited;
    int cycles;
    bit lost = 0;
    // the delay starts with injection, so that the search sees the model's
    // own divider and the reload after injection places the delayed edge
    fork
      begin
        @(posedge inj_en);
        div_delay_ns = delay_ns;
        div_jitter_ns = jitter_ns;
      end
    join_none
    ramp_supply(1000);
    release_reset();
    start_and_lock(n, waited);
    expect_true(waited > 0, "no lock");
    measure_phase = 1;
    for (cycles = 0; cycles < 10000; cycles++) begin
      @(posedge ref_clk);
      lost |= lost_lock;
    end
    measure_phase = 0;
    $display("div_phase_ns = %.3f to %.3f", div_phase_min_ns, div_phase_max_ns);
    expect_true(!lost, "lost_lock in 10000 cycles of lock");
    expect_true(locked, "locked low after 10000 cycles");
  endtask

  task automatic case_stuck_decisions(input int gain);
    int waited;
    int cycles;
    int limit;
    ramp_supply(1000);
    release_reset();
    write_register(TRACK, gain);
    start_and_lock(8, waited);
    expect_true(waited > 0, "no lock");
    limit = 64 << (gain < 2 ? 2 : gain);
    wait_cycles(100);
    @(negedge ref_clk);
    forced_early = model_early;
    force_early = 1;
    for (cycles = 0; cycles < limit + 100 && !lost_lock; cycles++)
      @(posedge ref_clk);
    $display("one_sided_cycles = %0d", cycles);
    expect_true(lost_lock, $sformatf("lost_lock low %0d cycles after the decisions stuck", limit + 100));
    expect_true(cycles >= limit - 4, $sformatf("lost_lock after %0d cycles, limit %0d", cycles, limit));
    expect_true(dut.tracker_code != 0 && dut.tracker_code != 4095, "code at a rail");
    expect_true(!locked, "locked still high");
  endtask

  task automatic case_code_rail();
    int waited;
    int cycles;
    ramp_supply(1000);
    release_reset();
    start_and_lock(8, waited);
    expect_true(waited > 0, "no lock");
    if (waited <= 0)
      finish_case();
    $display("locked_code = %0d", dut.tracker_code);
    expect_true(dut.tracker_code > 4085, $sformatf("locked at code %0d, not near the top rail", dut.tracker_code));
    // a slower ring pulls the code to the top rail within the one-sided limit
    model.ring.set_frequency_scale(model_parameters::ring_frequency_scale * 0.995);
    for (cycles = 0; cycles < 400 && !lost_lock; cycles++)
      @(posedge ref_clk);
    $display("rail_cycles = %0d", cycles);
    expect_true(lost_lock, "lost_lock low 400 cycles after the step");
    expect_true(dut.tracker_code == 4095, $sformatf("lost_lock at code %0d", dut.tracker_code));
    expect_true(cycles < 256, $sformatf("lost_lock only after %0d cycles, the one-sided limit", cycles));
  endtask

  task automatic case_ready_pulse();
    int cycles;
    bit pulse_seen = 0;
    bit left_early = 0;
    realtime first_high;
    release_reset();
    write_register(CTRL, 32'h1);
    fork
      ramp_supply(3000);
      begin
        for (cycles = 0; cycles < 400; cycles++) begin
          @(posedge ref_clk);
          if (bg_ready && !model.bandgap.held)
            pulse_seen = 1;
          if (dut.state != OFF && dut.state != BIAS && !model.bandgap.held)
            left_early = 1;
        end
      end
    join
    expect_true(pulse_seen, "no ready pulse during the ramp");
    expect_true(!left_early, "sequencer left BIAS before the bandgap was ready");
    wait_locked(LOCK_CYCLES, cycles);
    expect_true(locked, "no lock after the ramp");
  endtask

  task automatic case_bias_timeout();
    int cycles;
    logic [31:0] status;
    ramp_supply(1000);
    release_reset();
    write_register(CTRL, 32'h1);
    for (cycles = 0; cycles < 1200 && dut.state != FAIL; cycles++)
      @(posedge ref_clk);
    wait_cycles(10);
    read_register(STATUS, status);
    expect_true(status[6] && status_state(status) == FAIL, $sformatf("STATUS %h", status));
    expect_true(cycles >= 990 && cycles <= 1050, $sformatf("timeout after %0d cycles", cycles));
  endtask

  task automatic case_manual_code();
    int cycles;
    int waited;
    logic [31:0] value;
    ramp_supply(1000);
    release_reset();
    write_register(CODE, 2000);
    write_register(CTRL, 32'h5);
    // the readies' hold and the bias settling count come first
    for (cycles = 0; cycles < 600 && dut.state != MANUAL; cycles++)
      @(posedge ref_clk);
    wait_cycles(20);
    expect_true(dut.state == MANUAL, "not in MANUAL");
    expect_true(model.code == 2000, $sformatf("dac at %0d, not 2000", model.code));
    expect_true(!inj_en, "injection on in MANUAL");
    write_register(CODE, 2100);
    wait_cycles(20);
    expect_true(model.code == 2100, $sformatf("dac at %0d, not 2100", model.code));
    read_register(CODE, value);
    expect_true(value == 2100, $sformatf("CODE reads %0d", value));
    write_register(CTRL, 32'h1);
    wait_locked(LOCK_CYCLES, waited);
    expect_true(locked, "no lock after leaving MANUAL");
  endtask

  task automatic case_freeze();
    int waited;
    int held;
    bit moved = 0;
    logic [31:0] value;
    ramp_supply(1000);
    release_reset();
    start_and_lock(8, waited);
    expect_true(waited > 0, "no lock");
    write_register(TRACK, 32'h10);
    wait_cycles(10);
    held = dut.tracker_code;
    model.ring.set_frequency_scale(model_parameters::ring_frequency_scale * 1.001);
    for (int k = 0; k < 600; k++) begin
      @(posedge ref_clk);
      moved |= dut.tracker_code != held;
    end
    expect_true(!moved, "code moved while frozen");
    read_register(CODE, value);
    expect_true(value == held, $sformatf("CODE reads %0d, frozen at %0d", value, held));
    expect_true(!lost_lock, "lost_lock while frozen");
    write_register(TRACK, 32'h0);
    for (int k = 0; k < 600 && !moved; k++) begin
      @(posedge ref_clk);
      moved |= dut.tracker_code != held;
    end
    expect_true(moved, "code still held after freeze was cleared");
  endtask

  task automatic case_lost_lock_sticky();
    int waited;
    logic [31:0] status;
    ramp_supply(1000);
    release_reset();
    start_and_lock(8, waited);
    expect_true(waited > 0, "no lock");
    // a short burst of one-sided decisions trips the detector, then tracking resumes
    @(negedge ref_clk);
    forced_early = model_early;
    force_early = 1;
    for (int k = 0; k < 400 && !lost_lock; k++)
      @(posedge ref_clk);
    force_early = 0;
    expect_true(lost_lock, "lost_lock never set");
    wait_locked(LOCK_CYCLES, waited);
    expect_true(locked, "no lock again");
    read_register(STATUS, status);
    expect_true(status[4] && status[3], $sformatf("STATUS %h, lost_lock not sticky", status));
    write_register(STATUS, 32'h0);
    wait_cycles(20);
    read_register(STATUS, status);
    expect_true(status[4], $sformatf("STATUS %h, lost_lock cleared by writing 0", status));
    write_register(STATUS, 32'h10);
    wait_cycles(20);
    read_register(STATUS, status);
    expect_true(!status[4] && !lost_lock, $sformatf("STATUS %h, lost_lock not cleared by writing 1", status));
  endtask

  task automatic case_other_crossing();
    int waited;
    ramp_supply(1000);
    release_reset();
    write_register(CTRL, 32'h1);
    fork
      begin
        @(posedge inj_en);
        // start injection on the falling crossing of stage 0
        model.ring.place_rising_crossing($realtime * 1e-9 + 0.5 / model.frequency_hz);
      end
    join_none
    wait_locked(LOCK_CYCLES, waited);
    expect_true(locked, "no lock");
    expect_true(!model.ring.held_rising, "held on the rising crossing");
    if (locked)
      check_in_lock(8, "on the falling crossing");
  endtask

  task automatic case_off_frequency();
    int waited;
    int cycles;
    int flips;
    bit relocked = 0;
    logic last_decision;
    ramp_supply(1000);
    release_reset();
    start_and_lock(8, waited);
    expect_true(waited > 0, "no lock");
    // 2% is beyond the injection's lock range, so the ring beats against the reference
    model.ring.set_frequency_scale(model_parameters::ring_frequency_scale * 1.02);
    flips = 0;
    last_decision = early ^ model_crossing;
    for (cycles = 0; cycles < 200 && !lost_lock; cycles++) begin
      @(posedge ref_clk);
      flips += (early ^ model_crossing) != last_decision;
      last_decision = early ^ model_crossing;
    end
    $display("off_frequency_cycles = %0d", cycles);
    $display("decision_changes = %0d", flips);
    expect_true(lost_lock, "lost_lock low 200 cycles after the ring left the lock range");
    for (int k = 0; k < 500; k++) begin
      @(posedge ref_clk);
      relocked |= locked;
    end
    expect_true(!relocked, "locked set again on the beating ring");
  endtask

  task automatic case_registers();
    logic [31:0] value;
    bit error;
    release_reset();
    read_register(ID, value);
    expect_true(value == 32'h524D_0100, $sformatf("ID %h", value));
    read_register(RATIO, value);
    expect_true(value == 8, $sformatf("RATIO resets to %0d", value));
    read_register(TRIM, value);
    expect_true(value == 4'b1000, $sformatf("TRIM resets to %b", value));
    read_register(TRACK, value);
    expect_true(value == 0, $sformatf("TRACK resets to %h", value));
    read_register(CTRL, value);
    expect_true(value == 0, $sformatf("CTRL resets to %h", value));
    write_register(TRIM, 4'b0110);
    wait_cycles(10);
    expect_true(trim == 4'b0110, $sformatf("trim pins %b", trim));
    apb_access(0, 8'h1C, 0, value, error);
    expect_true(error, "unmapped read answered without PSLVERR");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      abort_case("no +case given");
    wait (model_parameters::loaded);
    case (case_name)
      "lock_n5":            case_lock(5);
      "lock_n8":            case_lock(8);
      "lock_n9":            case_lock(9);
      "ratio_refused":      case_ratio_refused();
      "ratio_change":       case_ratio_change();
      "dead_ring":          case_dead_ring();
      "slow_ring":          case_slow_ring();
      "stopped_reference":  case_stopped_reference();
      "stuck_gain0":        case_stuck_decisions(0);
      "stuck_gain7":        case_stuck_decisions(7);
      "code_rail":          case_code_rail();
      "ready_pulse":        case_ready_pulse();
      "bias_timeout":       case_bias_timeout();
      "manual_code":        case_manual_code();
      "freeze":             case_freeze();
      "lost_lock_sticky":   case_lost_lock_sticky();
      "other_crossing":     case_other_crossing();
      "registers":          case_registers();
      "off_frequency":      case_off_frequency();
      default: begin
        real delay;
        real jitter = 0.0;
        if (case_name.len() > 10 && case_name.substr(0, 9) == "div_delay_"
            && $value$plusargs("delay_ns=%f", delay)) begin
          int n = 8;
          void'($value$plusargs("jitter_ns=%f", jitter));
          void'($value$plusargs("ratio=%d", n));
          case_div_delay(delay, jitter, n);
        end else begin
          abort_case($sformatf("unknown case %s", case_name));
        end
      end
    endcase
    finish_case();
  end

endmodule
