// Trim divider

module hualock_trim_divider #(
  parameter int WIDTH          = 24,
  parameter int QUOTIENT_WIDTH = 6
) (
  input  logic                      clock,
  input  logic                      reset_n,
  input  logic                      start,
  input  logic [WIDTH-1:0]          dividend,
  input  logic [WIDTH-1:0]          divisor,
  output logic                      busy,
  output logic [QUOTIENT_WIDTH-1:0] quotient,
  output logic                      overflow
);

  localparam int WIDE = WIDTH + QUOTIENT_WIDTH;

  logic [WIDE-1:0] remainder;
  logic [WIDE-1:0] shifted;
  logic [3:0]      bits_left;
  logic [WIDE-1:0] dividend_wide;
  logic [WIDE-1:0] divisor_wide;

  assign dividend_wide = {{QUOTIENT_WIDTH{1'b0}}, dividend};
  assign divisor_wide  = {{QUOTIENT_WIDTH{1'b0}}, divisor};
  assign busy          = (bits_left != 4'd0);

  // Restore and shift, one quotient bit a cycle
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      remainder <= '0;
      shifted   <= '0;
      bits_left <= 4'd0;
      quotient  <= '0;
      overflow  <= 1'b0;
    end else if (start) begin
      remainder <= dividend_wide;
      shifted   <= divisor_wide << (QUOTIENT_WIDTH - 1);
      bits_left <= 4'(QUOTIENT_WIDTH);
      quotient  <= '0;
      overflow  <= (divisor == '0) || (dividend_wide >= (divisor_wide << QUOTIENT_WIDTH));
    end else if (busy) begin
      if (remainder >= shifted) begin
        remainder <= remainder - shifted;
        quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b1};
      end else begin
        quotient  <= {quotient[QUOTIENT_WIDTH-2:0], 1'b0};
      end
      shifted   <= shifted >> 1;
      bits_left <= bits_left - 4'd1;
    end
  end

endmodule
