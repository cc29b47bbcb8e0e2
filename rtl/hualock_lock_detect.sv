// Lock detector

module hualock_lock_detect (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [2:0] edges,
  input  logic       phase_error,
  input  logic       window_end,
  input  logic       d_zero,
  input  logic       window_fired,
  output logic       lock
);

  localparam logic [4:0] QUIET_EDGES  = 5'd16;
  localparam logic [1:0] ZERO_WINDOWS = 2'd2;

  logic [4:0] quiet;
  logic [5:0] quiet_sum;
  logic [4:0] quiet_next;
  logic [1:0] zero_windows;
  logic [1:0] zero_windows_next;
  logic       window_bad;

  // Count reference edges since the last phase error
  // The count slides rather than following the windows, so lock can assert
  // 16 reference cycles after the last early or late.
  assign quiet_sum = {1'b0, quiet} + {3'b000, edges};

  always_comb begin
    if (phase_error)                           quiet_next = 5'd0;
    else if (quiet_sum >= {1'b0, QUIET_EDGES}) quiet_next = QUIET_EDGES;
    else                                       quiet_next = quiet_sum[4:0];
  end

  // Count windows with d = 0
  always_comb begin
    zero_windows_next = zero_windows;
    if (window_end) begin
      if (!d_zero)                           zero_windows_next = 2'd0;
      else if (zero_windows != ZERO_WINDOWS) zero_windows_next = zero_windows + 2'd1;
    end
  end

  assign window_bad = window_end && (!d_zero || window_fired);

  // Assert on both conditions, drop on a bad window
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      quiet        <= 5'd0;
      zero_windows <= 2'd0;
      lock         <= 1'b0;
    end else if (!enable) begin
      quiet        <= 5'd0;
      zero_windows <= 2'd0;
      lock         <= 1'b0;
    end else begin
      quiet        <= quiet_next;
      zero_windows <= zero_windows_next;
      if (window_bad)
        lock <= 1'b0;
      else if (quiet_next == QUIET_EDGES && zero_windows_next == ZERO_WINDOWS)
        lock <= 1'b1;
    end
  end

endmodule
