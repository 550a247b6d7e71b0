`timescale 1ns / 1fs

module model_unit_tb;

  import model_parameters::*;

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input real got, input real want, input real tolerance);
    real difference = got > want ? got - want : want - got;
    if (difference <= tolerance) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: got %.9g, want %.9g", name, got, want);
    end
  endtask

  // ring alone
  logic       ring_en = 0;
  real        ring_vreg = 0.0;
  real        ring_current = 0.0;
  logic       inj = 0;
  logic       sclk = 0;
  logic [3:0] ratio = 4'd8;
  logic       p0;
  real        frequency_hz;
  real        sample_phase;
  real        phase_error_s;
  logic       held_rising;
  int         sample_count;

  ring_model ring (
    .en            (ring_en),
    .vreg          (ring_vreg),
    .current       (ring_current),
    .inj           (inj),
    .sclk          (sclk),
    .ratio         (ratio),
    .p0            (p0),
    .frequency_hz  (frequency_hz),
    .sample_phase  (sample_phase),
    .phase_error_s (phase_error_s),
    .held_rising   (held_rising),
    .sample_count  (sample_count)
  );

  // dac alone
  logic [62:0] therm_n = '1;
  logic [5:0]  bin_n = '1;
  real         dac_current;
  int          dac_code;
  logic        dac_valid;

  logic        dac_en = 0;

  idac_model idac (
    .en         (dac_en),
    .therm_n    (therm_n),
    .bin_n      (bin_n),
    .current    (dac_current),
    .code       (dac_code),
    .valid      (dac_valid)
  );

  // divider alone on its own clock
  logic       divider_clk = 0;
  logic       divider_load = 1;
  logic       div;
  real        clock_half_ns = 1.25;
  bit         clock_on = 0;

  divider_model divider (
    .clk   (divider_clk),
    .load  (divider_load),
    .ratio (ratio),
    .div   (div)
  );

  initial forever begin
    wait (clock_on);
    #(clock_half_ns) divider_clk = ~divider_clk;
  end

  // regulator alone
  logic regulator_en = 0;
  logic bias_ready = 0;
  real  intat;
  real  vreg;
  real  vreg_target;
  logic regulator_ready;

  regulator_model regulator (
    .en         (regulator_en),
    .bias_ready (bias_ready),
    .intat      (intat),
    .vreg       (vreg),
    .target     (vreg_target),
    .ready      (regulator_ready)
  );

  task automatic set_code(input int code);
    for (int k = 0; k < 63; k++)
      therm_n[k] = k >= code / 64;
    bin_n = ~6'(code);
    #1;
  endtask

  // mean period of p0 over whole cycles, from its rising edges
  task automatic measure_period(input int count, output real period_s);
    real first;
    @(posedge p0);
    first = now_s();
    repeat (count) @(posedge p0);
    period_s = (now_s() - first) / count;
  endtask

  // sampling strobes every 20 ns, injecting while inject is set
  localparam real STROBE_PERIOD_S = 20e-9;
  logic inject = 0;
  real  next_strobe = 1e-6;

  initial begin
    #1000;
    forever begin
      inj = inject;
      sclk = 1;
      #0.01;
      sclk = 0;
      inj = 0;
      next_strobe += STROBE_PERIOD_S;
      #(STROBE_PERIOD_S * 1e9 - 0.01);
    end
  end

  task automatic strobe(input logic with_injection);
    inject = with_injection;
    @(negedge sclk);
    inject = 0;
  endtask

  function automatic real current_for(input real hz);
    real low = ring_current_a[0];
    real high = ring_current_a[ring_points - 1];
    repeat (60) begin
      real middle = 0.5 * (low + high);
      if (ring.frequency_at(middle, vreg_v) < hz)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  initial begin
    real period;
    real expected;
    real first_error;
    real drift;

    model_parameters::load();

    // the ring at a table current runs at the table's frequency
    ring_en = 1;
    ring_vreg = vreg_v;
    for (int k = 0; k < ring_points; k++) begin
      ring_current = ring_current_a[k];
      #1;
      check($sformatf("frequency at point %0d", k), frequency_hz, ring_frequency_hz[k],
            1e-9 * ring_frequency_hz[k]);
    end
    ring_current = ring_current_a[5];
    #1;
    measure_period(200, period);
    check("period from the crossings", period, 1.0 / ring_frequency_hz[5], 1e-17);

    // between two points the frequency lies between theirs
    ring_current = 0.5 * (ring_current_a[4] + ring_current_a[5]);
    #1;
    check("frequency between points rises", real'(frequency_hz > ring_frequency_hz[4]
          && frequency_hz < ring_frequency_hz[5]), 1.0, 0.0);

    // one millivolt of rail
    ring_current = ring_current_a[5];
    ring_vreg = vreg_v + 1e-3;
    #1;
    check("rail sensitivity", frequency_hz,
          ring_frequency_hz[5] * (1.0 + 0.01 * ring_rail_pct_per_mv), 1e-6 * ring_frequency_hz[5]);
    ring_vreg = vreg_v;

    // below the lowest current the ring stops
    ring_current = 0.5 * ring_min_current_a;
    #1;
    check("stopped below the lowest current", frequency_hz, 0.0, 0.0);

    // dac bias after en: nothing in the dead time, then first order
    set_code(4095);
    expected = dac_offset_a + 63 * dac_therm_cell_a + 63 * dac_binary_lsb_a;
    dac_en = 1;
    #(0.95 * dac_start_delay_s * 1e9);
    check("dac off in its dead time", dac_current, 0.0, 0.0);
    // the bias moves in steps of a tenth of the time constant, so it is read just after one
    #((0.05 * dac_start_delay_s + 1.05 * dac_start_tau_s) * 1e9);
    check("dac after one time constant", dac_current, expected * (1.0 - $exp(-1.0)), 1e-9 * expected);
    #(20.0 * dac_start_tau_s * 1e9);
    check("dac settled", dac_current, expected, 1e-15);
    dac_en = 0;
    #1;
    check("dac off with en low", dac_current, 0.0, 0.0);
    dac_en = 1;
    #((dac_start_delay_s + 20.0 * dac_start_tau_s) * 1e9);

    // dac cells and binary lines
    set_code(0);
    check("dac at code 0", dac_current, dac_offset_a, 1e-15);
    set_code(1606);
    check("dac at code 1606", dac_current,
          dac_offset_a + 25 * dac_therm_cell_a + 6 * dac_binary_lsb_a, 1e-15);
    check("dac code 1606", dac_code, 1606, 0);
    set_code(4095);
    check("dac at code 4095", dac_current,
          dac_offset_a + 63 * dac_therm_cell_a + 63 * dac_binary_lsb_a, 1e-15);
    check("thermometer valid", dac_valid, 1, 0);
    therm_n[3] = 1;
    #1;
    check("thermometer with a gap flagged", dac_valid, 0, 0);

    // injection removes inj_beta of the error to the no-correction instant
    ring_current = current_for(401e6);
    ring_vreg = vreg_v;
    strobe(0);
    drift = (STROBE_PERIOD_S * frequency_hz - $floor(STROBE_PERIOD_S * frequency_hz + 0.5)) / frequency_hz;
    ring.place_rising_crossing(next_strobe + 100e-12);
    strobe(1);
    first_error = phase_error_s;
    check("placed error", first_error, 100e-12, 1e-15);
    strobe(0);
    expected = first_error - inj_beta * (first_error - skew_rising_s) - drift;
    check("one pulse on the rising crossing", phase_error_s, expected, 1e-15);

    // the same on the falling crossing
    ring.place_rising_crossing(next_strobe + 0.5 / frequency_hz - 60e-12);
    strobe(1);
    first_error = phase_error_s;
    check("falling crossing held", real'(held_rising), 0.0, 0.0);
    check("placed error on the falling crossing", first_error, -60e-12, 1e-15);
    strobe(0);
    expected = first_error - inj_beta * (first_error - skew_falling_s) - drift;
    check("one pulse on the falling crossing", phase_error_s, expected, 1e-15);

    // outside the lock range nothing is corrected
    check("lock range of the test", frequency_hz, 401e6, 1e3);
    ratio = 4'd5;
    ring.place_rising_crossing(next_strobe + 100e-12);
    strobe(1);
    strobe(0);
    check("no correction outside the lock range", phase_error_s, 100e-12 - drift, 1e-15);

    // divider: first edge after the retimed release, then one edge every N clocks
    ratio = 4'd8;
    clock_on = 1;
    #20;
    @(posedge divider_clk);
    #0.3;
    divider_load = 0;
    begin
      real release_time;
      real edges[$];
      release_time = now_s();
      repeat (3) begin
        @(posedge div);
        edges.push_back(now_s());
      end
      // edge 0 is the next falling clock edge, div follows falling edge 3
      check("first div edge", edges[0] - release_time,
            0.95e-9 + 3 * 2.5e-9 + divider_delay_s, 1e-15);
      check("div period at N = 8", edges[1] - edges[0], 8 * 2.5e-9, 1e-15);
      check("div period again", edges[2] - edges[1], 8 * 2.5e-9, 1e-15);
    end

    // above the divider's highest clock every other edge is lost
    clock_half_ns = 0.5e9 / (1.5 * divider_max_hz);
    begin
      real first;
      @(posedge div);
      @(posedge div);
      first = now_s();
      @(posedge div);
      check("div period above the highest clock", now_s() - first,
            16 * 2.0 * clock_half_ns * 1e-9, 32 * 1e-15);  // each half period rounded to 1 fs
    end
    clock_on = 0;

    // regulator: equation 5, trim, first-order settling, ready after its time
    intat = intat_a;
    #1;
    check("equation 5 at trim 1000", vreg_target, reg_gain * reg_vs_v - reg_r1_ohm * intat_a, 1e-12);
    intat = intat_a + intat_step_a;
    #1;
    check("one trim step", vreg_target, reg_gain * reg_vs_v - reg_r1_ohm * (intat_a + intat_step_a),
          1e-12);
    intat = intat_a;
    regulator_en = 1;
    bias_ready = 1;
    // the rail moves in steps of a tenth of the time constant, so it is read just after one
    #(1.05 * reg_tau_s * 1e9);
    check("settling after one time constant", vreg, vreg_target * (1.0 - $exp(-1.0)), 1e-9);
    check("not ready before its time", real'(regulator_ready), 0.0, 0.0);
    #(reg_ready_s * 1e9);
    check("ready after its time", real'(regulator_ready), 1.0, 0.0);
    check("settled rail", vreg, vreg_target, 1e-6);

    $display("passed = %0d, failed = %0d", passed, failed);
    if (failed != 0)
      $fatal(1, "model unit test failed");
    $finish;
  end

endmodule
