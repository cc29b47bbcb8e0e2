// Window counters

module hualock_window (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [2:0] edges,
  input  logic       phase_error,
  output logic       window_end,
  output logic [4:0] fb_count,
  output logic [3:0] ref_count,
  output logic       window_fired,
  output logic       phase_active
);

  localparam int WINDOW_EDGES = 8;

  logic [3:0] ref_total;
  logic [4:0] fb_total;
  logic       fired;
  logic [3:0] ref_sum;
  logic [4:0] fb_next;
  logic       closing;

  // Add this cycle
  assign ref_sum = ref_total + {1'b0, edges};
  assign fb_next = (fb_total == 5'd31) ? fb_total : fb_total + 5'd1;
  assign closing = (ref_sum >= 4'(WINDOW_EDGES));

  // Phase window state
  // A sample taken on the closing edge counts for both windows, so a phase
  // error that persists leaves no gap in the raised gain step.
  assign phase_active = fired | phase_error;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      ref_total    <= 4'd0;
      fb_total     <= 5'd0;
      fired        <= 1'b0;
      window_end   <= 1'b0;
      fb_count     <= 5'd0;
      ref_count    <= 4'd0;
      window_fired <= 1'b0;
    end else if (!enable) begin
      ref_total    <= 4'd0;
      fb_total     <= 5'd0;
      fired        <= 1'b0;
      window_end   <= 1'b0;
    end else if (closing) begin
      ref_total    <= 4'd0;
      fb_total     <= 5'd0;
      fired        <= phase_error;
      window_end   <= 1'b1;
      fb_count     <= fb_next;
      ref_count    <= ref_sum;
      window_fired <= phase_active;
    end else begin
      ref_total    <= ref_sum;
      fb_total     <= fb_next;
      fired        <= phase_active;
      window_end   <= 1'b0;
    end
  end

endmodule
