// Reference edges per fb cycle

module hualock_ref_edges (
  input  logic       clock,
  input  logic       reset_n,
  input  logic [2:0] gray,
  output logic [2:0] edges
);

  logic [2:0] binary;
  logic [2:0] binary_last;

  // Decode the synchronised Gray count
  assign binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) binary_last <= 3'd0;
    else          binary_last <= binary;
  end

  // Count the advance modulo eight
  assign edges = binary - binary_last;

endmodule
