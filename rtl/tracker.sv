module tracker #(
  parameter bit FAST_XOR = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        crossing,
  input  logic        enable,
  input  logic        freeze,
  input  logic [2:0]  gain,
  input  logic        load,
  input  logic [11:0] load_code,
  output logic [11:0] code
);

  localparam int FRACTION = 10;
  localparam int WIDTH = 12 + FRACTION;
  localparam logic [WIDTH-1:0] TOP = '1;

  // with FAST_XOR at 1, early on the normal crossing or late on the other means fast
  logic fast;
  assign fast = (early ^ crossing) == FAST_XOR;

  logic [WIDTH-1:0] value;
  logic             acquiring;
  logic             have_last;
  logic             last_fast;
  logic             changed_once;

  // step size; after acquisition the step is held to 1/32 LSB or less,
  // because a sign-only detector slews at its step and a larger one tracks
  // a small frequency step faster than the loop's bandwidth allows
  logic [2:0]       effective_gain;
  logic [WIDTH-1:0] step;
  assign effective_gain = acquiring ? 3'd0 : (gain < 3'd2) ? 3'd2 : gain;
  assign step = WIDTH'(1) << (3'd7 - effective_gain);

  // saturating move
  logic [WIDTH-1:0] next_value;
  always_comb begin
    if (fast)
      next_value = (value < step) ? '0 : value - step;
    else
      next_value = (TOP - value < step) ? TOP : value + step;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      value        <= '0;
      acquiring    <= 1'b1;
      have_last    <= 1'b0;
      last_fast    <= 1'b0;
      changed_once <= 1'b0;
    end else if (load) begin
      value        <= {load_code, {FRACTION{1'b0}}};
      acquiring    <= 1'b1;
      have_last    <= 1'b0;
      changed_once <= 1'b0;
    end else if (!enable) begin
      acquiring    <= 1'b1;
      have_last    <= 1'b0;
      changed_once <= 1'b0;
    end else if (!freeze) begin
      value     <= next_value;
      have_last <= 1'b1;
      last_fast <= fast;
      // the phase error that injection starts from can flip the decision once
      // before the frequency error shows, so acquisition ends at the second change
      if (have_last && fast != last_fast) begin
        changed_once <= 1'b1;
        if (changed_once)
          acquiring <= 1'b0;
      end
    end
  end

  assign code = value[WIDTH-1:FRACTION];

endmodule
