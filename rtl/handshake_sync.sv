module handshake_sync #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data
);

  // the source value is copied continuously, one toggle handshake a copy;
  // held stays steady from the request toggle until its acknowledge returns
  logic [WIDTH-1:0] held;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_seen;
  logic             request_seen;

  bit_sync acknowledge_sync (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .in    (acknowledge),
    .out   (acknowledge_seen)
  );

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held    <= RESET_VALUE;
      request <= 1'b0;
    end else if (acknowledge_seen == request) begin
      held    <= source_data;
      request <= ~request;
    end
  end

  bit_sync request_sync (
    .clk   (target_clk),
    .rst_n (target_rst_n),
    .in    (request),
    .out   (request_seen)
  );

  always_ff @(posedge target_clk or negedge target_rst_n) begin
    if (!target_rst_n) begin
      target_data <= RESET_VALUE;
      acknowledge <= 1'b0;
    end else if (request_seen != acknowledge) begin
      target_data <= held;
      acknowledge <= request_seen;
    end
  end

endmodule
