// Sign-magnitude subtractor

module hualock_subtractor (
  input  logic [4:0] fb_count,
  input  logic [3:0] ref_count,
  output logic       sign,
  output logic [2:0] magnitude
);

  logic [4:0] ref_wide;
  logic [4:0] difference;

  assign ref_wide = {1'b0, ref_count};

  // Subtract the smaller count
  always_comb begin
    if (fb_count >= ref_wide) begin
      sign       = 1'b0;
      difference = fb_count - ref_wide;
    end else begin
      sign       = 1'b1;
      difference = ref_wide - fb_count;
    end
  end

  // Saturate to seven
  assign magnitude = (difference > 5'd7) ? 3'd7 : difference[2:0];

endmodule
