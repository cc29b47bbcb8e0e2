// Hualock gain-control logic

module hualock_logic (
  input  logic       fb,
  input  logic       ckosc,
  // The port keeps the name ref, which is a SystemVerilog keyword, so it is escaped.
  input  logic       \ref ,
  input  logic       early,
  input  logic       late,
  input  logic       miss,
  input  logic       pclk,
  input  logic       presetn,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       bias_en,
  output logic [3:0] divider,
  output logic [1:0] step,
  output logic       hold,
  output logic       pfd_clear,
  output logic       test,
  output logic       preset,
  output logic       lock,
  output logic [2:0] band,
  output logic [4:0] code
);

  // The fb-domain copy of the registers starts at their reset values
  localparam int          CONFIG_WIDTH = 49;
  localparam int          STATUS_WIDTH = 26;
  localparam logic [48:0] CONFIG_RESET = {1'b0, 2'd3, 32'hFFF8_FFF8, 1'b0, 5'd16, 1'b0, 3'd4, 2'd3, 2'd0};

  logic                    fb_reset_n;
  logic                    config_start;
  logic                    config_idle;
  logic                    config_received;
  logic                    config_ready;
  logic [CONFIG_WIDTH-1:0] config_send;
  logic [CONFIG_WIDTH-1:0] config_fb;
  logic [STATUS_WIDTH-1:0] status_send;
  logic [STATUS_WIDTH-1:0] status_pclk;
  /* verilator lint_off UNUSEDSIGNAL */
  logic                    status_idle;
  logic                    status_received;
  /* verilator lint_on UNUSEDSIGNAL */

  // Control registers, pclk domain
  logic [1:0]  mode;
  logic [1:0]  nsel;
  logic        restart_toggle;
  logic        band_override;
  logic [2:0]  band_value;
  logic        trim_override;
  logic [4:0]  code_value;
  logic [31:0] rules;
  logic [1:0]  phase_step;

  // The same registers in the fb domain
  logic [1:0]  fb_mode;
  logic [1:0]  fb_nsel;
  logic        fb_restart_toggle;
  logic        fb_band_override;
  logic [2:0]  fb_band_value;
  logic        fb_trim_override;
  logic [4:0]  fb_code_value;
  logic [31:0] fb_rules;
  logic [1:0]  fb_phase_step;

  // Status, fb domain and pclk domain
  logic        ref_lost;
  logic        cal_done;
  logic        cal_fail;
  logic        d_sign;
  logic [2:0]  d_mag;
  logic [7:0]  trim_difference;
  logic        pclk_lock;
  logic        pclk_ref_lost;
  logic        pclk_cal_done;
  logic        pclk_cal_fail;
  logic [1:0]  pclk_step;
  logic        pclk_d_sign;
  logic [2:0]  pclk_d_mag;
  logic [7:0]  pclk_trim_difference;
  logic [2:0]  pclk_band;
  logic [4:0]  pclk_code;

  hualock_registers registers (
    .pclk            (pclk),
    .presetn         (presetn),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .bias_en         (bias_en),
    .mode            (mode),
    .nsel            (nsel),
    .restart_toggle  (restart_toggle),
    .band_override   (band_override),
    .band_value      (band_value),
    .trim_override   (trim_override),
    .code_value      (code_value),
    .rules           (rules),
    .phase_step      (phase_step),
    .config_start    (config_start),
    .config_idle     (config_idle),
    .lock            (pclk_lock),
    .ref_lost        (pclk_ref_lost),
    .cal_done        (pclk_cal_done),
    .cal_fail        (pclk_cal_fail),
    .step            (pclk_step),
    .d_sign          (pclk_d_sign),
    .d_mag           (pclk_d_mag),
    .trim_difference (pclk_trim_difference),
    .band_in_use     (pclk_band),
    .code_in_use     (pclk_code)
  );

  // Carry the control registers from pclk to fb
  // Toggle handshake for the whole set, so that a multi-bit field and the
  // restart arrive together and whole. The send side is cleared while the
  // bias is off, when the fb side is held in reset. Otherwise a request left
  // toggled at power-down would hand the fb side the set from before it as
  // the first one after wake. Power-down lasts at least the two pclk cycles
  // of the write that ends it, as the clear needs.
  assign config_send = {restart_toggle, phase_step, rules, trim_override, code_value,
                        band_override, band_value, nsel, mode};

  hualock_handshake #(.WIDTH(CONFIG_WIDTH), .RESET(CONFIG_RESET)) config_cross (
    .send_clock      (pclk),
    .send_reset_n    (presetn),
    .send_clear      (!bias_en),
    .start           (config_start),
    .send_data       (config_send),
    .idle            (config_idle),
    .receive_clock   (fb),
    .receive_reset_n (fb_reset_n),
    .receive_clear   (1'b0),
    .receive_data    (config_fb),
    .received        (config_received)
  );

  assign {fb_restart_toggle, fb_phase_step, fb_rules, fb_trim_override, fb_code_value,
          fb_band_override, fb_band_value, fb_nsel, fb_mode} = config_fb;

  // Start the sequencer on the first set after reset
  always_ff @(posedge fb or negedge fb_reset_n) begin
    if (!fb_reset_n)          config_ready <= 1'b0;
    else if (config_received) config_ready <= 1'b1;
  end

  hualock_core core (
    .fb              (fb),
    .ckosc           (ckosc),
    .\ref            (\ref ),
    .rst_n           (presetn),
    .power_down      (!bias_en),
    .config_ready    (config_ready),
    .early           (early),
    .late            (late),
    .miss            (miss),
    .mode            (fb_mode),
    .nsel            (fb_nsel),
    .band_override   (fb_band_override),
    .band_value      (fb_band_value),
    .trim_override   (fb_trim_override),
    .code_value      (fb_code_value),
    .rules           (fb_rules),
    .phase_step      (fb_phase_step),
    .restart_toggle  (fb_restart_toggle),
    .fb_reset_n      (fb_reset_n),
    .divider         (divider),
    .step            (step),
    .hold            (hold),
    .pfd_clear       (pfd_clear),
    .test            (test),
    .preset          (preset),
    .lock            (lock),
    .ref_lost        (ref_lost),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .band            (band),
    .code            (code),
    .d_sign          (d_sign),
    .d_mag           (d_mag),
    .trim_difference (trim_difference)
  );

  // Carry the status from fb to pclk
  // Toggle handshake again, sending a fresh snapshot as soon as the last one
  // has been taken. The copy is cleared in power-down, when fb stops.
  assign status_send = {code, band, trim_difference, d_sign, d_mag, step, cal_fail, cal_done, ref_lost, lock};

  hualock_handshake #(.WIDTH(STATUS_WIDTH)) status_cross (
    .send_clock      (fb),
    .send_reset_n    (fb_reset_n),
    .send_clear      (1'b0),
    .start           (1'b1),
    .send_data       (status_send),
    .idle            (status_idle),
    .receive_clock   (pclk),
    .receive_reset_n (presetn),
    .receive_clear   (!bias_en),
    .receive_data    (status_pclk),
    .received        (status_received)
  );

  assign {pclk_code, pclk_band, pclk_trim_difference, pclk_d_sign, pclk_d_mag, pclk_step, pclk_cal_fail, pclk_cal_done,
          pclk_ref_lost, pclk_lock} = status_pclk;

endmodule

