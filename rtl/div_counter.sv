module div_counter (
  input  logic       div,
  input  logic       div_rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       request,
  output logic       idle,
  output logic       arrived,
  output logic [7:0] count
);

  // ref side: a request toggles, the acknowledge comes back through two flops
  logic request_toggle;
  logic acknowledge;
  logic acknowledge_seen;
  logic acknowledge_last;
  logic [7:0] held;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      request_toggle <= 1'b0;
    else if (request && idle)
      request_toggle <= ~request_toggle;
  end

  bit_sync acknowledge_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .in    (acknowledge),
    .out   (acknowledge_seen)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      acknowledge_last <= 1'b0;
      arrived          <= 1'b0;
      count            <= '0;
    end else begin
      acknowledge_last <= acknowledge_seen;
      arrived          <= acknowledge_seen != acknowledge_last;
      if (acknowledge_seen != acknowledge_last)
        count <= held;
    end
  end

  assign idle = acknowledge_seen == request_toggle && acknowledge_last == request_toggle;

  // div side: each answered request returns the edges since the previous one
  // and clears the counter; the answering edge is counted
  logic request_seen;
  logic [7:0] edges;
  logic [7:0] edges_next;

  bit_sync request_sync (
    .clk   (div),
    .rst_n (div_rst_n),
    .in    (request_toggle),
    .out   (request_seen)
  );

  assign edges_next = (edges == 8'hFF) ? edges : edges + 8'd1;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      edges       <= '0;
      held        <= '0;
      acknowledge <= 1'b0;
    end else if (request_seen != acknowledge) begin
      held        <= edges_next;
      edges       <= '0;
      acknowledge <= request_seen;
    end else begin
      edges <= edges_next;
    end
  end

endmodule
