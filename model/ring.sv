`timescale 1ns / 1fs
// verilator lint_off DECLFILENAME
// verilator lint_off ZERODLY
// verilator lint_off BLKSEQ

module ring_model (
  input  logic       en,
  input  real        vreg,
  input  real        current,
  input  logic       inj,
  input  logic       sclk,
  input  logic [3:0] ratio,
  output logic       p0,
  output real        frequency_hz,
  output real        sample_phase,
  output real        phase_error_s,
  output logic       held_rising,
  output int         sample_count
);

  import model_parameters::*;

  // the lowest rail at which ring start-up was shown
  localparam real RAIL_MIN_V = 0.62;
  localparam real CROSSING_TOLERANCE = 1e-6;

  // phase in cycles of stage 0, rising crossing at whole cycles, held at phase_time
  real  phase;
  real  phase_time;
  real  reference_period;
  real  last_strobe;
  event update;

  function automatic real phase_at(input real t);
    return phase + frequency_hz * (t - phase_time);
  endfunction

  function automatic void rebase();
    real t = now_s();
    phase = phase_at(t);
    phase_time = t;
  endfunction

  // effective capacitance of equation 2 between the characterised points
  function automatic real capacitance(input real i);
    int k;
    real c_low;
    real c_high;
    real x;
    k = 0;
    while (k < ring_points - 2 && i > ring_current_a[k + 1])
      k++;
    c_low = ring_current_a[k] / (8.0 * ring_frequency_hz[k] * vreg_v);
    c_high = ring_current_a[k + 1] / (8.0 * ring_frequency_hz[k + 1] * vreg_v);
    x = $ln(i / ring_current_a[k]) / $ln(ring_current_a[k + 1] / ring_current_a[k]);
    return $exp($ln(c_low) + x * ($ln(c_high) - $ln(c_low)));
  endfunction

  function automatic real free_running(input real i, input real rail);
    real rail_factor;
    if (ring_dead != 0 || rail < RAIL_MIN_V || i < ring_min_current_a)
      return 0.0;
    rail_factor = 1.0 + 0.01 * ring_rail_pct_per_mv * (rail - vreg_v) * 1e3;
    if (rail_factor <= 0.0)
      return 0.0;
    return ring_frequency_scale * i / (8.0 * capacitance(i) * vreg_v) * rail_factor;
  endfunction

  function automatic void check_current(input real i);
    real top = ring_current_a[ring_points - 1];
    if (i >= ring_min_current_a && (i < ring_current_a[0] * (1.0 - 1e-9) || i > top * (1.0 + 1e-6)))
      fail($sformatf("ring current %.3f uA outside the characterised %.3f to %.3f uA",
                     i * 1e6, ring_current_a[0] * 1e6, top * 1e6));
  endfunction

  function automatic void retune();
    rebase();
    if (en && vreg >= RAIL_MIN_V)
      check_current(current);
    frequency_hz = en ? free_running(current, vreg) : 0.0;
  endfunction

  initial begin
    phase = 0;
    phase_time = 0;
    frequency_hz = 0;
    sample_phase = 0;
    phase_error_s = 0;
    held_rising = 1;
    sample_count = 0;
    reference_period = 20e-9;
    last_strobe = -1;
    p0 = 0;
    wait (loaded);
    phase = ring_initial_phase;
    retune();
    ->update;
  end

  always @(en, vreg, current) begin
    if (loaded) begin
      retune();
      ->update;
    end
  end

  // stage-0 output from the crossings, each computed from the phase
  // A correction that moves the phase back across the crossing just passed
  // must not pass it a second time, because the divider would count the
  // extra edge. So the output only steps at the next crossing ahead of the
  // last one given, and a phase that has left that crossing by more than
  // half a cycle (a placed phase, a stopped ring) starts the count afresh.
  initial begin
    real now_phase;
    real next_crossing;
    wait (loaded);
    now_phase = phase_at(now_s());
    next_crossing = ($floor(2.0 * now_phase) + 1.0) / 2.0;
    p0 = (now_phase - $floor(now_phase)) < 0.5;
    forever begin
      now_phase = phase_at(now_s());
      if (next_crossing > now_phase + 1.0 || next_crossing < now_phase - 0.5) begin
        next_crossing = ($floor(2.0 * now_phase) + 1.0) / 2.0;
        p0 = (now_phase - $floor(now_phase)) < 0.5;
      end
      if (now_phase + CROSSING_TOLERANCE >= next_crossing) begin
        p0 = next_crossing == $floor(next_crossing);
        next_crossing += 0.5;
      end else if (frequency_hz <= 0.0) begin
        @(update);
      end else begin
        fork
          #((next_crossing - now_phase) / frequency_hz * 1e9);
          @(update);
        join_any
        disable fork;
      end
    end
  end

  // sampling instant: record the phase, then inject
  always @(posedge sclk) begin
    real t;
    real nearest;
    real skew;
    real error_s;
    real target_hz;
    t = now_s();
    if (last_strobe >= 0)
      reference_period = t - last_strobe;
    last_strobe = t;

    sample_phase = phase_at(t);
    nearest = $floor(2.0 * sample_phase + 0.5) / 2.0;
    held_rising = nearest == $floor(nearest);
    phase_error_s = frequency_hz > 0.0 ? (nearest - sample_phase) / frequency_hz : 0.0;
    sample_count++;

    target_hz = real'(ratio) / reference_period;
    if (inj && frequency_hz > 0.0
        && (frequency_hz > target_hz ? frequency_hz - target_hz : target_hz - frequency_hz)
           <= inj_lock_range * target_hz) begin
      skew = held_rising ? skew_rising_s : skew_falling_s;
      error_s = phase_error_s - skew;
      rebase();
      phase += inj_beta * error_s * frequency_hz;
      ->update;
    end
  end

  // bench access
  task automatic set_frequency_scale(input real scale);
    ring_frequency_scale = scale;
    retune();
    ->update;
  endtask

  task automatic place_rising_crossing(input real at_s);
    real t = now_s();
    if (frequency_hz <= 0.0)
      fail("ring not running when its phase was placed");
    phase = -frequency_hz * (at_s - t);
    phase -= $floor(phase);
    phase_time = t;
    ->update;
  endtask

  function automatic real frequency_at(input real i, input real rail);
    return free_running(i, rail);
  endfunction

endmodule
