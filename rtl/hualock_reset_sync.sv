// Reset release synchroniser

module hualock_reset_sync (
  input  logic clock,
  input  logic reset_n,
  output logic sync_reset_n
);

  logic stage;

  // Assert at once, release on the second clock edge
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      stage        <= 1'b0;
      sync_reset_n <= 1'b0;
    end else begin
      stage        <= 1'b1;
      sync_reset_n <= stage;
    end
  end

endmodule
