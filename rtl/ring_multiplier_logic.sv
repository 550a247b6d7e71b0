module ring_multiplier_logic (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        ref_clk,
  input  logic        div,
  input  logic        bg_ready,
  input  logic        reg_ready,
  input  logic        early,
  input  logic        crossing,
  output logic        en,
  output logic        inj_en,
  output logic        load,
  output logic [3:0]  ratio,
  output logic [3:0]  trim,
  output logic [62:0] therm_n,
  output logic [5:0]  bin_n,
  output logic        locked,
  output logic        lost_lock,
  output logic        cal_fail
);

  // resets
  logic pclk_rst_n;
  logic ref_rst_n;
  logic div_rst_n;

  reset_sync pclk_reset (.clk(pclk),    .rst_n_in(presetn), .rst_n(pclk_rst_n));
  reset_sync ref_reset  (.clk(ref_clk), .rst_n_in(presetn), .rst_n(ref_rst_n));
  reset_sync div_reset  (.clk(div),     .rst_n_in(presetn), .rst_n(div_rst_n));

  // registers
  logic        enable_p;
  logic        manual_p;
  logic        restart_toggle_p;
  logic [3:0]  ratio_p;
  logic        ratio_toggle_p;
  logic [3:0]  trim_p;
  logic [2:0]  gain_p;
  logic        freeze_p;
  logic [11:0] code_p;
  logic        clear_toggle_p;

  logic [2:0]  state_p;
  logic [11:0] live_code_p;
  logic        locked_p;
  logic        lost_lock_ref_p;
  logic        stopped_p;
  logic        cal_fail_p;
  logic        bias_timeout_p;

  apb_registers registers (
    .pclk           (pclk),
    .rst_n          (pclk_rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .enable         (enable_p),
    .manual_code    (manual_p),
    .restart_toggle (restart_toggle_p),
    .ratio          (ratio_p),
    .ratio_toggle   (ratio_toggle_p),
    .trim           (trim_p),
    .gain           (gain_p),
    .freeze         (freeze_p),
    .code           (code_p),
    .clear_toggle   (clear_toggle_p),
    .state          (state_p),
    .live_code      (live_code_p),
    .locked         (locked_p),
    .lost_lock      (lost_lock_ref_p || stopped_p),
    .cal_fail       (cal_fail_p),
    .bias_timeout   (bias_timeout_p)
  );

  // pclk to ref
  logic        enable_r;
  logic        manual_r;
  logic        freeze_r;
  logic        restart_seen_r;
  logic        clear_seen_r;
  logic [3:0]  ratio_r;
  logic        ratio_toggle_r;
  logic [3:0]  trim_r;
  logic [2:0]  gain_r;
  logic [11:0] code_r;

  bit_sync enable_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .in(enable_p),         .out(enable_r));
  bit_sync manual_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .in(manual_p),         .out(manual_r));
  bit_sync freeze_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .in(freeze_p),         .out(freeze_r));
  bit_sync restart_sync (.clk(ref_clk), .rst_n(ref_rst_n), .in(restart_toggle_p), .out(restart_seen_r));
  bit_sync clear_sync   (.clk(ref_clk), .rst_n(ref_rst_n), .in(clear_toggle_p),   .out(clear_seen_r));

  handshake_sync #(
    .WIDTH       (24),
    .RESET_VALUE ({4'd8, 1'b0, 4'b1000, 3'd0, 12'd0})
  ) settings_sync (
    .source_clk   (pclk),
    .source_rst_n (pclk_rst_n),
    .source_data  ({ratio_p, ratio_toggle_p, trim_p, gain_p, code_p}),
    .target_clk   (ref_clk),
    .target_rst_n (ref_rst_n),
    .target_data  ({ratio_r, ratio_toggle_r, trim_r, gain_r, code_r})
  );

  logic restart_last;
  logic ratio_toggle_last;
  logic clear_last;
  logic restart;
  logic clear;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      restart_last      <= 1'b0;
      ratio_toggle_last <= 1'b0;
      clear_last        <= 1'b0;
    end else begin
      restart_last      <= restart_seen_r;
      ratio_toggle_last <= ratio_toggle_r;
      clear_last        <= clear_seen_r;
    end
  end

  // a new ratio arrives with its own toggle, so the restart never runs on the old one
  assign restart = restart_seen_r != restart_last || ratio_toggle_r != ratio_toggle_last;
  assign clear = clear_seen_r != clear_last;

  // sequence
  logic [2:0]  state;
  logic        search_start;
  logic        search_done;
  logic        search_fail;
  logic        search_hold;
  logic        sequence_hold;
  logic        tracking;
  logic        bias_timeout;
  logic        bg_ready_r;
  logic        reg_ready_r;

  bit_sync bg_ready_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .in(bg_ready),  .out(bg_ready_r));
  bit_sync reg_ready_sync (.clk(ref_clk), .rst_n(ref_rst_n), .in(reg_ready), .out(reg_ready_r));

  sequencer control (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .enable       (enable_r),
    .manual       (manual_r),
    .restart      (restart),
    .bg_ready     (bg_ready_r),
    .reg_ready    (reg_ready_r),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .state        (state),
    .en           (en),
    .search_start (search_start),
    .inj_en       (inj_en),
    .hold_divider (sequence_hold),
    .tracking     (tracking),
    .bias_timeout (bias_timeout),
    .cal_fail     (cal_fail)
  );

  // search
  logic [11:0] search_code;
  logic        count_request;
  logic        count_idle;
  logic        count_arrived;
  logic [7:0]  count;

  code_search search (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .start         (search_start),
    .code          (search_code),
    .hold_divider  (search_hold),
    .done          (search_done),
    .fail          (search_fail),
    .count_request (count_request),
    .count_idle    (count_idle),
    .count_arrived (count_arrived),
    .count         (count)
  );

  div_counter counter (
    .div       (div),
    .div_rst_n (div_rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .request   (count_request),
    .idle      (count_idle),
    .arrived   (count_arrived),
    .count     (count)
  );

  // divider reload, released on the falling reference edge
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      load <= 1'b1;
    else
      load <= sequence_hold || (state == 3'd2 && search_hold);
  end

  // tracking
  logic        tracker_load;
  logic [11:0] tracker_load_code;
  logic [11:0] tracker_code;
  logic [11:0] dac_code;

  assign tracker_load = !tracking;
  assign tracker_load_code = (state == 3'd5) ? code_r : search_code;

  tracker integrator (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .early     (early),
    .crossing  (crossing),
    .enable    (tracking),
    .freeze    (freeze_r),
    .gain      (gain_r),
    .load      (tracker_load),
    .load_code (tracker_load_code),
    .code      (tracker_code)
  );

  assign dac_code = tracker_load ? tracker_load_code : tracker_code;

  dac_decode decode (
    .code    (dac_code),
    .therm_n (therm_n),
    .bin_n   (bin_n)
  );

  assign ratio = ratio_r;
  assign trim = trim_r;

  // lock
  logic div_toggle;
  logic ref_toggle;
  logic locked_r;
  logic lost_lock_r;
  logic stopped;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n)
      div_toggle <= 1'b0;
    else
      div_toggle <= ~div_toggle;
  end

  // the watchdog sees the reference at a quarter of its rate, because in lock
  // div samples near the rising reference edge, where a toggle at half the
  // rate looks still whenever the jitter alternates its side
  logic [1:0] ref_count;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      ref_count <= '0;
    else
      ref_count <= ref_count + 2'd1;
  end

  assign ref_toggle = ref_count[1];

  lock_detector detector (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .tracking   (tracking),
    .div_toggle (div_toggle),
    .decision   (early ^ crossing),
    .code       (tracker_code),
    .gain       (gain_r),
    .freeze     (freeze_r),
    .clear      (clear),
    .locked     (locked_r),
    .lost_lock  (lost_lock_r)
  );

  // the reference watchdog runs on div, because a stopped reference
  // freezes every flop that could report it
  ref_watchdog watchdog (
    .div          (div),
    .rst_n        (div_rst_n),
    .ref_toggle   (ref_toggle),
    .armed        (locked_r),
    .clear_toggle (clear_toggle_p),
    .stopped      (stopped)
  );

  assign locked = locked_r && !stopped;
  assign lost_lock = lost_lock_r || stopped;

  // ref and div to pclk
  bit_sync locked_sync       (.clk(pclk), .rst_n(pclk_rst_n), .in(locked),       .out(locked_p));
  bit_sync lost_lock_sync    (.clk(pclk), .rst_n(pclk_rst_n), .in(lost_lock_r),  .out(lost_lock_ref_p));
  bit_sync stopped_sync      (.clk(pclk), .rst_n(pclk_rst_n), .in(stopped),      .out(stopped_p));
  bit_sync cal_fail_sync     (.clk(pclk), .rst_n(pclk_rst_n), .in(cal_fail),     .out(cal_fail_p));
  bit_sync bias_timeout_sync (.clk(pclk), .rst_n(pclk_rst_n), .in(bias_timeout), .out(bias_timeout_p));

  handshake_sync #(
    .WIDTH       (15),
    .RESET_VALUE ({3'd0, 12'd2048})
  ) status_sync (
    .source_clk   (ref_clk),
    .source_rst_n (ref_rst_n),
    .source_data  ({state, dac_code}),
    .target_clk   (pclk),
    .target_rst_n (pclk_rst_n),
    .target_data  ({state_p, live_code_p})
  );

endmodule
