// Rule table registers

module hualock_rule_table (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       write,
  input  logic [2:0] write_address,
  input  logic [7:0] write_data,
  input  logic [3:0] read_address,
  output logic [1:0] rule_step,
  output logic [1:0] phase_step
);

  // Entry {sign, magnitude} holds two bits, four entries to a byte.
  // The default gives step 0 at d = 0, step 2 at magnitude 1 and step 3 above.
  localparam logic [31:0] RULES_DEFAULT = 32'hFFF8_FFF8;
  localparam logic [1:0]  PHASE_DEFAULT = 2'd3;
  localparam logic [2:0]  PHASE_ADDRESS = 3'd4;

  logic [31:0] rules;

  // Write a rule byte or the phase step
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      rules      <= RULES_DEFAULT;
      phase_step <= PHASE_DEFAULT;
    end else if (write) begin
      if (write_address == PHASE_ADDRESS) phase_step <= write_data[1:0];
      else if (!write_address[2])         rules[write_address[1:0]*8 +: 8] <= write_data;
    end
  end

  // Look up the step
  assign rule_step = rules[read_address*2 +: 2];

endmodule
