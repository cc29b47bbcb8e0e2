// Rule table lookup

module hualock_rule_table (
  input  logic [31:0] rules,
  input  logic [3:0]  read_address,
  output logic [1:0]  rule_step
);

  // Entry {sign, magnitude} holds two bits, four entries to a byte
  assign rule_step = rules[{read_address, 1'b0} +: 2];

endmodule
