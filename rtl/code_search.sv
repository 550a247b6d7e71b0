module code_search #(
  parameter int WINDOW = 32,
  parameter int SETTLE = 2,
  parameter int ANSWER_CYCLES = 4,
  parameter int FAST_EDGES = WINDOW + 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic [11:0] code,
  output logic        hold_divider,
  output logic        done,
  output logic        fail,

  output logic        count_request,
  input  logic        count_idle,
  input  logic        count_arrived,
  input  logic [7:0]  count
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] HOLD   = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] WAIT   = 3'd3;
  localparam logic [2:0] DECIDE = 3'd4;

  logic [2:0]  state;
  logic [3:0]  bit_index;
  logic [11:0] result;
  logic [11:0] trial;
  logic [7:0]  timer;
  logic        started;
  logic        last_check;
  logic        primed;
  logic [7:0]  edges;
  logic        fast;

  // the div domain answers within ANSWER_CYCLES, and its acknowledge then
  // needs two synchroniser flops and the count register
  localparam int WAIT_LIMIT = ANSWER_CYCLES + 3;

  assign fast = edges >= 8'(FAST_EDGES);
  assign hold_divider = state == HOLD;

  // the start request leaves on the edge that ends the hold, so the count
  // covers the divider from its release on the falling edge that follows
  always_comb begin
    count_request = 1'b0;
    if (state == HOLD && timer == 8'(SETTLE - 1))
      count_request = 1'b1;
    else if (state == COUNT && !started && timer < 8'(WINDOW))
      count_request = 1'b1;
    else if (state == COUNT && timer == 8'(WINDOW) && started)
      count_request = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      bit_index  <= 4'd11;
      result     <= 12'd0;
      trial      <= 12'd2048;
      code       <= 12'd2048;
      timer      <= '0;
      started    <= 1'b0;
      last_check <= 1'b0;
      primed     <= 1'b0;
      edges      <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        state      <= HOLD;
        bit_index  <= 4'd11;
        result     <= 12'd0;
        trial      <= 12'd2048;
        code       <= 12'd2048;
        timer      <= '0;
        started    <= 1'b0;
        last_check <= 1'b0;
        primed     <= 1'b0;
        fail       <= 1'b0;
      end else begin
        case (state)
          HOLD: begin
            timer <= timer + 8'd1;
            if (timer == 8'(SETTLE - 1)) begin
              state   <= COUNT;
              timer   <= '0;
              started <= count_idle;
            end
          end

          COUNT: begin
            timer <= timer + 8'd1;
            if (!started && count_idle && timer < 8'(WINDOW))
              started <= 1'b1;
            if (timer == 8'(WINDOW)) begin
              timer <= '0;
              if (started && count_idle) begin
                state <= WAIT;
              end else begin
                edges <= '0;
                state <= DECIDE;
              end
            end
          end

          // a count that has not come back in time reads 0, so a dead
          // ring walks the search up to 4095
          WAIT: begin
            timer <= timer + 8'd1;
            if (count_arrived) begin
              edges <= count;
              state <= DECIDE;
            end else if (timer == 8'(WAIT_LIMIT)) begin
              edges <= '0;
              state <= DECIDE;
            end
          end

          // the first window only brings the div domain out of reset, which
          // takes two div edges from its count, so its result is dropped
          DECIDE: begin
            timer <= '0;
            if (!primed) begin
              primed  <= 1'b1;
              state   <= HOLD;
              started <= 1'b0;
            end else if (last_check) begin
              fail  <= fast;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              if (!fast)
                result <= trial;
              if (bit_index == 4'd0) begin
                if (!fast && trial == 12'd4095) begin
                  fail  <= 1'b1;
                  done  <= 1'b1;
                  code  <= 12'd4095;
                  state <= IDLE;
                end else if (fast && trial == 12'd1) begin
                  last_check <= 1'b1;
                  trial      <= 12'd0;
                  code       <= 12'd0;
                  state      <= HOLD;
                  started    <= 1'b0;
                end else begin
                  code  <= fast ? result : trial;
                  done  <= 1'b1;
                  state <= IDLE;
                end
              end else begin
                bit_index <= bit_index - 4'd1;
                trial     <= (fast ? result : trial) | (12'd1 << (bit_index - 4'd1));
                code      <= (fast ? result : trial) | (12'd1 << (bit_index - 4'd1));
                state     <= HOLD;
                started   <= 1'b0;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
