// Toggle handshake for a held bundle

module hualock_handshake #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             send_clock,
  input  logic             send_reset_n,
  input  logic             send_clear,
  input  logic             start,
  input  logic [WIDTH-1:0] send_data,
  output logic             idle,
  input  logic             receive_clock,
  input  logic             receive_reset_n,
  input  logic             receive_clear,
  output logic [WIDTH-1:0] receive_data,
  output logic             received
);

  logic             request;
  logic             acknowledge;
  logic             request_seen;
  logic             acknowledge_seen;
  logic [WIDTH-1:0] held;

  // Hold the bundle and toggle the request
  // The held bits stay still from the toggle until the acknowledge returns,
  // so the receiver may take them as a whole once the toggle is synchronised.
  // Hold a clear only while the receive side is in reset, and for at least two
  // send clocks, so that both sides start again level. The acknowledge
  // synchroniser is not cleared, because the reset holds the acknowledge low
  // and those two clocks bring it across.
  always_ff @(posedge send_clock or negedge send_reset_n) begin
    if (!send_reset_n) begin
      request <= 1'b0;
      held    <= RESET;
    end else if (send_clear) begin
      request <= 1'b0;
      held    <= RESET;
    end else if (start && idle) begin
      request <= !request;
      held    <= send_data;
    end
  end

  hualock_sync acknowledge_sync (
    .clock   (send_clock),
    .reset_n (send_reset_n),
    .d       (acknowledge),
    .q       (acknowledge_seen)
  );

  assign idle = (request == acknowledge_seen);

  // Take the bundle on a new request
  hualock_sync request_sync (
    .clock   (receive_clock),
    .reset_n (receive_reset_n),
    .d       (request),
    .q       (request_seen)
  );

  always_ff @(posedge receive_clock or negedge receive_reset_n) begin
    if (!receive_reset_n) begin
      acknowledge  <= 1'b0;
      receive_data <= RESET;
      received     <= 1'b0;
    end else begin
      received <= (request_seen != acknowledge);
      if (request_seen != acknowledge) begin
        acknowledge  <= request_seen;
        receive_data <= held;
      end else if (receive_clear) begin
        receive_data <= RESET;
      end
    end
  end

endmodule

