// Reference Gray counter

module hualock_ref_counter (
  input  logic       ref_clock,
  input  logic       reset_n,
  output logic [2:0] gray
);

  logic [1:0] reset_stage;
  logic       counter_reset_n;
  logic [2:0] binary;
  logic [2:0] binary_next;
  logic [2:0] gray_next;

  // Release reset on the falling reference edge
  always_ff @(negedge ref_clock or negedge reset_n) begin
    if (!reset_n) reset_stage <= 2'b00;
    else          reset_stage <= {reset_stage[0], 1'b1};
  end

  assign counter_reset_n = reset_stage[1];

  // Step the Gray code
  assign binary      = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  assign binary_next = binary + 3'd1;
  assign gray_next   = binary_next ^ (binary_next >> 1);

  // Count on the falling edge
  // In lock the rising reference and fb edges coincide, so counting on the
  // falling edge keeps every Gray change half a period from the fb sampling edge.
  always_ff @(negedge ref_clock or negedge counter_reset_n) begin
    if (!counter_reset_n) gray <= 3'b000;
    else                  gray <= gray_next;
  end

endmodule
