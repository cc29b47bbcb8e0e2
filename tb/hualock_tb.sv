// Gain-control logic testbench

`timescale 1ns/1ps

module hualock_tb;

  localparam real REF_PERIOD = 16.0;
  localparam real NEVER      = 1.0e12;
  localparam real WINDOW_NS  = 8 * REF_PERIOD;
  localparam real WATCHDOG   = 5.0e6;

  // Logic under test
  logic       fb          = 1'b0;
  logic       ref_clock   = 1'b0;
  logic       rst_n       = 1'b0;
  logic       early;
  logic       late;
  logic       miss;
  logic [1:0] mode        = 2'd0;
  logic [2:0] band_preset = 3'd5;
  logic [4:0] code_preset = 5'd20;
  logic [1:0] step;
  logic       hold;
  logic       preset;
  logic       lock;
  logic       ref_lost;
  logic [2:0] band;
  logic [4:0] code;
  logic       d_sign;
  logic [2:0] d_mag;

  hualock_logic dut (
    .fb          (fb),
    .\ref        (ref_clock),
    .rst_n       (rst_n),
    .early       (early),
    .late        (late),
    .miss        (miss),
    .mode        (mode),
    .band_preset (band_preset),
    .code_preset (code_preset),
    .step        (step),
    .hold        (hold),
    .preset      (preset),
    .lock        (lock),
    .ref_lost    (ref_lost),
    .band        (band),
    .code        (code),
    .d_sign      (d_sign),
    .d_mag       (d_mag)
  );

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

  // Generate both clocks from absolute edge times
  // The edge times are read again after every wake-up, so a case can move a
  // future edge while the generator waits.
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
        fb         = 1'b1;
        fb_fall_at = fb_rise_at + fb_period / 2.0;
        fb_rise_at = fb_rise_at + fb_period + fb_shift;
        fb_shift   = 0.0;
      end
      if (fb_fall_at <= fire_limit) begin
        fb         = 1'b0;
        fb_fall_at = NEVER;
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

  task automatic check_reset_values(input string where);
    expect_true(!$isunknown({step, hold, preset, lock, ref_lost, band, code, d_sign, d_mag}),
                {"outputs known ", where});
    expect_true(step == 2'd0,  {"step 0 ", where});
    expect_true(hold,          {"hold high ", where});
    expect_true(preset,        {"preset high ", where});
    expect_true(!lock,         {"lock low ", where});
    expect_true(!ref_lost,     {"ref_lost low ", where});
    expect_true(band == 3'd4,  {"band 4 ", where});
    expect_true(code == 5'd16, {"code 16 ", where});
    expect_true(!d_sign && d_mag == 3'd0, {"d 0 ", where});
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
      if (dut.window_end) seen++;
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
      fresh          = dut.window_end;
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
      if (dut.window_end) windows++;
    end
    expect_true(!lock_seen, {name, ": lock asserted"});
    $display("case b: fb %s, phase detector on, 100 windows without lock, step at least the table: %s",
             name, verdict(mark));
  endtask

  // Count random resolutions in the synchroniser model
  function automatic int resolutions();
    return int'(dut.ref_sync.random_count + dut.flag_sync.random_count);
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

    // Hold the codes while the presets move
    held_step   = step;
    held_band   = band;
    held_code   = code;
    band_preset = 3'd2;
    code_preset = 5'd9;
    while ($realtime < missing_at + 2000.0) begin
      tick();
      expect_true(hold && ref_lost && !lock, {name, ": held during the dropout"});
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
    tick();
    expect_true(band == 3'd2 && code == 5'd9, {name, ": codes follow the presets after release"});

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
    band_preset = 3'd5;
    code_preset = 5'd20;
    miss_on     = 1'b1;
  endtask

  initial begin : cases
    int mark;
    int cycles;
    real started_at;

    $display("hualock logic bench");

    // Case f: reset at power-up
    mark = failures;
    repeat (6) tick();
    check_reset_values("in reset");
    #3.0;
    rst_n  = 1'b1;
    cycles = 0;
    while (preset && cycles < 20) begin
      tick();
      cycles++;
      if (preset) begin
        expect_true(hold && !lock && !ref_lost && step == 2'd0 && !d_sign && d_mag == 3'd0,
                    "outputs at reset values before acquisition");
        if (cycles <= 2)
          expect_true(band == 3'd4 && code == 5'd16, "band and code at reset values while reset is released");
        else
          expect_true(band == band_preset && code == code_preset, "band and code follow the presets");
      end
    end
    expect_true(!preset && !hold, "preset and hold fall together");
    $display("case f: outputs at reset values in reset and until acquisition, preset and hold fall %0d fb cycles after release: %s",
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
        if (dut.window_end) windows++;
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
      while (!dut.window_end) begin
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
      mode      = 2'd1;
      fb_period = REF_PERIOD / 1.2;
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
      mode = 2'd0;
      tick();
      mode = 2'd2;
      align_fb(0.0);
      tick();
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
      mode = 2'd0;
      wait_lock(100, cycles);
      #5.0;
      mode = 2'd3;
      #1.0;
      check_reset_values("at once in power-down");
      repeat (10) begin
        tick();
        check_reset_values("during power-down");
      end
      mode   = 2'd0;
      cycles = 0;
      while (preset && cycles < 20) begin
        tick();
        cycles++;
      end
      expect_true(!preset && !hold, "acquisition after power-down");
      wait_lock(100, cycles);
      expect_true(lock, "lock after power-down");
      $display("case e: power-down parks every output at once and holds it, acquisition and lock resume: %s", verdict(mark));
    end

    // Case f: reset in operation
    mark = failures;
    #5.0;
    rst_n = 1'b0;
    #1.0;
    check_reset_values("at once on reset");
    repeat (4) begin
      tick();
      check_reset_values("during reset");
    end
    #3.0;
    rst_n = 1'b1;
    wait_lock(100, cycles);
    expect_true(lock, "lock after reset");
    $display("case f: reset asserted in lock parks every output before the next fb edge, lock regained: %s", verdict(mark));

    $display("synchroniser model: %0d samples resolved at random", resolutions());

    $display("BENCH %s", failures == 0 ? "PASS" : "FAIL");
    bench_done = 1'b1;
  end

endmodule
