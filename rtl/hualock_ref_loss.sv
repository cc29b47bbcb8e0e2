// Reference loss detector

module hualock_ref_loss (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [2:0] edges,
  input  logic       miss,
  output logic       lost,
  output logic       lost_next
);

  localparam logic [1:0] RETURN_EDGES = 2'd2;

  logic       stalled;
  logic [1:0] returned;
  logic [3:0] returned_sum;

  assign returned_sum = {2'b00, returned} + {1'b0, edges};

  // Decide the next state
  // A stop is two fb cycles without a reference edge, so fb must stay below
  // twice the reference frequency to avoid a false loss.
  always_comb begin
    if (!enable)   lost_next = 1'b0;
    else if (miss) lost_next = 1'b1;
    else if (lost) lost_next = (returned_sum < {2'b00, RETURN_EDGES});
    else           lost_next = stalled && (edges == 3'd0);
  end

  // Track stalls and returning edges
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      lost     <= 1'b0;
      stalled  <= 1'b0;
      returned <= 2'd0;
    end else begin
      lost     <= lost_next;
      stalled  <= enable && (edges == 3'd0);
      if (lost_next && lost && !miss)
        returned <= (returned_sum > 4'd3) ? 2'd3 : returned_sum[1:0];
      else
        returned <= 2'd0;
    end
  end

endmodule
