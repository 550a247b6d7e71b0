module lock_detector #(
  parameter int QUALIFY = 64,
  parameter int CODE_WINDOW = 4,
  parameter int ONE_SIDED_BASE = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tracking,
  input  logic        div_toggle,
  input  logic        decision,
  input  logic [11:0] code,
  input  logic [2:0]  gain,
  input  logic        freeze,
  input  logic        clear,
  output logic        locked,
  output logic        lost_lock
);

  // div edges, synchronised on the falling reference edge. The divider is
  // reloaded on a falling edge and gives its first edge about four ring
  // cycles later, which at N = 8 is within a nanosecond of the next rising
  // edge, so the rising edge would sample div inside its jitter.
  logic div_first;
  logic div_seen;
  logic div_last;
  logic one_edge;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_first <= 1'b0;
      div_seen  <= 1'b0;
    end else begin
      div_first <= div_toggle;
      div_seen  <= div_first;
    end
  end

  // the toggle changes once a cycle for exactly one div edge; no edge and
  // two edges both leave it unchanged
  assign one_edge = div_seen != div_last;

  // decisions
  logic decision_last;
  logic sign_change;
  assign sign_change = decision != decision_last;

  // register gains 0 and 1 track at the step of gain 2
  logic [2:0]  tracking_gain;
  logic [13:0] one_sided_limit;
  assign tracking_gain = (gain < 3'd2) ? 3'd2 : gain;
  assign one_sided_limit = 14'(ONE_SIDED_BASE) << tracking_gain;

  logic [6:0]  qualified;
  logic        sign_seen;
  logic [11:0] settled_code;
  logic [13:0] one_sided;
  logic        code_near;
  logic        at_rail;

  assign code_near = (code >= settled_code) ? (code - settled_code <= 12'(CODE_WINDOW))
                                            : (settled_code - code <= 12'(CODE_WINDOW));
  assign at_rail = code == 12'd0 || code == 12'd4095;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      div_last      <= 1'b0;
      decision_last <= 1'b0;
      qualified     <= '0;
      sign_seen     <= 1'b0;
      settled_code  <= '0;
      one_sided     <= '0;
      locked        <= 1'b0;
      lost_lock     <= 1'b0;
    end else begin
      div_last      <= div_seen;
      decision_last <= decision;

      if (clear)
        lost_lock <= 1'b0;

      if (!tracking || sign_change || freeze)
        one_sided <= '0;
      else if (one_sided != '1)
        one_sided <= one_sided + 14'd1;

      if (!tracking) begin
        locked       <= 1'b0;
        qualified    <= '0;
        sign_seen    <= 1'b0;
        settled_code <= code;
      end else if (locked) begin
        if (!one_edge || at_rail || (one_sided >= one_sided_limit && !freeze)) begin
          locked       <= 1'b0;
          lost_lock    <= 1'b1;
          qualified    <= '0;
          sign_seen    <= 1'b0;
          settled_code <= code;
        end
      end else if (!one_edge || !code_near) begin
        qualified    <= '0;
        sign_seen    <= 1'b0;
        settled_code <= code;
      end else begin
        if (qualified != 7'(QUALIFY))
          qualified <= qualified + 7'd1;
        if (sign_change)
          sign_seen <= 1'b1;
        if (qualified >= 7'(QUALIFY - 1) && (sign_seen || sign_change))
          locked <= 1'b1;
      end
    end
  end

endmodule
