// Start-up sequencer

module hualock_sequencer (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        config_ready,
  input  logic        restart_toggle,
  input  logic [1:0]  nsel,
  input  logic        band_override,
  input  logic [2:0]  band_value,
  input  logic        trim_override,
  input  logic [4:0]  code_value,
  input  logic        lock,
  input  logic        lost,
  input  logic [2:0]  edges,
  output logic        count_request,
  output logic        count_long,
  output logic        count_settle,
  input  logic        count_done,
  input  logic [11:0] count_value,
  input  logic        count_spoiled,
  output logic        running,
  output logic        test,
  output logic [2:0]  band,
  output logic [4:0]  code,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [7:0]  trim_difference
);

  // Timing
  // The settling wait counts fb cycles, which only run once the ring does.
  // Sixteen are 0.26 us at the lock frequency, enough for the bias to finish
  // settling after the ring has started. The lock timeout counts reference
  // edges, 125 of them for 2 us, and pauses while the reference is absent.
  localparam logic [2:0] START_CYCLES  = 3'd4;
  localparam logic [4:0] SETTLE_CYCLES = 5'd16;
  localparam logic [6:0] LOCK_TIMEOUT  = 7'd125;

  localparam logic [2:0] BAND_RESET = 3'd4;
  localparam logic [4:0] CODE_RESET = 5'd16;

  // Trim constants
  // The test step gives a difference of 64 fine Iunit (R + Rp) Kvco / fref
  // counts, and the target gain is G = code Iunit R Kvco / N, so the code is
  // TRIM_K N fine / (TRIM_FIXED_CODE difference) with TRIM_K =
  // 64 TRIM_FIXED_CODE G (1 + Rp/R) / fref. TRIM_K is held in sixteenths.
  // G = 1.185e7 Hz with the nominal filter, Rp/R = 0.0929 and a fixed code
  // of 28 give 371.36, which is set 9% lower, to 337.5, because the large test
  // step reads the tuning curve's mean slope above VP, which is steeper than
  // the slope at the lock point. That value centres the trimmed low gain of
  // N = 6 and 9 at tt on 2.6 MHz with the ring that is flat over temperature.
  // The fixed code is 30, not 28, so that the quiet ring's lower gain at ss
  // still leaves 80 counts or more (78 at 28), and TRIM_K scales with it
  // (5400 x 30 / 28), which keeps every trimmed code where it was.
  localparam int TRIM_FIXED_CODE   = 30;
  localparam int TRIM_K_SIXTEENTHS = 5786;

  // Four coarse differences of 192 counts or more mark a test step near the
  // top of the pump's linear range, and the fine pair then runs at half the
  // fixed code, which still leaves about 96 counts.
  localparam int TRIM_COARSE_LIMIT = 192;

  localparam logic [4:0]  FIXED_CODE = 5'(TRIM_FIXED_CODE);
  localparam logic [4:0]  HALF_CODE  = 5'(TRIM_FIXED_CODE / 2);
  localparam logic [23:0] K_TERM     = 24'(2 * TRIM_K_SIXTEENTHS);
  localparam logic [23:0] COUNT_TERM = 24'(16 * TRIM_FIXED_CODE);

  typedef enum logic [3:0] {
    START, SETTLE, SEARCH, BAND_ZERO, HELD, COARSE, FINE, DIVIDE, ACQUIRE, TRACK, FAILED
  } state_t;

  state_t      state;
  logic [2:0]  start_count;
  logic [4:0]  settle_count;
  logic [6:0]  lock_timer;
  logic [7:0]  lock_timer_sum;
  logic        armed;
  logic        retried;
  logic [1:0]  nsel_last;
  logic        restart_last;
  logic        new_start;
  logic        failure;
  logic [1:0]  search_bit;
  logic [2:0]  search_mask;
  logic [2:0]  search_kept;
  logic [2:0]  band_found;
  logic [4:0]  code_found;
  logic [11:0] held_count;
  logic [3:0]  ratio;
  logic [7:0]  target;
  logic        count_ready;
  logic        count_good;
  logic        band_pass;
  logic        band_too_fast;
  logic        band_too_slow;
  logic        coarse_large;
  logic        difference_positive;
  logic [11:0] difference;
  logic [23:0] numerator;
  logic [23:0] scaled_difference;
  logic [23:0] dividend;
  logic [23:0] divisor;
  logic        divide_start;
  logic        divider_busy;
  logic [5:0]  quotient;
  logic        overflow;
  logic        quotient_bad;

  // Decode the target count
  assign ratio  = 4'd6 + {2'b00, nsel};
  assign target = {ratio, 4'b0000} - 8'd2;

  // Judge the finished count
  // Band 7 fails below 7/8 of the target, more than one band step of about
  // 15% slow, because lock would then need the control node above VP plus one
  // band step and leave no tuning for the temperature drift.
  assign count_ready   = (count_request == count_done);
  assign count_good    = count_ready && !count_spoiled;
  assign band_pass     = (count_value <= {4'b0000, target});
  assign band_too_fast = !band_pass;
  assign band_too_slow = ({count_value, 3'b000} < 15'(7 * target));
  assign search_mask   = 3'b001 << search_bit;
  assign search_kept   = band_pass ? band : (band & ~search_mask);

  // Compare the trim counts
  assign coarse_large        = ({count_value, 2'b00} >= 14'(held_count) + 14'(TRIM_COARSE_LIMIT));
  assign difference_positive = (count_value > held_count);
  assign difference          = count_value - held_count;

  // Round K N fine / (fixed difference) to the nearest code
  assign numerator         = K_TERM * 24'(ratio) * 24'(code);
  assign scaled_difference = COUNT_TERM * 24'(difference);
  assign dividend          = numerator + scaled_difference;
  assign divisor           = {scaled_difference[22:0], 1'b0};
  assign divide_start      = (state == FINE) && count_good && difference_positive;

  hualock_trim_divider #(.WIDTH(24), .QUOTIENT_WIDTH(6)) divider (
    .clock    (clock),
    .reset_n  (reset_n),
    .start    (divide_start),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (divider_busy),
    .quotient (quotient),
    .overflow (overflow)
  );

  assign quotient_bad = overflow || (quotient == 6'd0) || (quotient > 6'd31);

  // Restart on request or on a new ratio
  assign new_start = armed && (state != START) &&
                     ((nsel != nsel_last) || (restart_toggle != restart_last));

  // Collect the failures
  always_comb begin
    case (state)
      SEARCH:    failure = count_good && (search_bit == 2'd0) && (search_kept == 3'd7) && band_too_slow;
      BAND_ZERO: failure = count_good && band_too_fast;
      FINE:      failure = count_good && !difference_positive;
      DIVIDE:    failure = !divider_busy && quotient_bad;
      ACQUIRE:   failure = !lock && (lock_timer == LOCK_TIMEOUT);
      default:   failure = 1'b0;
    endcase
  end

  assign running        = (state == ACQUIRE) || (state == TRACK);
  assign lock_timer_sum = {1'b0, lock_timer} + {5'b00000, edges};

  // Step the cold start
  // Every count is issued by toggling count_request with its length and lead
  // set alongside, and the next one only after count_done has followed. A
  // spoiled count, in which the reference stopped, is issued again.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state           <= START;
      start_count     <= 3'd0;
      settle_count    <= 5'd0;
      lock_timer      <= 7'd0;
      armed           <= 1'b0;
      retried         <= 1'b0;
      nsel_last       <= 2'd0;
      restart_last    <= 1'b0;
      search_bit      <= 2'd0;
      band_found      <= BAND_RESET;
      code_found      <= CODE_RESET;
      held_count      <= 12'd0;
      count_request   <= 1'b0;
      count_long      <= 1'b0;
      count_settle    <= 1'b0;
      test            <= 1'b0;
      band            <= BAND_RESET;
      code            <= CODE_RESET;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      trim_difference <= 8'd0;
    end else begin
      armed        <= config_ready;
      nsel_last    <= nsel;
      restart_last <= restart_toggle;

      // Report the fine difference, saturated
      if (state == FINE && count_good) begin
        if (!difference_positive)      trim_difference <= 8'd0;
        else if (difference > 12'd255) trim_difference <= 8'd255;
        else                           trim_difference <= difference[7:0];
      end

      if (new_start || failure) begin
        // Park and start again, or stop after a second failure
        state        <= SETTLE;
        settle_count <= 5'd0;
        test         <= 1'b0;
        band         <= BAND_RESET;
        code         <= CODE_RESET;
        cal_done     <= 1'b0;
        if (new_start) begin
          retried  <= 1'b0;
          cal_fail <= 1'b0;
        end else begin
          retried  <= 1'b1;
          cal_fail <= 1'b1;
          if (retried) state <= FAILED;
        end
      end else begin
        case (state)
          START: begin
            if (start_count != START_CYCLES) start_count <= start_count + 3'd1;
            else if (armed)                  state <= SETTLE;
          end

          SETTLE: begin
            if (settle_count != SETTLE_CYCLES) settle_count <= settle_count + 5'd1;
            if (band_override && trim_override) begin
              // Nothing to count, so acquire at once
              band_found <= band_value;
              code_found <= code_value;
              lock_timer <= 7'd0;
              cal_done   <= 1'b1;
              state      <= ACQUIRE;
            end else if (settle_count == SETTLE_CYCLES && count_ready) begin
              if (!band_override) begin
                band          <= 3'b100;
                search_bit    <= 2'd2;
                count_request <= !count_request;
                count_long    <= 1'b0;
                count_settle  <= 1'b0;
                state         <= SEARCH;
              end else begin
                band          <= band_value;
                band_found    <= band_value;
                code          <= FIXED_CODE;
                count_request <= !count_request;
                count_long    <= 1'b1;
                count_settle  <= 1'b0;
                state         <= HELD;
              end
            end
          end

          SEARCH: begin
            if (count_ready) begin
              count_long   <= 1'b0;
              count_settle <= 1'b0;
              if (count_spoiled) begin
                count_request <= !count_request;
              end else if (search_bit != 2'd0) begin
                // Keep or drop this bit and try the next
                band          <= search_kept | (search_mask >> 1);
                search_bit    <= search_bit - 2'd1;
                count_request <= !count_request;
              end else if (search_kept == 3'd0) begin
                // Every step failed, so count band 0 itself
                band          <= 3'd0;
                count_request <= !count_request;
                state         <= BAND_ZERO;
              end else begin
                band       <= search_kept;
                band_found <= search_kept;
                if (trim_override) begin
                  code_found <= code_value;
                  lock_timer <= 7'd0;
                  cal_done   <= 1'b1;
                  state      <= ACQUIRE;
                end else begin
                  code          <= FIXED_CODE;
                  count_request <= !count_request;
                  count_long    <= 1'b1;
                  state         <= HELD;
                end
              end
            end
          end

          BAND_ZERO: begin
            if (count_ready) begin
              if (count_spoiled) begin
                count_request <= !count_request;
              end else if (trim_override) begin
                band_found <= 3'd0;
                code_found <= code_value;
                lock_timer <= 7'd0;
                cal_done   <= 1'b1;
                state      <= ACQUIRE;
              end else begin
                band_found    <= 3'd0;
                code          <= FIXED_CODE;
                count_request <= !count_request;
                count_long    <= 1'b1;
                state         <= HELD;
              end
            end
          end

          HELD: begin
            if (count_ready) begin
              count_request <= !count_request;
              if (!count_spoiled) begin
                // Turn the test current on and let the step settle
                held_count   <= count_value;
                test         <= 1'b1;
                count_long   <= 1'b0;
                count_settle <= 1'b1;
                state        <= COARSE;
              end
            end
          end

          COARSE: begin
            if (count_ready) begin
              count_request <= !count_request;
              count_settle  <= 1'b0;
              if (!count_spoiled) begin
                count_long <= 1'b1;
                state      <= FINE;
                if (coarse_large) begin
                  code         <= HALF_CODE;
                  count_settle <= 1'b1;
                end
              end
            end
          end

          FINE: begin
            if (count_ready) begin
              if (count_spoiled) begin
                count_request <= !count_request;
                count_settle  <= 1'b0;
              end else begin
                test  <= 1'b0;
                state <= DIVIDE;
              end
            end
          end

          DIVIDE: begin
            if (!divider_busy) begin
              code_found <= quotient[4:0];
              lock_timer <= 7'd0;
              cal_done   <= 1'b1;
              state      <= ACQUIRE;
            end
          end

          ACQUIRE, TRACK: begin
            // Follow an override, but freeze while the reference is lost
            // Band and code change here, on the edge where preset falls.
            if (!lost) begin
              band <= band_override ? band_value : band_found;
              code <= trim_override ? code_value : code_found;
            end
            if (state == ACQUIRE) begin
              lock_timer <= (lock_timer_sum >= {1'b0, LOCK_TIMEOUT}) ? LOCK_TIMEOUT : lock_timer_sum[6:0];
              if (lock) begin
                state <= TRACK;
                if (retried) cal_fail <= 1'b0;
              end
            end
          end

          default: begin
            test     <= 1'b0;
            cal_done <= 1'b0;
          end
        endcase
      end
    end
  end

endmodule
