// Gain step select

module hualock_gain (
  input  logic [1:0] mode,
  input  logic [1:0] rule_step,
  input  logic [1:0] phase_step,
  input  logic       phase_active,
  output logic [1:0] step
);

  localparam logic [1:0] MODE_AUTOMATIC = 2'd0;
  localparam logic [1:0] MODE_LOW       = 2'd1;
  localparam logic [1:0] MODE_HIGH      = 2'd2;

  always_comb begin
    case (mode)
      MODE_AUTOMATIC: step = (phase_active && phase_step > rule_step) ? phase_step : rule_step;
      MODE_LOW:       step = 2'd0;
      MODE_HIGH:      step = 2'd3;
      default:        step = 2'd0;
    endcase
  end

endmodule
