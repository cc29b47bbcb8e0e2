// Calibration counter

module hualock_cal_counter (
  input  logic        ckosc,
  input  logic        clear,
  input  logic        window,
  input  logic        ref_phase,
  output logic [11:0] count,
  output logic        spoiled
);

  // Five prescaled cycles are 20 oscillator cycles. With no reference edge for
  // that long the reference has stopped, as long as the oscillator runs at
  // 1 GHz or below, where one reference cycle spans at most four prescaled
  // cycles and the synchroniser can add one more. A dropout of 0.1 us is still
  // seen down to 250 MHz.
  localparam logic [2:0] QUIET_LIMIT = 3'd5;

  logic       enable;
  logic [1:0] johnson;
  logic [9:0] upper;
  logic       phase_seen;
  logic       phase_last;
  logic [2:0] quiet;
  logic [2:0] quiet_next;

  // Enable through two ckosc flops
  // The clear is asynchronous from the reference domain. It is only ever
  // released with the window low and the prescaler stopped, so no flop can
  // change on the edge that follows the release.
  hualock_sync enable_sync (
    .clock   (ckosc),
    .reset_n (!clear),
    .d       (window),
    .q       (enable)
  );

  // Prescale by four with a Johnson pair
  // From 11 the pair steps 10, 00, 01 and back to 11, when johnson[1] rises
  // and clocks the upper count.
  always_ff @(posedge ckosc or posedge clear) begin
    if (clear)       johnson <= 2'b11;
    else if (enable) johnson <= {johnson[0], !johnson[1]};
  end

  always_ff @(posedge johnson[1] or posedge clear) begin
    if (clear) upper <= 10'd0;
    else       upper <= upper + 10'd1;
  end

  assign count = {upper, !johnson[1], johnson[1] ^ johnson[0]};

  // Check the reference on the prescaled clock
  hualock_sync phase_sync (
    .clock   (johnson[1]),
    .reset_n (!clear),
    .d       (ref_phase),
    .q       (phase_seen)
  );

  always_comb begin
    if (phase_seen != phase_last) quiet_next = 3'd0;
    else if (quiet == QUIET_LIMIT) quiet_next = QUIET_LIMIT;
    else                           quiet_next = quiet + 3'd1;
  end

  always_ff @(posedge johnson[1] or posedge clear) begin
    if (clear) begin
      phase_last <= 1'b0;
      quiet      <= 3'd0;
      spoiled    <= 1'b0;
    end else begin
      phase_last <= phase_seen;
      quiet      <= quiet_next;
      if (quiet_next == QUIET_LIMIT) spoiled <= 1'b1;
    end
  end

endmodule
