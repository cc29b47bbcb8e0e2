// Hualock fb-domain core

module hualock_core (
  input  logic        fb,
  input  logic        ckosc,
  // The port keeps the name ref, which is a SystemVerilog keyword, so it is escaped.
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic        power_down,
  input  logic        config_ready,
  input  logic        early,
  input  logic        late,
  input  logic        miss,
  input  logic [1:0]  mode,
  input  logic [1:0]  nsel,
  input  logic        band_override,
  input  logic [2:0]  band_value,
  input  logic        trim_override,
  input  logic [4:0]  code_value,
  input  logic [31:0] rules,
  input  logic [1:0]  phase_step,
  input  logic        restart_toggle,
  output logic        fb_reset_n,
  output logic [3:0]  divider,
  output logic [1:0]  step,
  output logic        hold,
  output logic        pfd_clear,
  output logic        test,
  output logic        preset,
  output logic        lock,
  output logic        ref_lost,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [2:0]  band,
  output logic [4:0]  code,
  output logic        d_sign,
  output logic [2:0]  d_mag,
  output logic [7:0]  trim_difference
);

  localparam logic [3:0] DIVIDER_RESET = 4'b0010;

  logic        domain_reset_n;
  logic        ref_reset_n;
  logic [2:0]  ref_gray;
  logic [2:0]  ref_gray_sync;
  logic        early_sync;
  logic        late_sync;
  logic        miss_sync;
  logic        phase_error;
  logic [2:0]  ref_edges;
  logic        running;
  logic        lost_next;
  logic        clear_request;
  logic [1:0]  clear_stage;
  logic        window_enable;
  logic        window_end;
  logic [4:0]  fb_count;
  logic [3:0]  ref_count;
  logic        window_fired;
  logic        phase_active;
  logic        count_sign;
  logic [2:0]  count_magnitude;
  logic [1:0]  rule_step;
  logic [1:0]  step_next;
  logic [3:0]  ratio;
  logic        count_request;
  logic        count_long;
  logic        count_settle;
  logic        count_done;
  logic        count_done_sync;
  logic        count_clear;
  logic        count_window;
  logic        ref_phase;
  logic [11:0] count_value;
  logic        count_spoiled;

  // Reset the fb and reference domains
  // Power-down resets asynchronously because fb stops with the bias. It comes
  // from one register flop, so the decode cannot glitch.
  assign domain_reset_n = rst_n && !power_down;

  hualock_reset_sync fb_reset (
    .clock        (fb),
    .reset_n      (domain_reset_n),
    .sync_reset_n (fb_reset_n)
  );

  hualock_reset_sync ref_reset (
    .clock        (\ref ),
    .reset_n      (domain_reset_n),
    .sync_reset_n (ref_reset_n)
  );

  // Count the reference
  hualock_ref_counter ref_counter (
    .ref_clock (\ref ),
    .reset_n   (rst_n),
    .gray      (ref_gray)
  );

  // Bring it into the fb domain
  hualock_sync #(.WIDTH(3)) ref_sync (
    .clock   (fb),
    .reset_n (fb_reset_n),
    .d       (ref_gray),
    .q       (ref_gray_sync)
  );

  hualock_ref_edges ref_tracker (
    .clock   (fb),
    .reset_n (fb_reset_n),
    .gray    (ref_gray_sync),
    .edges   (ref_edges)
  );

  // Synchronise the detector flags
  hualock_sync #(.WIDTH(3)) flag_sync (
    .clock   (fb),
    .reset_n (fb_reset_n),
    .d       ({early, late, miss}),
    .q       ({early_sync, late_sync, miss_sync})
  );

  assign phase_error = early_sync || late_sync;

  // Time calibration windows on the reference
  hualock_cal_window cal_window (
    .ref_clock   (\ref ),
    .reset_n     (ref_reset_n),
    .request     (count_request),
    .long_window (count_long),
    .settle      (count_settle),
    .clear       (count_clear),
    .window      (count_window),
    .done        (count_done),
    .ref_phase   (ref_phase)
  );

  // Count the oscillator inside them
  hualock_cal_counter cal_counter (
    .ckosc     (ckosc),
    .clear     (count_clear),
    .window    (count_window),
    .ref_phase (ref_phase),
    .count     (count_value),
    .spoiled   (count_spoiled)
  );

  // Return done to the fb domain
  // The count and spoiled flag are held from the closing edge until the next
  // request, so they are read directly once done has been synchronised.
  hualock_sync done_sync (
    .clock   (fb),
    .reset_n (fb_reset_n),
    .d       (count_done),
    .q       (count_done_sync)
  );

  // Sequence the cold start
  hualock_sequencer sequencer (
    .clock           (fb),
    .reset_n         (fb_reset_n),
    .config_ready    (config_ready),
    .restart_toggle  (restart_toggle),
    .nsel            (nsel),
    .band_override   (band_override),
    .band_value      (band_value),
    .trim_override   (trim_override),
    .code_value      (code_value),
    .lock            (lock),
    .lost            (lost_next),
    .edges           (ref_edges),
    .count_request   (count_request),
    .count_long      (count_long),
    .count_settle    (count_settle),
    .count_done      (count_done_sync),
    .count_value     (count_value),
    .count_spoiled   (count_spoiled),
    .running         (running),
    .test            (test),
    .band            (band),
    .code            (code),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .trim_difference (trim_difference)
  );

  // Detect reference loss
  // The detector runs only while the loop runs, when fb is close to the
  // reference. During calibration fb may be far from it, and the counter
  // checks the reference itself at the oscillator rate.
  hualock_ref_loss ref_loss (
    .clock     (fb),
    .reset_n   (fb_reset_n),
    .enable    (running),
    .edges     (ref_edges),
    .miss      (miss_sync),
    .lost      (ref_lost),
    .lost_next (lost_next)
  );

  assign window_enable = running && !lost_next;

  // Count each window
  hualock_window window (
    .clock        (fb),
    .reset_n      (fb_reset_n),
    .enable       (window_enable),
    .edges        (ref_edges),
    .phase_error  (phase_error),
    .window_end   (window_end),
    .fb_count     (fb_count),
    .ref_count    (ref_count),
    .window_fired (window_fired),
    .phase_active (phase_active)
  );

  hualock_subtractor subtractor (
    .fb_count  (fb_count),
    .ref_count (ref_count),
    .sign      (count_sign),
    .magnitude (count_magnitude)
  );

  // Hold the count difference
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      d_sign <= 1'b0;
      d_mag  <= 3'd0;
    end else if (window_end) begin
      d_sign <= count_sign;
      d_mag  <= count_magnitude;
    end
  end

  // Look up the gain step
  hualock_rule_table rule_table (
    .rules        (rules),
    .read_address ({d_sign, d_mag}),
    .rule_step    (rule_step)
  );

  hualock_gain gain (
    .mode         (mode),
    .rule_step    (rule_step),
    .phase_step   (phase_step),
    .phase_active (phase_active),
    .step         (step_next)
  );

  // Detect lock
  hualock_lock_detect lock_detect (
    .clock        (fb),
    .reset_n      (fb_reset_n),
    .enable       (window_enable),
    .edges        (ref_edges),
    .phase_error  (phase_error),
    .window_end   (window_end),
    .d_zero       (count_magnitude == 3'd0),
    .window_fired (window_fired),
    .lock         (lock)
  );

  // Decode the divider
  // Ratios 6 and 7 use the range extension with {p1, p0} = N - 4, ratios 8
  // and 9 the three cells alone with {p2, p1, p0} = N - 8.
  assign ratio = 4'd6 + {2'b00, nsel};

  // Drive the analog controls
  // Step stays frozen while the reference is lost.
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      step    <= 2'd0;
      hold    <= 1'b1;
      preset  <= 1'b1;
      divider <= DIVIDER_RESET;
    end else begin
      hold    <= !running || lost_next;
      preset  <= !running;
      divider <= ratio[3] ? {ratio[2:0], 1'b0} : {1'b0, ratio[1:0] , 1'b1};
      if (!running)       step <= 2'd0;
      else if (!lost_next) step <= step_next;
    end
  end

  // Hold the PFD cleared while the reference is lost
  // The clear rises with a copy of ref_lost and falls on the second falling reference
  // edge after the loss ends, half a period from any rising reference edge,
  // so the first edge pair after a dropout is taken the short way round
  // whatever the phase and duty of fb. The second stage resolves a release
  // that lands on a reference edge.
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) clear_request <= 1'b0;
    else             clear_request <= lost_next;
  end

  always_ff @(negedge \ref or posedge clear_request) begin
    if (clear_request) clear_stage <= 2'b11;
    else               clear_stage <= {clear_stage[0], 1'b0};
  end

  assign pfd_clear = clear_stage[1];

endmodule
