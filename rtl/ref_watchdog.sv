module ref_watchdog #(
  parameter int LIMIT = 8
) (
  input  logic div,
  input  logic rst_n,
  input  logic ref_toggle,
  input  logic armed,
  input  logic clear_toggle,
  output logic stopped
);

  logic ref_seen;
  logic ref_last;
  logic armed_seen;
  logic clear_seen;
  logic clear_last;
  logic [3:0] quiet;

  bit_sync ref_sync (
    .clk   (div),
    .rst_n (rst_n),
    .in    (ref_toggle),
    .out   (ref_seen)
  );

  bit_sync armed_sync (
    .clk   (div),
    .rst_n (rst_n),
    .in    (armed),
    .out   (armed_seen)
  );

  bit_sync clear_sync (
    .clk   (div),
    .rst_n (rst_n),
    .in    (clear_toggle),
    .out   (clear_seen)
  );

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      ref_last   <= 1'b0;
      clear_last <= 1'b0;
      quiet      <= '0;
      stopped    <= 1'b0;
    end else begin
      ref_last   <= ref_seen;
      clear_last <= clear_seen;

      if (!armed_seen || ref_seen != ref_last)
        quiet <= '0;
      else if (quiet != 4'(LIMIT))
        quiet <= quiet + 4'd1;

      if (clear_seen != clear_last)
        stopped <= 1'b0;
      else if (quiet == 4'(LIMIT))
        stopped <= 1'b1;
    end
  end

endmodule
