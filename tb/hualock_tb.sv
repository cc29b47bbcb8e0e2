// Gain-control logic testbench

`timescale 1ns/1ps

module hualock_tb;

  localparam real REF_PERIOD  = 16.0;
  localparam real PCLK_PERIOD = 9.7;
  localparam real NEVER       = 1.0e12;
  localparam real WINDOW_NS   = 8 * REF_PERIOD;
  localparam real WATCHDOG    = 5.0e6;
  localparam real MAX_SLEEP   = 20.0;
  localparam real TEST_TAU    = 55.0;

  localparam logic [3:0] CTRL     = 4'h0;
  localparam logic [3:0] STATUS   = 4'h1;
  localparam logic [3:0] BAND     = 4'h2;
  localparam logic [3:0] TRIM     = 4'h3;
  localparam logic [3:0] RULE0    = 4'h4;
  localparam logic [3:0] PHASE    = 4'h8;
  localparam logic [3:0] COUNT    = 4'h9;
  localparam logic [3:0] TRIMDIFF = 4'hA;

  // Logic under test
  logic       fb_engine   = 1'b0;
  logic       fb_osc      = 1'b0;
  bit         fb_from_osc = 1'b0;
  wire        fb          = fb_from_osc ? fb_osc : fb_engine;
  logic       ckosc       = 1'b0;
  logic       ref_clock   = 1'b0;
  logic       early;
  logic       late;
  logic       miss;
  logic       pclk        = 1'b0;
  logic       presetn     = 1'b0;
  logic       psel        = 1'b0;
  logic       penable     = 1'b0;
  logic       pwrite      = 1'b0;
  logic [3:0] paddr       = 4'h0;
  logic [7:0] pwdata      = 8'h00;
  logic [7:0] prdata;
  logic       bias_en;
  logic [3:0] divider;
  logic [1:0] step;
  logic       hold;
  logic       pfd_clear;
  logic       test;
  logic       preset;
  logic       lock;
  logic [2:0] band;
  logic [4:0] code;

  hualock_logic dut (
    .fb        (fb),
    .ckosc     (ckosc),
    .\ref      (ref_clock),
    .early     (early),
    .late      (late),
    .miss      (miss),
    .pclk      (pclk),
    .presetn   (presetn),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .bias_en   (bias_en),
    .divider   (divider),
    .step      (step),
    .hold      (hold),
    .pfd_clear (pfd_clear),
    .test      (test),
    .preset    (preset),
    .lock      (lock),
    .band      (band),
    .code      (code)
  );

  // Internal status, watched every cycle
  wire       ref_lost = dut.core.ref_lost;
  wire       cal_done = dut.core.cal_done;
  wire       cal_fail = dut.core.cal_fail;
  wire       d_sign   = dut.core.d_sign;
  wire [2:0] d_mag    = dut.core.d_mag;

  // Trim constants of the logic
  real trim_k;
  int  trim_fixed_code;
  int  trim_coarse_limit;

  initial begin
    trim_k            = real'(dut.core.sequencer.TRIM_K_SIXTEENTHS) / 16.0;
    trim_fixed_code   = dut.core.sequencer.TRIM_FIXED_CODE;
    trim_coarse_limit = dut.core.sequencer.TRIM_COARSE_LIMIT;
  end

  // Clock settings
  real fb_period     = REF_PERIOD;
  real fb_shift      = 0.0;
  real fb_offset     = 0.0;
  real ref_rise_at   = 5.0;
  real ref_fall_at   = 13.0;
  real fb_rise_at    = 5.0;
  real fb_fall_at    = 13.0;
  real ref_last_fall = 0.0;
  bit  ref_stop      = 1'b0;
  bit  bench_done    = 1'b0;
  bit  ref_stopped   = 1'b0;
  int  ref_falls     = 0;

  // Generate the reference and the free fb from absolute edge times
  // The edge times are read again after every wake-up, so a case can move a
  // future edge while the generator waits. Long waits are cut into steps of
  // MAX_SLEEP for the same reason.
  initial begin : clock_engine
    real    next_at;
    real    fire_limit;
    longint wait_ps;
    while (!bench_done) begin
      next_at = (ref_rise_at < ref_fall_at) ? ref_rise_at : ref_fall_at;
      if (fb_rise_at < next_at) next_at = fb_rise_at;
      if (fb_fall_at < next_at) next_at = fb_fall_at;

      // Fire every edge that rounds to this picosecond
      wait_ps = longint'((next_at - $realtime) * 1000.0);
      if (wait_ps > longint'(MAX_SLEEP * 1000.0)) begin
        #(MAX_SLEEP);
        continue;
      end
      /* verilator lint_off ZERODLY */
      if (wait_ps > 0) #(wait_ps * 1ps);
      /* verilator lint_on ZERODLY */
      fire_limit = next_at + 0.0005;

      if (ref_rise_at <= fire_limit) begin
        ref_clock   = 1'b1;
        ref_rise_at = ref_rise_at + REF_PERIOD;
      end
      if (ref_fall_at <= fire_limit) begin
        ref_clock     = 1'b0;
        ref_last_fall = ref_fall_at;
        ref_falls++;
        if (ref_stop) begin
          ref_rise_at = NEVER;
          ref_fall_at = NEVER;
          ref_stopped = 1'b1;
        end else begin
          ref_fall_at = ref_fall_at + REF_PERIOD;
        end
      end
      if (fb_rise_at <= fire_limit) begin
        fb_engine  = 1'b1;
        fb_fall_at = fb_rise_at + fb_period / 2.0;
        fb_rise_at = fb_rise_at + fb_period + fb_shift;
        fb_shift   = 0.0;
      end
      if (fb_fall_at <= fire_limit) begin
        fb_engine  = 1'b0;
        fb_fall_at = NEVER;
      end
    end
  end

  // Register bus clock
  initial begin : bus_clock
    while (!bench_done) begin
      #(PCLK_PERIOD / 2.0);
      pclk = !pclk;
    end
  end

  // Oscillator model
  // Each band has a frequency at VP. The test current adds a step in
  // proportion to the code, which settles with the time constant of Rp C1,
  // and fb divides the oscillator by the ratio on the divider outputs.
  real band_mhz [8];
  real osc_scale         = 1.0;
  real test_mhz_per_code = 5.8;
  real test_step_mhz     = 0.0;
  bit  osc_on            = 1'b0;
  int  osc_count         = 0;

  initial for (int k = 0; k < 8; k++) band_mhz[k] = 300.0 * (1.14 ** k);

  function automatic int divider_ratio();
    if (divider[0]) return 4 + int'(divider[2:1]);
    return 8 + int'(divider[3:1]);
  endfunction

  initial begin : oscillator
    real    frequency;
    real    settled;
    longint half_ps;
    int     ratio;
    while (!bench_done) begin
      if (!osc_on) begin
        #(MAX_SLEEP);
        continue;
      end
      settled   = test ? test_mhz_per_code * real'(code) : 0.0;
      frequency = band_mhz[band] * osc_scale + test_step_mhz;
      half_ps   = longint'(500000.0 / frequency);
      /* verilator lint_off ZERODLY */
      #(half_ps * 1ps);
      /* verilator lint_on ZERODLY */
      test_step_mhz = test_step_mhz + (settled - test_step_mhz) * (1.0 - $exp(-real'(half_ps) / 1000.0 / TEST_TAU));
      ckosc = !ckosc;
      if (ckosc) begin
        ratio     = divider_ratio();
        osc_count = (osc_count + 1 >= ratio) ? 0 : osc_count + 1;
        fb_osc    = (osc_count < ratio / 2);
      end
    end
  end

  // Phase detector model
  // Tri-state detector with a 200 ps reset delay. The window flags sample up
  // and dn 1 ns after their own edges, and miss samples dn at fb while locked.
  logic up          = 1'b0;
  logic dn          = 1'b0;
  logic early_model = 1'b0;
  logic late_model  = 1'b0;
  logic miss_model  = 1'b0;
  logic early_force = 1'b0;
  logic late_force  = 1'b0;
  logic miss_force  = 1'b0;
  bit   pfd_on      = 1'b1;
  bit   miss_on     = 1'b1;
  wire  pfd_reset   = up & dn;

  always @(posedge ref_clock) up <= 1'b1;
  always @(posedge fb)        dn <= 1'b1;

  always @(posedge pfd_reset) begin
    #0.2;
    up <= 1'b0;
    dn <= 1'b0;
  end

  always @(posedge ref_clock) begin
    #1.0;
    early_model <= up;
  end

  always @(posedge fb) begin
    #1.0;
    late_model <= dn;
  end

  always @(posedge fb) miss_model <= lock & dn;

  assign early = pfd_on ? early_model : early_force;
  assign late  = pfd_on ? late_model  : late_force;
  assign miss  = (pfd_on && miss_on) ? miss_model : miss_force;

  // Watchdog
  // The run ends when the clocks stop, which keeps the verdict on the last line.
  initial begin
    while (!bench_done && $realtime < WATCHDOG) #1000.0;
    if (!bench_done) begin
      $display("watchdog expired at %0.1f ns", $realtime);
      $display("BENCH FAIL");
      bench_done = 1'b1;
    end
  end

  // Checks
  int failures = 0;

  task automatic expect_true(input bit condition, input string message);
    if (!condition) begin
      failures++;
      if (failures <= 50)
        $display("  FAIL at %0.1f ns: %s (step %0d hold %0d lock %0d ref_lost %0d d %0d early %0d late %0d miss %0d)",
                 $realtime, message, step, hold, lock, ref_lost, d_value(), early, late, miss);
    end
  endtask

  function automatic string verdict(input int mark);
    return (failures == mark) ? "PASS" : "FAIL";
  endfunction

  function automatic logic [1:0] rule_step(input logic [2:0] magnitude);
    if (magnitude == 3'd0) return 2'd0;
    if (magnitude == 3'd1) return 2'd2;
    return 2'd3;
  endfunction

  function automatic int d_value();
    return d_sign ? -int'(d_mag) : int'(d_mag);
  endfunction

  // Sample just after the next fb edge
  task automatic tick();
    @(posedge fb);
    #0.1;
  endtask

  task automatic check_reset_values(input string where, input bit powered);
    expect_true(!$isunknown({bias_en, divider, step, hold, test, preset, lock, band, code, prdata}),
                {"outputs known ", where});
    expect_true(!$isunknown({ref_lost, cal_done, cal_fail, d_sign, d_mag}), {"status known ", where});
    expect_true(bias_en == powered, {"bias_en ", where});
    expect_true(divider == 4'b0010, {"divider at N = 9 ", where});
    expect_true(step == 2'd0,  {"step 0 ", where});
    expect_true(hold,          {"hold high ", where});
    expect_true(!test,         {"test low ", where});
    expect_true(preset,        {"preset high ", where});
    expect_true(!lock,         {"lock low ", where});
    expect_true(!ref_lost,     {"ref_lost low ", where});
    expect_true(!cal_done && !cal_fail, {"cal_done and cal_fail low ", where});
    expect_true(band == 3'd4,  {"band 4 ", where});
    expect_true(code == 5'd16, {"code 16 ", where});
    expect_true(!d_sign && d_mag == 3'd0, {"d 0 ", where});
  endtask

  // Register bus transfers
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    #1.0;
    psel    = 1'b1;
    pwrite  = 1'b1;
    penable = 1'b0;
    paddr   = address;
    pwdata  = data;
    @(posedge pclk);
    #1.0;
    penable = 1'b1;
    @(posedge pclk);
    #1.0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    @(posedge pclk);
    #1.0;
    psel    = 1'b1;
    pwrite  = 1'b0;
    penable = 1'b0;
    paddr   = address;
    @(posedge pclk);
    #1.0;
    penable = 1'b1;
    #(PCLK_PERIOD / 2.0);
    data = prdata;
    @(posedge pclk);
    #1.0;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  function automatic logic [7:0] control(input int mode, input int nsel, input bit restart);
    return {3'b000, restart, 2'(nsel), 2'(mode)};
  endfunction

  // Override band and code through the registers
  task automatic write_presets(input logic [2:0] band_value, input logic [4:0] code_value);
    apb_write(BAND, {1'b1, 4'b0000, band_value});
    apb_write(TRIM, {1'b1, 2'b00, code_value});
  endtask

  // Place the next fb edge at an offset from the reference
  // Call just after an fb edge. The fb cycle in progress is stretched or cut
  // to between 10 and 26 ns.
  task automatic align_fb(input real offset);
    real target;
    fb_period = REF_PERIOD;
    fb_shift  = 0.0;
    target    = ref_rise_at + offset;
    while (target < $realtime + 10.0) target = target + REF_PERIOD;
    fb_rise_at = target;
    fb_offset  = offset;
    tick();
  endtask

  // Move fb against the reference from the next edge
  task automatic shift_fb(input real offset);
    fb_shift  = offset - fb_offset;
    fb_offset = offset;
    tick();
    tick();
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      tick();
      cycles++;
    end
  endtask

  task automatic wait_windows(input int count);
    int seen = 0;
    while (seen < count) begin
      tick();
      if (dut.core.window_end) seen++;
    end
  endtask

  // Run one frequency offset
  task automatic frequency_case(input real ratio, input string name,
                                input int low, input int high);
    int mark;
    int windows;
    int histogram [-7:7];
    logic [2:0] magnitude_last;
    bit lock_seen;
    bit fresh;
    string counts;

    for (int k = -7; k <= 7; k++) histogram[k] = 0;

    // Check d and the table with the window flags held low
    mark           = failures;
    pfd_on         = 1'b0;
    fb_period      = REF_PERIOD / ratio;
    wait_windows(2);
    windows        = 0;
    fresh          = 1'b0;
    magnitude_last = d_mag;
    while (windows < 100) begin
      tick();
      expect_true(step == rule_step(magnitude_last),
                  $sformatf("%s: step %0d for |d| %0d", name, step, magnitude_last));
      expect_true(!ref_lost && !hold, {name, ": no hold"});
      if (fresh) begin
        histogram[d_value()]++;
        expect_true(d_value() >= low && d_value() <= high,
                    $sformatf("%s: d = %0d outside %0d to %0d", name, d_value(), low, high));
        windows++;
      end
      fresh          = dut.core.window_end;
      magnitude_last = d_mag;
    end
    counts = "";
    for (int k = low; k <= high; k++) begin
      counts = {counts, $sformatf(" %s:%0d", (k > 0) ? $sformatf("+%0d", k) : $sformatf("%0d", k), histogram[k])};
      expect_true(histogram[k] > 0, $sformatf("%s: d = %0d never seen", name, k));
    end
    $display("case b: fb %s, window flags low, d over 100 windows%s, step follows the table: %s",
             name, counts, verdict(mark));

    // Check that the phase detector keeps lock away
    mark      = failures;
    pfd_on    = 1'b1;
    lock_seen = 1'b0;
    wait_windows(2);
    windows        = 0;
    magnitude_last = d_mag;
    while (windows < 100) begin
      tick();
      if (lock) lock_seen = 1'b1;
      expect_true(step >= rule_step(magnitude_last), $sformatf("%s: step %0d below the table for |d| %0d", name, step, magnitude_last));
      magnitude_last = d_mag;
      if (dut.core.window_end) windows++;
    end
    expect_true(!lock_seen, {name, ": lock asserted"});
    $display("case b: fb %s, phase detector on, 100 windows without lock, step at least the table: %s",
             name, verdict(mark));
  endtask

  // Count random resolutions in the synchroniser model
  function automatic int resolutions();
    return int'(dut.core.ref_sync.random_count + dut.core.flag_sync.random_count);
  endfunction

  // Stop the reference in lock and bring it back
  task automatic dropout_case(input bit use_miss, input string name);
    int  mark;
    int  cycles;
    int  edges;
    int  falls_base;
    real missing_at;
    real aligned_at;
    logic [1:0] held_step;
    logic [2:0] held_band;
    logic [4:0] held_code;
    int  hold_edges;
    int  release_edges;

    mark      = failures;
    pfd_on    = 1'b1;
    miss_on   = use_miss;
    fb_period = REF_PERIOD;
    align_fb(0.0);
    wait_lock(80, cycles);
    expect_true(lock, {name, ": lock before the dropout"});

    // Stop after the next falling edge
    ref_stopped = 1'b0;
    ref_stop    = 1'b1;
    while (!ref_stopped) tick();
    missing_at = ref_last_fall + REF_PERIOD;
    edges      = 0;
    while (!hold && edges < 10) begin
      tick();
      if ($realtime > missing_at) edges++;
    end
    hold_edges = edges;
    expect_true(hold && edges <= 4, $sformatf("%s: hold %0d fb edges after the first missing edge", name, edges));
    expect_true(ref_lost && !lock, {name, ": ref_lost and lock cleared with hold"});

    // Hold the codes while the registers move
    held_step = step;
    held_band = band;
    held_code = code;
    write_presets(3'd2, 5'd9);
    while ($realtime < missing_at + 2000.0) begin
      tick();
      expect_true(hold && ref_lost && !lock, {name, ": held during the dropout"});
      if ($realtime > missing_at + 100.0) expect_true(pfd_clear, {name, ": PFD cleared during the dropout"});
      expect_true(step == held_step && band == held_band && code == held_code,
                  {name, ": step and codes frozen"});
    end

    // Return 5 ns ahead of fb
    ref_rise_at = fb_rise_at - 5.0;
    ref_fall_at = ref_rise_at + REF_PERIOD / 2.0;
    ref_stop    = 1'b0;
    fb_offset   = 5.0;
    falls_base  = ref_falls;
    while (ref_falls < falls_base + 2) begin
      tick();
      expect_true(ref_lost && hold, {name, ": released before the second reference edge"});
    end
    edges = 1;
    while (ref_lost && edges < 10) begin
      tick();
      edges++;
    end
    release_edges = edges;
    expect_true(!ref_lost && !hold && edges <= 4,
                $sformatf("%s: released %0d fb edges after the second reference edge", name, edges));

    // Release the PFD on the second falling reference edge that follows
    expect_true(pfd_clear, {name, ": PFD still cleared at the fb edge of the release"});
    @(negedge ref_clock);
    #0.1;
    expect_true(pfd_clear, {name, ": PFD cleared over the first falling reference edge"});
    @(negedge ref_clock);
    #0.1;
    expect_true(!pfd_clear, {name, ": PFD released on the second falling reference edge"});
    tick();
    expect_true(band == 3'd2 && code == 5'd9, {name, ": codes follow the registers after release"});

    // Acquire at the phase step
    for (int k = 0; k < 20; k++) begin
      tick();
      expect_true(!lock, {name, ": no lock while fb is 5 ns late"});
      if (k >= 4) expect_true(step == 2'd3, {name, ": phase step while fb is 5 ns late"});
    end

    // Realign and relock
    aligned_at = $realtime;
    shift_fb(0.0);
    cycles = 0;
    while (!lock && cycles < 100) begin
      tick();
      cycles++;
    end
    expect_true(lock, {name, ": lock after realignment"});
    expect_true($realtime - aligned_at >= 2 * WINDOW_NS,
                $sformatf("%s: lock %0.1f ns after realignment, under two windows", name, $realtime - aligned_at));
    $display("case d: %s, hold %0d fb edges after the first missing reference edge (limit 4), codes frozen for 2 us, released %0d fb edges after the second returning edge (limit 4), relock %0.1f ns after realignment: %s",
             name, hold_edges, release_edges, $realtime - aligned_at, verdict(mark));
    write_presets(3'd5, 5'd20);
    miss_on = 1'b1;
  endtask

  // Calibration runs
  // Every count window is logged, and a case may stop the reference for a
  // while, five reference cycles into a chosen window.
  int         windows_opened = 0;
  int         windows_closed = 0;
  int         dropout_window = 0;
  real        dropout_ns     = 0.0;
  real        window_open_at  [16];
  real        window_close_at [16];
  logic [4:0] fine_code_seen = 5'd0;
  bit         ideal_loop     = 1'b0;

  always @(posedge dut.core.count_window) begin
    if (windows_opened < 16) window_open_at[windows_opened] = $realtime;
    windows_opened++;
    if (windows_opened == dropout_window) begin
      #(5 * REF_PERIOD);
      drop_reference(dropout_ns);
    end
  end

  always @(negedge dut.core.count_window) begin
    if (windows_closed < 16) window_close_at[windows_closed] = $realtime;
    windows_closed++;
  end

  always @(negedge test) fine_code_seen = code;

  // Stop the reference after its next falling edge, for a given time
  task automatic drop_reference(input real duration);
    ref_stopped = 1'b0;
    ref_stop    = 1'b1;
    wait (ref_stopped);
    ref_stop    = 1'b0;
    ref_rise_at = ref_last_fall + REF_PERIOD / 2.0 + duration;
    ref_fall_at = ref_rise_at + REF_PERIOD / 2.0;
  endtask

  // Close the loop ideally
  // Once preset falls, fb comes from the free generator aligned to the
  // reference, as if the loop had locked at once. When preset rises again,
  // fb returns to the oscillator model.
  task automatic hand_over();
    wait (!fb_osc);
    fb_period   = REF_PERIOD;
    fb_shift    = 0.0;
    fb_offset   = 0.0;
    fb_rise_at  = ref_rise_at;
    while (fb_rise_at < $realtime + 10.0) fb_rise_at = fb_rise_at + REF_PERIOD;
    fb_from_osc = 1'b0;
  endtask

  task automatic take_back();
    fb_rise_at = NEVER;
    wait (!fb_engine);
    wait (!fb_osc);
    fb_from_osc = 1'b1;
  endtask

  always @(negedge preset) if (ideal_loop && fb_from_osc) hand_over();
  always @(posedge preset) if (ideal_loop && !fb_from_osc) take_back();

  // Reset with the oscillator model driving fb
  task automatic power_up(input real phase);
    presetn       = 1'b0;
    osc_on        = 1'b1;
    fb_rise_at    = NEVER;
    wait (!fb_engine);
    fb_from_osc   = 1'b1;
    pfd_on        = 1'b1;
    miss_on       = 1'b1;
    test_step_mhz = 0.0;
    /* verilator lint_off ZERODLY */
    #(40.0 + phase);
    /* verilator lint_on ZERODLY */
    windows_opened = 0;
    windows_closed = 0;
    @(negedge pclk);
    presetn = 1'b1;
  endtask

  // Cold start until acquisition begins
  task automatic cold_start(input int nsel, input logic [7:0] band_register, input logic [7:0] trim_register,
                            input real phase, output bit acquired, output real released_at);
    power_up(phase);
    released_at = $realtime;
    if (nsel != 3)               apb_write(CTRL, control(0, nsel, 1'b0));
    if (band_register != 8'h04) apb_write(BAND, band_register);
    if (trim_register != 8'h10) apb_write(TRIM, trim_register);
    while (preset && $realtime - released_at < 12000.0) tick();
    acquired = !preset;
  endtask

  // Counts of the oscillator model over 16 reference cycles at VP
  function automatic real model_count(input int band_index);
    return band_mhz[band_index] * osc_scale * 16.0 * REF_PERIOD / 1000.0;
  endfunction

  // Judge a kept band
  // It must count at most 16 N - 2, the next band more, each within the two
  // counts that the synchronisers at both ends of a window can add or lose.
  function automatic bit band_fits(input int kept, input int ratio);
    real limit;
    limit = 16.0 * ratio - 2.0;
    if (model_count(kept) > limit + 2.0) return 1'b0;
    if (kept < 7 && model_count(kept + 1) < limit - 1.0) return 1'b0;
    return 1'b1;
  endfunction

  // Code that the trim should find with the model's test step
  function automatic real ideal_code(input int ratio);
    return trim_k * ratio / (real'(trim_fixed_code) * 64.0 * REF_PERIOD / 1000.0 * test_mhz_per_code);
  endfunction

  function automatic real step_for_code(input real wanted, input int ratio);
    return trim_k * ratio / (real'(trim_fixed_code) * 64.0 * REF_PERIOD / 1000.0 * wanted);
  endfunction

  // Judge a trimmed code
  // Rounding adds half a code, and two counts of the difference add their share.
  function automatic bit code_fits(input int found, input int ratio, input real difference);
    real ideal;
    real allowed;
    ideal   = ideal_code(ratio);
    allowed = 0.5 + ideal * 2.0 / difference;
    return (found >= ideal - allowed) && (found <= ideal + allowed);
  endfunction

  function automatic real cycles_between(input real from, input real to);
    return (to - from) / REF_PERIOD;
  endfunction

  int preset_rises = 0;
  always @(posedge preset) preset_rises++;

  // Case g: register map
  task automatic registers_case();
    int         mark;
    int         cycles;
    int         rises;
    logic [7:0] value;
    logic [7:0] reset_values [16];
    logic [7:0] written [16];

    mark = failures;
    reset_values = '{8'h0C, 8'h00, 8'h04, 8'h10, 8'hF8, 8'hFF, 8'hF8, 8'hFF, 8'h03, 8'h00, 8'h00,
                     8'h00, 8'h00, 8'h00, 8'h00, 8'h00};
    written      = '{8'h06, 8'h00, 8'h83, 8'h9B, 8'h1B, 8'hE4, 8'h5A, 8'hA5, 8'h02, 8'h00, 8'h00,
                     8'h00, 8'h00, 8'h00, 8'h00, 8'h00};

    // Read the reset values with fb stopped
    fb_rise_at = NEVER;
    wait (!fb_engine);
    presetn = 1'b0;
    #50.0;
    @(negedge pclk);
    presetn = 1'b1;
    for (int address = 0; address < 16; address++) begin
      apb_read(4'(address), value);
      expect_true(value == reset_values[address],
                  $sformatf("register 0x%0h reads 0x%02h after reset, not 0x%02h", address, value, reset_values[address]));
    end

    // Write every address and read it back
    for (int address = 0; address < 16; address++)
      apb_write(4'(address), (address == 1 || address >= 9) ? 8'hFF : written[address]);
    for (int address = 0; address < 16; address++) begin
      apb_read(4'(address), value);
      expect_true(value == written[address],
                  $sformatf("register 0x%0h reads 0x%02h after a write, not 0x%02h", address, value, written[address]));
    end

    // Start fb and check the set in the fb domain
    align_fb(0.0);
    wait_config();
    expect_true(dut.core.mode == 2'd2 && dut.core.nsel == 2'd1 && dut.core.band_override &&
                dut.core.band_value == 3'd3 && dut.core.trim_override && dut.core.code_value == 5'd27 &&
                dut.core.rules == 32'hA55A_E41B && dut.core.phase_step == 2'd2,
                "the fb domain holds every written register");
    wait_lock(200, cycles);
    repeat (10) tick();
    expect_true(lock && band == 3'd3 && code == 5'd27 && step == 2'd3 && divider == 4'b0111,
                "lock in fixed high gain at band 3, code 27 and N = 7");

    // Read the status
    apb_read(STATUS, value);
    expect_true(value == 8'h35, $sformatf("STATUS reads 0x%02h in lock at step 3, not 0x35", value));
    apb_read(COUNT, value);
    expect_true(value == 8'h00, $sformatf("COUNT reads 0x%02h at d = 0", value));
    apb_read(TRIMDIFF, value);
    expect_true(value == 8'h00, $sformatf("TRIMDIFF reads 0x%02h without a trim", value));
    fb_period = REF_PERIOD / 1.2;
    wait_windows(3);
    apb_read(COUNT, value);
    expect_true(value == 8'h01 || value == 8'h02, $sformatf("COUNT reads 0x%02h with fb 20%% fast, not +1 or +2", value));

    // Restart
    align_fb(0.0);
    wait_lock(200, cycles);
    rises = preset_rises;
    apb_write(CTRL, control(2, 1, 1'b1));
    apb_read(CTRL, value);
    expect_true(value == 8'h16, $sformatf("CTRL reads 0x%02h just after a restart, not 0x16", value));
    repeat (10) tick();
    apb_read(CTRL, value);
    expect_true(value == 8'h06, $sformatf("CTRL reads 0x%02h once the restart is taken, not 0x06", value));
    expect_true(preset_rises == rises + 1, "restart repeats the cold start once");
    wait_lock(200, cycles);
    expect_true(lock, "lock after the restart");
    $display("case g: every register reads its reset value, takes a write and reads it back, read-only addresses ignore writes, the fb domain holds the written set, STATUS and COUNT follow the logic, restart reads 1 until taken and repeats the cold start: %s",
             verdict(mark));
  endtask

  // Calibration cases
  task automatic calibration_cases();
    int         mark;
    int         cycles;
    int         ratio;
    int         fine_expected;
    int         band_ref;
    int         code_ref;
    int         windows_ref;
    int         rises;
    bit         acquired;
    real        released_at;
    real        started_at;
    real        acquired_at;
    real        failed_at;
    real        coarse;
    real        difference;
    string      kept;
    logic [7:0] value;
    logic [7:0] reported;

    // Case h: cold start at every ratio with the loop closed ideally
    osc_scale         = 1.0;
    test_mhz_per_code = step_for_code(20.0, 9);
    ideal_loop        = 1'b1;
    for (int nsel = 3; nsel >= 0; nsel--) begin
      mark  = failures;
      ratio = 6 + nsel;
      cold_start(nsel, 8'h04, 8'h10, 0.0, acquired, released_at);
      acquired_at = $realtime;
      coarse      = 64.0 * REF_PERIOD / 1000.0 * real'(trim_fixed_code) * test_mhz_per_code;
      fine_expected = (coarse >= trim_coarse_limit) ? trim_fixed_code / 2 : trim_fixed_code;
      difference  = 64.0 * REF_PERIOD / 1000.0 * real'(fine_expected) * test_mhz_per_code;
      expect_true(acquired, $sformatf("N = %0d: acquisition", ratio));
      expect_true(divider_ratio() == ratio, $sformatf("N = %0d: divider set to %0d", ratio, divider_ratio()));
      expect_true(band_fits(int'(band), ratio), $sformatf("N = %0d: band %0d", ratio, band));
      expect_true(int'(fine_code_seen) == fine_expected, $sformatf("N = %0d: fine code %0d", ratio, fine_code_seen));
      expect_true(code_fits(int'(code), ratio, difference), $sformatf("N = %0d: code %0d against %0.2f", ratio, code, ideal_code(ratio)));
      expect_true(windows_opened == 6, $sformatf("N = %0d: %0d count windows", ratio, windows_opened));
      expect_true(cal_done && !cal_fail, $sformatf("N = %0d: cal_done", ratio));
      wait_lock(400, cycles);
      expect_true(lock, $sformatf("N = %0d: lock", ratio));
      repeat (10) tick();
      apb_read(TRIMDIFF, reported);
      expect_true(reported >= difference - 3.0 - 0.02 * difference && reported <= difference + 3.0 + 0.02 * difference,
                  $sformatf("N = %0d: TRIMDIFF %0d against %0.1f", ratio, reported, difference));
      apb_read(STATUS, value);
      expect_true(value == 8'h05, $sformatf("N = %0d: STATUS 0x%02h in lock", ratio, value));
      $display("case h: N = %0d, band %0d (counts %0.1f and %0.1f against %0d), fine code %0d, difference %0d, code %0d against %0.2f, lock %0.2f us after reset: %s",
               ratio, band, model_count(int'(band)), (band < 3'd7) ? model_count(int'(band) + 1) : 0.0, 16 * ratio - 2,
               fine_code_seen, reported, code, ideal_code(ratio), ($realtime - released_at) / 1000.0, verdict(mark));
      if (ratio == 9)
        $display("case h: N = 9 in reference cycles, settle and first step %0.1f, search steps %0.1f and %0.1f, held count %0.1f, coarse count %0.1f, fine count %0.1f, divide and acquisition start %0.1f, acquisition to lock %0.1f",
                 cycles_between(released_at, window_close_at[0]), cycles_between(window_close_at[0], window_close_at[1]),
                 cycles_between(window_close_at[1], window_close_at[2]), cycles_between(window_close_at[2], window_close_at[3]),
                 cycles_between(window_close_at[3], window_close_at[4]), cycles_between(window_close_at[4], window_close_at[5]),
                 cycles_between(window_close_at[5], acquired_at), cycles_between(acquired_at, $realtime));
    end
    ideal_loop = 1'b0;

    // Case h: oscillator swept across a band edge in 0.5% steps
    mark = failures;
    kept = "";
    for (int k = 0; k < 13; k++) begin
      osc_scale = 0.93 + 0.005 * k;
      cold_start(3, 8'h04, 8'h90, 1.37 * k, acquired, released_at);
      expect_true(acquired && band_fits(int'(band), 9), $sformatf("scale %0.3f: band %0d", osc_scale, band));
      kept = {kept, $sformatf(" %0d", band)};
    end
    $display("case h: N = 9, oscillator from 0.930 to 0.990 of nominal in 0.5%% steps, kept bands%s, each at or below the target and the next above it: %s",
             kept, verdict(mark));
    osc_scale = 1.0;

    // Case i: trim across the code range
    // A spoiled window is repeated without a flag, so every run must also
    // open exactly the three trim windows.
    for (int wanted = 8; wanted <= 28; wanted += 4) begin
      int lowest;
      int highest;
      mark    = failures;
      lowest  = 31;
      highest = 0;
      test_mhz_per_code = step_for_code(real'(wanted), 9);
      coarse = 64.0 * REF_PERIOD / 1000.0 * real'(trim_fixed_code) * test_mhz_per_code;
      for (int phase = 0; phase < 20; phase++) begin
        cold_start(3, 8'h84, 8'h10, 5.3 * phase, acquired, released_at);
        difference = 64.0 * REF_PERIOD / 1000.0 * real'(fine_code_seen) * test_mhz_per_code;
        expect_true(acquired, $sformatf("code %0d, phase %0d: acquisition", wanted, phase));
        expect_true(windows_opened == 3, $sformatf("code %0d, phase %0d: %0d count windows", wanted, phase, windows_opened));
        if (coarse >= trim_coarse_limit + 8.0)
          expect_true(int'(fine_code_seen) == trim_fixed_code / 2,
                      $sformatf("code %0d, phase %0d: half code for the fine pair", wanted, phase));
        if (coarse <= trim_coarse_limit - 8.0)
          expect_true(int'(fine_code_seen) == trim_fixed_code,
                      $sformatf("code %0d, phase %0d: fixed code for the fine pair", wanted, phase));
        expect_true(code_fits(int'(code), 9, difference), $sformatf("code %0d, phase %0d: found %0d", wanted, phase, code));
        expect_true(!cal_fail, $sformatf("code %0d, phase %0d: no cal_fail", wanted, phase));
        if (int'(code) < lowest)  lowest  = int'(code);
        if (int'(code) > highest) highest = int'(code);
      end
      $display("case i: ideal code %0.2f, four coarse differences %0.1f, fine code %0d, difference %0.1f, codes %0d to %0d over 20 start phases with three count windows each: %s",
               ideal_code(9), coarse, fine_code_seen, difference, lowest, highest, verdict(mark));
    end

    // Case j: reference dropouts inside each count window
    test_mhz_per_code = step_for_code(20.0, 9);
    cold_start(3, 8'h04, 8'h10, 0.0, acquired, released_at);
    band_ref    = int'(band);
    code_ref    = int'(code);
    windows_ref = windows_opened;
    for (int window = 1; window <= 6; window++) begin
      for (int length = 0; length < 2; length++) begin
        mark           = failures;
        dropout_window = window;
        dropout_ns     = (length == 0) ? 100.0 : 2000.0;
        cold_start(3, 8'h04, 8'h10, 0.0, acquired, released_at);
        expect_true(acquired && int'(band) == band_ref && int'(code) == code_ref,
                    $sformatf("dropout in window %0d: band %0d code %0d", window, band, code));
        expect_true(windows_opened == windows_ref + 1, $sformatf("dropout in window %0d: %0d windows", window, windows_opened));
        $display("case j: %0.1f us dropout in count window %0d, window repeated, band %0d and code %0d as undisturbed: %s",
                 dropout_ns / 1000.0, window, band, code, verdict(mark));
      end
    end
    dropout_window = 0;

    // Case k: calibration that cannot succeed
    for (int variant = 0; variant < 6; variant++) begin
      string name;
      int    nsel;
      bit    fails;
      mark = failures;
      case (variant)
        0: begin name = "band 0 25% above the N = 6 target";   nsel = 0; osc_scale = 1.25 * 375.0 / band_mhz[0]; fails = 1'b1; end
        1: begin name = "band 0 5% above the N = 6 target";    nsel = 0; osc_scale = 1.05 * 375.0 / band_mhz[0]; fails = 1'b1; end
        2: begin name = "band 0 5% below the N = 6 target";    nsel = 0; osc_scale = 0.95 * 375.0 / band_mhz[0]; fails = 1'b0; end
        3: begin name = "band 7 25% below the N = 9 target";   nsel = 3; osc_scale = 0.75 * 562.5 / band_mhz[7]; fails = 1'b1; end
        4: begin name = "band 7 17% below the N = 9 target";   nsel = 3; osc_scale = 0.83 * 562.5 / band_mhz[7]; fails = 1'b1; end
        default: begin name = "band 7 10% below the N = 9 target"; nsel = 3; osc_scale = 0.90 * 562.5 / band_mhz[7]; fails = 1'b0; end
      endcase
      power_up(0.0);
      released_at = $realtime;
      apb_write(CTRL, control(0, nsel, 1'b0));
      apb_write(TRIM, 8'h90);
      failed_at = 0.0;
      while ($realtime - released_at < 7000.0 && preset) begin
        tick();
        if (cal_fail && failed_at == 0.0) failed_at = $realtime;
      end
      if (fails) begin
        expect_true(failed_at > 0.0 && cal_fail && !cal_done && hold && preset,
                    {name, ": cal_fail within 7 us with cal_done low and the loop parked"});
        expect_true(windows_opened == ((variant < 3) ? 8 : 6), $sformatf("%s: %0d count windows", name, windows_opened));
        repeat (100) begin
          tick();
          expect_true(cal_fail && !cal_done && hold && preset, {name, ": parked after the second failure"});
        end
        apb_read(STATUS, value);
        expect_true(value == 8'h08, $sformatf("%s: STATUS 0x%02h", name, value));
        $display("case k: %s, cal_fail %0.2f us after reset, repeated once, parked with cal_done low: %s",
                 name, (failed_at - released_at) / 1000.0, verdict(mark));
      end else begin
        expect_true(!preset && failed_at == 0.0 && cal_done && band == ((variant < 3) ? 3'd0 : 3'd7),
                    {name, ": band kept without cal_fail"});
        $display("case k: %s, band %0d kept without cal_fail: %s", name, band, verdict(mark));
      end
    end
    osc_scale = 1.0;

    // Case k: no lock within 2 us
    mark = failures;
    cold_start(3, 8'h04, 8'h10, 0.0, acquired, released_at);
    acquired_at = $realtime;
    failed_at   = 0.0;
    rises       = preset_rises;
    while (!cal_fail && $realtime - acquired_at < 3000.0) tick();
    failed_at = $realtime;
    expect_true(cal_fail && cycles_between(acquired_at, failed_at) >= 124.0 && cycles_between(acquired_at, failed_at) <= 128.0,
                $sformatf("no lock: cal_fail %0.1f reference cycles after acquisition began", cycles_between(acquired_at, failed_at)));
    repeat (4) tick();
    expect_true(preset && !cal_done && preset_rises == rises + 1, "no lock: cold start repeated");
    while ($realtime - failed_at < 9000.0) tick();
    expect_true(cal_fail && !cal_done && hold && preset && windows_opened == 12,
                $sformatf("no lock: parked after the second timeout with %0d count windows", windows_opened));
    $display("case k: no lock, cal_fail %0.1f reference cycles after acquisition began, cold start repeated once, then parked with hold high: %s",
             cycles_between(acquired_at, failed_at), verdict(mark));

    // Case l: restart and a change of N in lock
    mark       = failures;
    ideal_loop = 1'b1;
    cold_start(3, 8'h04, 8'h10, 0.0, acquired, released_at);
    wait_lock(400, cycles);
    band_ref = int'(band);
    rises    = preset_rises;
    windows_ref = windows_opened;
    apb_write(CTRL, control(0, 3, 1'b1));
    repeat (8) tick();
    expect_true(!lock && preset && !cal_done && preset_rises == rises + 1, "restart: cold start begun");
    started_at = $realtime;
    while (!lock && $realtime - started_at < 8000.0) tick();
    expect_true(lock && int'(band) == band_ref && windows_opened == windows_ref + 6, "restart: calibrated and locked again");
    apb_write(CTRL, control(0, 2, 1'b0));
    repeat (8) tick();
    expect_true(!lock && preset && divider == 4'b0000, "N = 8: cold start begun with the divider set");
    started_at = $realtime;
    while (!lock && $realtime - started_at < 8000.0) tick();
    expect_true(lock && band_fits(int'(band), 8) && windows_opened == windows_ref + 12, "N = 8: calibrated and locked");
    $display("case l: restart and a change to N = 8 each repeat the cold start and lock again, band %0d at N = 8: %s",
             band, verdict(mark));
    ideal_loop = 1'b0;
  endtask

  // Register sets sent to the fb domain since reset
  int config_transfers = 0;

  always @(posedge pclk or negedge presetn) begin
    if (!presetn)               config_transfers <= 0;
    else if (dut.config_start) config_transfers <= config_transfers + 1;
  end

  // Case m: both overrides cleared in power-down
  // The set held by the crossing at power-down carries the overrides, and the
  // receive side takes it at wake if the request was left toggled.
  task automatic wake_case(input bit odd, input bit short_off);
    int    mark;
    int    cycles;
    int    band_ref;
    int    code_ref;
    int    forced_band;
    int    forced_code;
    int    windows_ref;
    int    transfers;
    bit    acquired;
    real   released_at;
    real   woken_at;
    string when;

    mark              = failures;
    ideal_loop        = 1'b1;
    test_mhz_per_code = step_for_code(20.0, 9);
    cold_start(3, 8'h04, 8'h10, 0.0, acquired, released_at);
    wait_lock(400, cycles);
    band_ref    = int'(band);
    code_ref    = int'(code);
    forced_band = (band_ref > 0) ? band_ref - 1 : 1;
    forced_code = (code_ref <= 27) ? code_ref + 4 : code_ref - 4;

    // Lock on both overrides, with the chosen parity of transfers
    apb_write(BAND, {1'b1, 4'b0000, 3'(forced_band)});
    wait_config();
    apb_write(TRIM, {1'b1, 2'b00, 5'(forced_code)});
    wait_config();
    if (config_transfers % 2 != int'(odd)) begin
      apb_write(PHASE, 8'h03);
      wait_config();
    end
    repeat (20) tick();
    expect_true(lock && int'(band) == forced_band && int'(code) == forced_code,
                $sformatf("lock on the overrides, band %0d code %0d", band, code));

    // Clear both in power-down and wake
    // The short power-down variant clears them just ahead of a power-down that lasts one
    // write, with their sets still crossing.
    windows_ref = windows_opened;
    if (short_off) begin
      apb_write(BAND, 8'h04);
      apb_write(TRIM, 8'h10);
    end
    transfers = config_transfers;
    expect_true(dut.config_cross.request == 1'(transfers % 2), "request follows the count of transfers");
    apb_write(CTRL, control(3, 3, 1'b0));
    if (!short_off) begin
      apb_write(BAND, 8'h04);
      apb_write(TRIM, 8'h10);
    end
    apb_write(CTRL, control(0, 3, 1'b0));
    woken_at = $realtime;
    while (preset && $realtime - woken_at < 12000.0) tick();
    expect_true(!preset && windows_opened == windows_ref + 6,
                $sformatf("wake: band search and trim ran, %0d count windows", windows_opened - windows_ref));
    expect_true(int'(band) == band_ref && int'(code) == code_ref && cal_done && !cal_fail,
                $sformatf("wake: acquisition at band %0d code %0d", band, code));
    wait_lock(400, cycles);
    repeat (20) tick();
    expect_true(lock && int'(band) == band_ref && int'(code) == code_ref,
                $sformatf("wake: lock at band %0d code %0d", band, code));
    when = short_off ? "just ahead of a power-down of one write" : "in power-down";
    $display("case m: lock on band %0d and code %0d, power-down after %0d transfers, both overrides cleared %s, wake calibrates again to band %0d and code %0d: %s",
             forced_band, forced_code, transfers, when, band_ref, code_ref, verdict(mark));
    ideal_loop = 1'b0;
  endtask

  // Case n: two restart writes inside one transfer
  task automatic double_restart_case();
    int  mark;
    int  cycles;
    int  band_ref;
    int  rises;
    int  windows_ref;
    int  transfers;
    bit  acquired;
    real released_at;
    real written_at;

    mark       = failures;
    ideal_loop = 1'b1;
    cold_start(3, 8'h04, 8'h10, 0.0, acquired, released_at);
    wait_lock(400, cycles);
    band_ref    = int'(band);
    rises       = preset_rises;
    windows_ref = windows_opened;
    wait (dut.config_idle && !dut.registers.pending);

    // A PHASE write starts a transfer, and both restarts land inside it
    transfers = config_transfers;
    apb_write(PHASE, 8'h03);
    apb_write(CTRL, control(0, 3, 1'b1));
    apb_write(CTRL, control(0, 3, 1'b1));
    expect_true(config_transfers == transfers + 1,
                $sformatf("both restarts written inside one transfer (%0d started)", config_transfers - transfers));
    written_at = $realtime;
    while (!preset && $realtime - written_at < 500.0) tick();
    while (!lock && $realtime - written_at < 10000.0) tick();
    expect_true(lock && int'(band) == band_ref, "lock after the restart");
    repeat (200) tick();
    expect_true(preset_rises == rises + 1 && windows_opened == windows_ref + 6,
                $sformatf("one cold start (%0d) with six count windows (%0d)", preset_rises - rises,
                          windows_opened - windows_ref));
    expect_true(lock, "lock held");
    $display("case n: PHASE and two restarts written inside one transfer, %0d cold start with %0d count windows: %s",
             preset_rises - rises, windows_opened - windows_ref, verdict(mark));
    ideal_loop = 1'b0;
  endtask

  // Wait until the registers have reached the fb domain
  task automatic wait_config();
    wait (dut.registers.config_idle && !dut.registers.pending);
    tick();
    tick();
  endtask

  initial begin : cases
    int  mark;
    int  cycles;
    real started_at;

    $display("hualock logic bench");

    // Case f: reset at power-up
    mark = failures;
    repeat (6) tick();
    check_reset_values("in reset", 1'b1);
    @(negedge pclk);
    presetn = 1'b1;
    fork
      write_presets(3'd5, 5'd20);
    join_none
    cycles = 0;
    while (preset && cycles < 40) begin
      tick();
      cycles++;
      if (preset)
        expect_true(hold && !test && !lock && !ref_lost && step == 2'd0 && band == 3'd4 && code == 5'd16 &&
                    !d_sign && d_mag == 3'd0, "outputs at reset values before acquisition");
    end
    expect_true(!preset && !hold, "preset and hold fall together");
    expect_true(band == 3'd5 && code == 5'd20, "band and code from the registers at acquisition");
    expect_true(cal_done && !cal_fail, "cal_done with both overrides");
    $display("case f: outputs at reset values in reset and until acquisition, preset and hold fall %0d fb cycles after release with both overrides: %s",
             cycles, verdict(mark));

    // Case a: equal frequency, offset swept
    for (int k = -5; k <= 5; k++) begin
      int windows;
      int random_before;
      mark          = failures;
      random_before = resolutions();
      align_fb(0.1 * k);
      wait_lock(80, cycles);
      expect_true(lock, "lock asserted");
      windows = 0;
      while (windows < 1000 && failures - mark < 5) begin
        tick();
        expect_true(lock, "lock held");
        expect_true(step == 2'd0 && !hold, "step 0 and no hold");
        if (dut.core.window_end) windows++;
        expect_true(!d_sign && d_mag == 3'd0, $sformatf("d = %0d", d_value()));
      end
      $display("case a: offset %s%0.1f ns, lock after %0d fb cycles, d 0 and lock held over %0d of 1000 windows, %0d random synchroniser samples: %s",
               (k > 0) ? "+" : "", 0.1 * k, cycles, windows, resolutions() - random_before, verdict(mark));
    end

    // Case b: fb fast and slow
    frequency_case(1.02, "2% fast", 0, 1);
    frequency_case(1.20, "20% fast", 1, 2);
    frequency_case(0.98, "2% slow", -1, 0);
    frequency_case(0.80, "20% slow", -2, -1);

    // Case c: phase window violated
    mark = failures;
    fb_period = REF_PERIOD;
    pfd_on    = 1'b1;
    align_fb(0.0);
    wait_lock(80, cycles);
    for (int side = 0; side < 2; side++) begin
      string name;
      int rise_cycles;
      bit lock_dropped;
      name = (side == 0) ? "fb 3 ns late, early fired" : "fb 3 ns early, late fired";
      mark = failures;
      shift_fb((side == 0) ? 3.0 : -3.0);
      rise_cycles = 2;
      while (step != 2'd3 && rise_cycles < 10) begin
        tick();
        rise_cycles++;
      end
      expect_true(step == 2'd3 && rise_cycles <= 6, $sformatf("%s: step 3 after %0d fb cycles", name, rise_cycles));
      lock_dropped = 1'b0;
      for (int k = 0; k < 24; k++) begin
        tick();
        expect_true(step == 2'd3, {name, ": step at the phase step"});
        expect_true(!d_sign && d_mag == 3'd0, {name, ": d 0"});
        if (!lock) lock_dropped = 1'b1;
      end
      expect_true(lock_dropped && !lock, {name, ": lock dropped"});
      $display("case c: %s, step 3 after %0d fb cycles with d 0, lock dropped: %s", name, rise_cycles, verdict(mark));
    end

    // Recover from the phase error
    mark = failures;
    started_at = $realtime;
    shift_fb(0.0);
    cycles = 2;
    while (step != 2'd0 && cycles < 40) begin
      tick();
      cycles++;
    end
    expect_true(step == 2'd0 && cycles <= 8 + 6, $sformatf("step back to 0 after %0d fb cycles", cycles));
    wait_lock(100, cycles);
    expect_true(lock && $realtime - started_at >= 2 * WINDOW_NS,
                $sformatf("lock %0.1f ns after the phase error cleared", $realtime - started_at));
    $display("case c: phase error cleared, step 0 again within a window, relock %0.1f ns later: %s",
             $realtime - started_at, verdict(mark));

    // Fire early for one reference cycle
    begin
      int rise_cycles;
      bit held_high;
      int fall_cycles;
      mark = failures;
      pfd_on = 1'b0;
      wait_windows(1);
      repeat (2) tick();
      #5.0;
      early_force = 1'b1;
      #(REF_PERIOD);
      early_force = 1'b0;
      tick();
      rise_cycles = 2;
      while (step != 2'd3 && rise_cycles < 10) begin
        tick();
        rise_cycles++;
      end
      expect_true(step == 2'd3 && rise_cycles <= 4, $sformatf("single early: step 3 after %0d fb cycles", rise_cycles));
      held_high = 1'b1;
      while (!dut.core.window_end) begin
        tick();
        if (step != 2'd3) held_high = 1'b0;
      end
      expect_true(held_high, "single early: step held to the end of the window");
      fall_cycles = 0;
      while (step != 2'd0 && fall_cycles < 10) begin
        tick();
        fall_cycles++;
      end
      expect_true(step == 2'd0 && fall_cycles <= 2, $sformatf("single early: step 0 %0d fb cycles after the window", fall_cycles));
      expect_true(!lock, "single early: lock dropped at the end of the window");
      wait_lock(100, cycles);
      expect_true(lock, "single early: relock");
      $display("case c: early for one reference cycle, step 3 after %0d fb cycles and back to 0 %0d fb cycles after the window, lock dropped and regained: %s",
               rise_cycles, fall_cycles, verdict(mark));
      pfd_on = 1'b1;
    end

    // Case d: reference dropout in lock
    dropout_case(1'b1, "miss from the phase detector");
    dropout_case(1'b0, "miss held low");

    // Case e: fixed gain modes
    begin
      bit step_wrong;
      int magnitude_seen;
      mark = failures;
      apb_write(CTRL, control(1, 3, 1'b0));
      fb_period = REF_PERIOD / 1.2;
      wait_config();
      wait_windows(2);
      step_wrong     = 1'b0;
      magnitude_seen = 0;
      for (int k = 0; k < 160; k++) begin
        tick();
        if (step != 2'd0) step_wrong = 1'b1;
        if (int'(d_mag) > magnitude_seen) magnitude_seen = int'(d_mag);
        expect_true(!lock, "fixed low gain: no lock with fb 20% fast");
      end
      expect_true(!step_wrong, "fixed low gain: step 0");
      expect_true(magnitude_seen >= 2, "fixed low gain: d still measured");
      $display("case e: fixed low gain, fb 20%% fast, step 0 with |d| up to %0d: %s", magnitude_seen, verdict(mark));

      mark = failures;
      apb_write(CTRL, control(2, 3, 1'b0));
      align_fb(0.0);
      wait_config();
      step_wrong = 1'b0;
      cycles     = 0;
      while (!lock && cycles < 100) begin
        tick();
        cycles++;
        if (step != 2'd3) step_wrong = 1'b1;
      end
      for (int k = 0; k < 80; k++) begin
        tick();
        if (step != 2'd3) step_wrong = 1'b1;
        expect_true(lock, "fixed high gain: lock held");
      end
      expect_true(!step_wrong, "fixed high gain: step 3");
      $display("case e: fixed high gain, fb aligned, step 3 throughout and lock after %0d fb cycles: %s", cycles, verdict(mark));

      mark = failures;
      apb_write(CTRL, control(0, 3, 1'b0));
      wait_lock(100, cycles);
      #5.0;
      apb_write(CTRL, control(3, 3, 1'b0));
      check_reset_values("at once in power-down", 1'b0);
      repeat (10) begin
        tick();
        check_reset_values("during power-down", 1'b0);
      end
      apb_write(CTRL, control(0, 3, 1'b0));
      expect_true(bias_en, "bias_en after power-down");
      cycles = 0;
      while (preset && cycles < 20) begin
        tick();
        cycles++;
      end
      expect_true(!preset && !hold, "acquisition after power-down");
      wait_lock(100, cycles);
      expect_true(lock, "lock after power-down");
      $display("case e: power-down drops bias_en and parks every output at once, acquisition and lock resume: %s", verdict(mark));
    end

    // Case f: reset in operation
    mark = failures;
    #5.0;
    presetn = 1'b0;
    #1.0;
    check_reset_values("at once on reset", 1'b1);
    repeat (4) begin
      tick();
      check_reset_values("during reset", 1'b1);
    end
    @(negedge pclk);
    presetn = 1'b1;
    write_presets(3'd5, 5'd20);
    wait_lock(100, cycles);
    expect_true(lock, "lock after reset");
    $display("case f: reset asserted in lock parks every output before the next fb edge, lock regained: %s", verdict(mark));

    registers_case();
    calibration_cases();
    wake_case(1'b0, 1'b0);
    wake_case(1'b1, 1'b0);
    wake_case(1'b1, 1'b1);
    wake_case(1'b0, 1'b1);
    double_restart_case();

    $display("synchroniser model: %0d samples resolved at random", resolutions());

    $display("BENCH %s", failures == 0 ? "PASS" : "FAIL");
    bench_done = 1'b1;
  end

endmodule
