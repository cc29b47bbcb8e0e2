// Hualock gain-control logic

module hualock_logic (
  input  logic       fb,
  // The port keeps the name ref, which is a SystemVerilog keyword, so it is escaped.
  input  logic       \ref ,
  input  logic       rst_n,
  input  logic       early,
  input  logic       late,
  input  logic       miss,
  input  logic [1:0] mode,
  input  logic [2:0] band_preset,
  input  logic [4:0] code_preset,
  output logic [1:0] step,
  output logic       hold,
  output logic       preset,
  output logic       lock,
  output logic       ref_lost,
  output logic [2:0] band,
  output logic [4:0] code,
  output logic       d_sign,
  output logic [2:0] d_mag
);

  localparam logic [1:0] MODE_POWER_DOWN = 2'd3;
  localparam logic [2:0] BAND_RESET      = 3'd4;
  localparam logic [4:0] CODE_RESET      = 5'd16;
  localparam logic [2:0] TRACK_CYCLES    = 3'd3;
  localparam logic [2:0] START_CYCLES    = 3'd4;

  logic       fb_reset_n;
  logic [2:0] ref_gray;
  logic [2:0] ref_gray_sync;
  logic       early_sync;
  logic       late_sync;
  logic       miss_sync;
  logic       phase_error;
  logic [1:0] mode_sync;
  logic [2:0] ref_edges;
  logic [2:0] start_count;
  logic       tracking;
  logic       starting;
  logic       lost_next;
  logic       window_enable;
  logic       window_end;
  logic [4:0] fb_count;
  logic [3:0] ref_count;
  logic       window_fired;
  logic       phase_active;
  logic       count_sign;
  logic [2:0] count_magnitude;
  logic       rule_write;
  logic [2:0] rule_write_address;
  logic [7:0] rule_write_data;
  logic [1:0] rule_step;
  logic [1:0] phase_step;
  logic [1:0] step_next;

  // Reset the fb domain
  // Power-down resets asynchronously because fb stops with the bias. Drive mode
  // from flops and change it through 0, since a decoded 1 to 2 change can
  // glitch through 3.
  hualock_reset_sync fb_reset (
    .clock        (fb),
    .reset_n      (rst_n && (mode != MODE_POWER_DOWN)),
    .sync_reset_n (fb_reset_n)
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

  // Synchronise the gain mode
  hualock_sync #(.WIDTH(2)) mode_sync_flops (
    .clock   (fb),
    .reset_n (fb_reset_n),
    .d       (mode),
    .q       (mode_sync)
  );

  // Start after a few fb cycles
  // Loss tracking waits for three cycles, until the synchronised count has
  // replaced its reset value.
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n)                      start_count <= 3'd0;
    else if (start_count != START_CYCLES) start_count <= start_count + 3'd1;
  end

  assign tracking = (start_count >= TRACK_CYCLES);
  assign starting = (start_count != START_CYCLES);

  // Detect reference loss
  hualock_ref_loss ref_loss (
    .clock     (fb),
    .reset_n   (fb_reset_n),
    .enable    (tracking),
    .edges     (ref_edges),
    .miss      (miss_sync),
    .lost      (ref_lost),
    .lost_next (lost_next)
  );

  assign window_enable = !starting && !lost_next;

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

  // Tie off the register write port
  assign rule_write         = 1'b0;
  assign rule_write_address = 3'd0;
  assign rule_write_data    = 8'd0;

  hualock_rule_table rule_table (
    .clock         (fb),
    .reset_n       (fb_reset_n),
    .write         (rule_write),
    .write_address (rule_write_address),
    .write_data    (rule_write_data),
    .read_address  ({d_sign, d_mag}),
    .rule_step     (rule_step),
    .phase_step    (phase_step)
  );

  hualock_gain gain (
    .mode         (mode_sync),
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

  // Drive the analog controls
  // Step, band and code stay frozen while the reference is lost.
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n) begin
      step   <= 2'd0;
      hold   <= 1'b1;
      preset <= 1'b1;
      band   <= BAND_RESET;
      code   <= CODE_RESET;
    end else begin
      hold   <= starting || lost_next;
      preset <= starting;
      if (!lost_next) begin
        step <= step_next;
        band <= band_preset;
        code <= code_preset;
      end
    end
  end

endmodule
