// Calibration window timer

module hualock_cal_window (
  input  logic ref_clock,
  input  logic reset_n,
  input  logic request,
  input  logic long_window,
  input  logic settle,
  output logic clear,
  output logic window,
  output logic done,
  output logic ref_phase
);

  localparam logic [6:0] SHORT_CYCLES  = 7'd16;
  localparam logic [6:0] LONG_CYCLES   = 7'd64;
  localparam logic [6:0] SETTLE_CYCLES = 7'd16;

  typedef enum logic [1:0] {IDLE, LEAD, OPEN, CLOSE} phase_t;

  phase_t     phase;
  logic       request_seen;
  logic       taken;
  logic [6:0] remaining;

  // Synchronise the request toggle
  // long_window and settle are held from the toggle until done returns, so
  // they are read directly once the synchronised toggle has moved.
  hualock_sync request_sync (
    .clock   (ref_clock),
    .reset_n (reset_n),
    .d       (request),
    .q       (request_seen)
  );

  // Mark every reference cycle for the counter's own check
  // The mark opens each window high, because the counter restarts its
  // check from low and must see a change early in the window. A mark that
  // opened low went unseen for a reference cycle plus the synchroniser, which
  // spoiled windows with the oscillator above 850 MHz.
  always_ff @(posedge ref_clock or negedge reset_n) begin
    if (!reset_n)           ref_phase <= 1'b0;
    else if (phase == LEAD) ref_phase <= 1'b1;
    else                    ref_phase <= !ref_phase;
  end

  // Clear, open for whole reference cycles, close, report
  // Done follows the closing edge by one reference cycle, by which time the
  // counter has seen the window fall through its synchroniser and stopped.
  always_ff @(posedge ref_clock or negedge reset_n) begin
    if (!reset_n) begin
      phase     <= IDLE;
      taken     <= 1'b0;
      remaining <= 7'd0;
      clear     <= 1'b1;
      window    <= 1'b0;
      done      <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          clear <= 1'b0;
          if (request_seen != taken) begin
            taken     <= request_seen;
            clear     <= 1'b1;
            remaining <= settle ? SETTLE_CYCLES - 7'd1 : 7'd0;
            phase     <= LEAD;
          end
        end
        LEAD: begin
          if (remaining == 7'd0) begin
            clear     <= 1'b0;
            window    <= 1'b1;
            remaining <= (long_window ? LONG_CYCLES : SHORT_CYCLES) - 7'd1;
            phase     <= OPEN;
          end else begin
            remaining <= remaining - 7'd1;
          end
        end
        OPEN: begin
          if (remaining == 7'd0) begin
            window <= 1'b0;
            phase  <= CLOSE;
          end else begin
            remaining <= remaining - 7'd1;
          end
        end
        default: begin
          done  <= !done;
          phase <= IDLE;
        end
      endcase
    end
  end

endmodule
