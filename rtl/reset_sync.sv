module reset_sync (
  input  logic clk,
  input  logic rst_n_in,
  output logic rst_n
);

  logic first;

  // asserted at once, released after two edges of the local clock
  always_ff @(posedge clk or negedge rst_n_in) begin
    if (!rst_n_in) begin
      first <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      first <= 1'b1;
      rst_n <= first;
    end
  end

endmodule
