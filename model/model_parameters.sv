`timescale 1ns / 1fs
// verilator lint_off UNUSEDSIGNAL

package model_parameters;

  localparam int MAX_POINTS = 12;

  // tt defaults from the schematic runs of the design pages, at 27 C
  real bg_ready_s = 0.889e-6;              // bandgap bench, ready_us
  real reg_ready_s = 1.699e-6;             // regulator bench, ready_us
  real reg_tau_s = 3.3e-9;                 // regulator bench, a third of settle_ns
  real vreg_v = 0.803;                     // tuning bench, vreg in the dc sweep
  real reg_vs_v = 0.2678;                  // regulator bench, 0.44 x vs_v
  real reg_gain = 4.064;                   // regulator page, 1 + 72k / 23.5k
  real reg_r1_ohm = 72.0e3;                // regulator page, R1
  real intat_a = 3.9615e-6;                // equation 5 at vreg_v and trim 1000
  real intat_step_a = 0.624e-6;            // bandgap page, 1.2 x the 0.52 uA trim step
  real dac_therm_cell_a = 13.3376e-6;      // tuning bench, 64 units of the dc transfer
  real dac_binary_lsb_a = 0.20840e-6;      // tuning bench, 853.4 uA / 4095
  real dac_offset_a = 5.0e-9;              // idac page, code 0
  real dac_start_delay_s = 0.386e-6;       // dac_start bench, first-order fit after en
  real dac_start_tau_s = 0.581e-6;         // dac_start bench, first-order fit after en

  // tuning bench's curve, run "sim", at codes 480 to 4095
  int  ring_points = 12;
  real ring_current_a[MAX_POINTS] = '{
    100.0e-6, 138.79e-6, 187.56e-6, 250.08e-6, 296.76e-6, 343.86e-6,
    395.96e-6, 450.15e-6, 541.84e-6, 646.04e-6, 811.93e-6, 853.5e-6};
  real ring_frequency_hz[MAX_POINTS] = '{
    167.05e6, 218.06e6, 278.56e6, 352.00e6, 378.87e6, 403.59e6,
    421.57e6, 438.53e6, 457.51e6, 476.25e6, 501.72e6, 506.3e6};
  real ring_min_current_a = 100.0e-6;      // ring_start bench, lower current
  real ring_rail_pct_per_mv = 0.303;       // rail bench, sign-off run

  real inj_beta = 0.84;                    // loop bench transistor run, 200 to 32.9 ps
  real inj_lock_range = 0.007;             // ring page, phase-response sweep
  real inj_delay_s = 225.5e-12;            // injpulse bench, delay_ps
  real skew_rising_s = -0.52e-12;          // injection bench, less skew_rise_ps
  real skew_falling_s = -0.83e-12;         // injection bench, less skew_fall_ps
  real sampler_offset_s = -0.008e-12;      // sampler bench, offset_ps
  real divider_max_hz = 1.038e9;           // divider_speed 105.1% over 506.3 MHz
  real divider_delay_s = 0.2e-9;           // divider page, clock to div

  // scenarios of the logic testbench
  int  ring_dead = 0;
  real ring_frequency_scale = 1.0;
  real ring_initial_phase = 0.0;
  int  early_stuck = -1;
  int  crossing_stuck = -1;
  real bg_ready_glitch_s = 0.15e-6;        // bandgap page, ready pulse during the ramp

  bit  loaded = 0;
  string source = "built-in tt defaults";

  // $realtime is copied first because verilator rounds it to the time unit inside a product
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-9;
  endfunction

  function automatic void fail(input string message);
    $display("result = fail %s", message);
    $fatal(1, "model: %s", message);
  endfunction

  // decimal number with an optional exponent and nothing after it
  function automatic bit is_number(input string text);
    int k = 0;
    int digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-"))
      k++;
    while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
      k++;
      digits++;
    end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        k++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      digits = 0;
      if (k < text.len() && (text[k] == "+" || text[k] == "-"))
        k++;
      while (k < text.len() && text[k] >= "0" && text[k] <= "9") begin
        k++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return k == text.len();
  endfunction

  function automatic real to_real(input string name, input string text);
    real value;
    if (!is_number(text) || $sscanf(text, "%f", value) != 1)
      fail($sformatf("parameter %s: '%s' is not a number", name, text));
    return value;
  endfunction

  // split by hand, because $sscanf in Verilator returns -1 when a line has fewer fields than its format
  function automatic void split(input string line, ref string fields[$]);
    string word = "";
    fields.delete();
    for (int k = 0; k < line.len(); k++) begin
      byte c = line[k];
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (word.len() > 0)
          fields.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word.len() > 0)
      fields.push_back(word);
  endfunction

  function automatic int to_int(input string name, input string text);
    real value = to_real(name, text);
    if (value != $rtoi(value))
      fail($sformatf("parameter %s: '%s' is not an integer", name, text));
    return $rtoi(value);
  endfunction

  function automatic int point_index(input string name, input string prefix);
    int index;
    string tail;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix)
      return -1;
    tail = name.substr(prefix.len(), name.len() - 1);
    for (int k = 0; k < tail.len(); k++)
      if (tail[k] < "0" || tail[k] > "9")
        return -1;
    index = tail.atoi();
    if (index >= MAX_POINTS)
      fail($sformatf("parameter %s: point index above %0d", name, MAX_POINTS - 1));
    return index;
  endfunction

  function automatic void assign_value(input string name, input string text,
                                       inout bit given_points[2*MAX_POINTS],
                                       inout bit given_count);
    int index;
    real value = to_real(name, text);
    index = point_index(name, "ring_current_a_");
    if (index >= 0) begin
      ring_current_a[index] = value;
      given_points[index] = 1;
      return;
    end
    index = point_index(name, "ring_frequency_hz_");
    if (index >= 0) begin
      ring_frequency_hz[index] = value;
      given_points[MAX_POINTS + index] = 1;
      return;
    end
    case (name)
      "bg_ready_s":           bg_ready_s = value;
      "reg_ready_s":          reg_ready_s = value;
      "reg_tau_s":            reg_tau_s = value;
      "vreg_v":               vreg_v = value;
      "reg_vs_v":             reg_vs_v = value;
      "reg_gain":             reg_gain = value;
      "reg_r1_ohm":           reg_r1_ohm = value;
      "intat_a":              intat_a = value;
      "intat_step_a":         intat_step_a = value;
      "dac_therm_cell_a":     dac_therm_cell_a = value;
      "dac_binary_lsb_a":     dac_binary_lsb_a = value;
      "dac_offset_a":         dac_offset_a = value;
      "dac_start_delay_s":    dac_start_delay_s = value;
      "dac_start_tau_s":      dac_start_tau_s = value;
      "ring_points": begin
        ring_points = to_int(name, text);
        given_count = 1;
      end
      "ring_min_current_a":   ring_min_current_a = value;
      "ring_rail_pct_per_mv": ring_rail_pct_per_mv = value;
      "inj_beta":             inj_beta = value;
      "inj_lock_range":       inj_lock_range = value;
      "inj_delay_s":          inj_delay_s = value;
      "skew_rising_s":        skew_rising_s = value;
      "skew_falling_s":       skew_falling_s = value;
      "sampler_offset_s":     sampler_offset_s = value;
      "divider_max_hz":       divider_max_hz = value;
      "divider_delay_s":      divider_delay_s = value;
      "ring_dead":            ring_dead = to_int(name, text);
      "ring_frequency_scale": ring_frequency_scale = value;
      "ring_initial_phase":   ring_initial_phase = value;
      "early_stuck":          early_stuck = to_int(name, text);
      "crossing_stuck":       crossing_stuck = to_int(name, text);
      "bg_ready_glitch_s":    bg_ready_glitch_s = value;
      default: fail($sformatf("unknown parameter '%s'", name));
    endcase
  endfunction

  function automatic void read_file(input string path);
    int file;
    int line_number = 0;
    string line;
    string fields[$];
    int hash;
    bit given_points[2*MAX_POINTS] = '{default: 0};
    bit given_count = 0;
    bit any_point = 0;

    file = $fopen(path, "r");
    if (file == 0)
      fail($sformatf("cannot open parameter file '%s'", path));
    while ($fgets(line, file) > 0) begin
      line_number++;
      hash = -1;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          hash = k;
          break;
        end
      if (hash == 0)
        continue;
      if (hash > 0)
        line = line.substr(0, hash - 1);
      split(line, fields);
      if (fields.size() == 0)
        continue;
      if (fields.size() != 2)
        fail($sformatf("%s line %0d: expected 'name value'", path, line_number));
      assign_value(fields[0], fields[1], given_points, given_count);
    end
    $fclose(file);

    // a table in the file replaces the default table whole
    foreach (given_points[k])
      any_point |= given_points[k];
    if (any_point || given_count) begin
      if (!given_count)
        fail("ring points given without ring_points");
      if (ring_points < 2 || ring_points > MAX_POINTS)
        fail($sformatf("ring_points = %0d, must be 2 to %0d", ring_points, MAX_POINTS));
      for (int k = 0; k < MAX_POINTS; k++) begin
        bit wanted = k < ring_points;
        if (wanted && !(given_points[k] && given_points[MAX_POINTS + k]))
          fail($sformatf("ring point %0d missing", k));
        if (!wanted && (given_points[k] || given_points[MAX_POINTS + k]))
          fail($sformatf("ring point %0d beyond ring_points", k));
      end
    end
  endfunction

  function automatic void check_values();
    if (bg_ready_s <= 0 || reg_ready_s <= 0 || reg_tau_s <= 0)
      fail("start-up times must be positive");
    if (vreg_v <= 0 || reg_vs_v <= 0 || reg_gain < 1 || reg_r1_ohm <= 0)
      fail("regulator parameters out of range");
    if (dac_therm_cell_a <= 0 || dac_binary_lsb_a <= 0 || dac_offset_a < 0)
      fail("dac parameters out of range");
    if (dac_start_delay_s < 0 || dac_start_tau_s <= 0)
      fail("dac start-up parameters out of range");
    for (int k = 0; k < ring_points; k++) begin
      if (ring_current_a[k] <= 0 || ring_frequency_hz[k] <= 0)
        fail($sformatf("ring point %0d must be positive", k));
      if (k > 0 && ring_current_a[k] <= ring_current_a[k-1])
        fail($sformatf("ring point %0d: currents must rise", k));
      if (k > 0 && ring_frequency_hz[k] <= ring_frequency_hz[k-1])
        fail($sformatf("ring point %0d: frequencies must rise", k));
    end
    if (ring_min_current_a > ring_current_a[0])
      fail("ring_min_current_a lies above the first ring point");
    // a pulse leaves 1 - inj_beta of the error, so the error shrinks for any strength below 2
    if (inj_beta <= 0 || inj_beta >= 2)
      fail("inj_beta must lie between 0 and 2");
    if (inj_lock_range <= 0 || inj_delay_s < 20e-12)
      fail("injection parameters out of range");
    if (divider_max_hz <= 0 || divider_delay_s < 0)
      fail("divider parameters out of range");
    if (ring_frequency_scale <= 0)
      fail("ring_frequency_scale must be positive");
    if (early_stuck < -1 || early_stuck > 1 || crossing_stuck < -1 || crossing_stuck > 1)
      fail("a stuck sampler takes -1 (not stuck), 0 or 1");
    if (ring_dead < 0 || ring_dead > 1)
      fail("ring_dead takes 0 or 1");
  endfunction

  // the parameter file of the values in use
  function automatic void write_file(input int file);
    $fdisplay(file, "bg_ready_s %.6e", bg_ready_s);
    $fdisplay(file, "reg_ready_s %.6e", reg_ready_s);
    $fdisplay(file, "reg_tau_s %.6e", reg_tau_s);
    $fdisplay(file, "vreg_v %.6e", vreg_v);
    $fdisplay(file, "reg_vs_v %.6e", reg_vs_v);
    $fdisplay(file, "reg_gain %.6e", reg_gain);
    $fdisplay(file, "reg_r1_ohm %.6e", reg_r1_ohm);
    $fdisplay(file, "intat_a %.6e", intat_a);
    $fdisplay(file, "intat_step_a %.6e", intat_step_a);
    $fdisplay(file, "dac_therm_cell_a %.6e", dac_therm_cell_a);
    $fdisplay(file, "dac_binary_lsb_a %.6e", dac_binary_lsb_a);
    $fdisplay(file, "dac_offset_a %.6e", dac_offset_a);
    $fdisplay(file, "dac_start_delay_s %.6e", dac_start_delay_s);
    $fdisplay(file, "dac_start_tau_s %.6e", dac_start_tau_s);
    $fdisplay(file, "ring_points %0d", ring_points);
    for (int k = 0; k < ring_points; k++) begin
      $fdisplay(file, "ring_current_a_%0d %.6e", k, ring_current_a[k]);
      $fdisplay(file, "ring_frequency_hz_%0d %.6e", k, ring_frequency_hz[k]);
    end
    $fdisplay(file, "ring_min_current_a %.6e", ring_min_current_a);
    $fdisplay(file, "ring_rail_pct_per_mv %.6e", ring_rail_pct_per_mv);
    $fdisplay(file, "inj_beta %.6e", inj_beta);
    $fdisplay(file, "inj_lock_range %.6e", inj_lock_range);
    $fdisplay(file, "inj_delay_s %.6e", inj_delay_s);
    $fdisplay(file, "skew_rising_s %.6e", skew_rising_s);
    $fdisplay(file, "skew_falling_s %.6e", skew_falling_s);
    $fdisplay(file, "sampler_offset_s %.6e", sampler_offset_s);
    $fdisplay(file, "divider_max_hz %.6e", divider_max_hz);
    $fdisplay(file, "divider_delay_s %.6e", divider_delay_s);
    $fdisplay(file, "ring_dead %0d", ring_dead);
    $fdisplay(file, "ring_frequency_scale %.6e", ring_frequency_scale);
    $fdisplay(file, "ring_initial_phase %.6e", ring_initial_phase);
    $fdisplay(file, "early_stuck %0d", early_stuck);
    $fdisplay(file, "crossing_stuck %0d", crossing_stuck);
    $fdisplay(file, "bg_ready_glitch_s %.6e", bg_ready_glitch_s);
  endfunction

  function automatic void load();
    string path;
    if (loaded)
      return;
    if ($value$plusargs("params=%s", path)) begin
      read_file(path);
      source = path;
    end
    check_values();
    loaded = 1;
  endfunction

endpackage
