module sequencer #(
  parameter int READY_HOLD = 16,
  parameter int BIAS_SETTLE = 256,
  parameter int BIAS_LIMIT = 1000,
  parameter int INJECT_WAIT = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       restart,
  input  logic       bg_ready,
  input  logic       reg_ready,
  input  logic       search_done,
  input  logic       search_fail,
  output logic [2:0] state,
  output logic       en,
  output logic       search_start,
  output logic       inj_en,
  output logic       hold_divider,
  output logic       tracking,
  output logic       bias_timeout,
  output logic       cal_fail
);

  localparam logic [2:0] OFF    = 3'd0;
  localparam logic [2:0] BIAS   = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] INJECT = 3'd3;
  localparam logic [2:0] TRACK  = 3'd4;
  localparam logic [2:0] MANUAL = 3'd5;
  localparam logic [2:0] FAIL   = 3'd6;

  logic [4:0]  bg_held;
  logic [4:0]  reg_held;
  logic [8:0]  settle;
  logic [10:0] timer;
  logic        bg_good;
  logic        reg_good;
  logic        settled;

  // a ready only counts once it has stayed high for READY_HOLD cycles, so a
  // pulse while the supply ramps does not start the search
  assign bg_good = bg_held == 5'(READY_HOLD);
  assign reg_good = reg_held == 5'(READY_HOLD);

  // after en both readies then stay high for BIAS_SETTLE cycles before the search. The
  // readies rise with the rail, while the dac's current comes within 0.1% only up to
  // 5.2 us after en (dac_start bench), and the search cannot undo a wrong bit
  assign settled = reg_good && settle == 9'(BIAS_SETTLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bg_held  <= '0;
      reg_held <= '0;
      settle   <= '0;
    end else begin
      if (state != BIAS || !bg_ready)
        bg_held <= '0;
      else if (!bg_good)
        bg_held <= bg_held + 5'd1;

      if (state != BIAS || !bg_ready || !bg_good || !reg_ready)
        reg_held <= '0;
      else if (!reg_good)
        reg_held <= reg_held + 5'd1;

      // counted once an enable, so a restart or a new ratio does not wait again
      if (state == OFF || !bg_ready || !reg_ready)
        settle <= '0;
      else if (reg_good && settle != 9'(BIAS_SETTLE))
        settle <= settle + 9'd1;
    end
  end

  assign en = state != OFF;
  assign inj_en = state == INJECT || state == TRACK;
  assign tracking = state == TRACK;
  // the divider runs while injection settles and is then reloaded for one
  // reference cycle, so its edges take their phase from the held ring
  assign hold_divider = state == OFF || state == BIAS || (state == INJECT && timer == 11'(INJECT_WAIT));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      search_start <= 1'b0;
      bias_timeout <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;

      if (!enable) begin
        state <= OFF;
      end else if (restart) begin
        state        <= BIAS;
        timer        <= '0;
        bias_timeout <= 1'b0;
        cal_fail     <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state        <= BIAS;
            timer        <= '0;
            bias_timeout <= 1'b0;
            cal_fail     <= 1'b0;
          end

          BIAS: begin
            timer <= timer + 11'd1;
            if (settled) begin
              if (manual) begin
                state <= MANUAL;
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end
            end else if (timer == 11'(BIAS_LIMIT - 1)) begin
              bias_timeout <= 1'b1;
              state        <= FAIL;
            end
          end

          SEARCH: begin
            if (manual) begin
              state <= MANUAL;
            end else if (search_done) begin
              if (search_fail) begin
                cal_fail <= 1'b1;
                state    <= FAIL;
              end else begin
                state <= INJECT;
                timer <= '0;
              end
            end
          end

          INJECT: begin
            timer <= timer + 11'd1;
            if (manual)
              state <= MANUAL;
            else if (timer == 11'(INJECT_WAIT))
              state <= TRACK;
          end

          TRACK: begin
            if (manual)
              state <= MANUAL;
          end

          MANUAL: begin
            if (!manual) begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
