// Wake and sleep sequencer

module rudi_seq #(
  parameter int REFRESH_SHIFT   = 10,
  parameter int POWER_ON_CYCLES = 16384
) (
  input  logic        ref_clk,
  input  logic        rst_ref_n,
  input  logic        fire,
  input  logic        wake,
  input  logic        train,
  input  logic        pending_write,
  input  logic [2:0]  pending_value,
  input  logic        refresh_en,
  input  logic [15:0] refresh_period,
  input  logic [15:0] warmup_cycles,
  input  logic [15:0] arm_timeout,
  input  logic        freeze_ack,
  input  logic        cal_ack,
  input  logic        freq_done,
  input  logic        start_searching,
  input  logic        start_served_token,
  output logic        en_bias,
  output logic        en_ctle,
  output logic        en_clk,
  output logic        arm,
  output logic        force_fire,
  output logic        cal,
  output logic        data_mode,
  output logic        release_req,
  output logic        freeze_req,
  output logic        cal_req,
  output logic        search_token,
  output logic        word_reset,
  output logic        freq_start_full,
  output logic        freq_start_track,
  output logic        freq_abort,
  output logic        capture_stop,
  output logic        capture_cal,
  output logic        wake_clear,
  output logic        arm_timeout_set,
  output logic        stop_timeout_set,
  output logic        sd_restart,
  output logic        arm_entry,
  output logic [1:0]  state_code,
  output logic        stopping,
  output logic        calibrating,
  output logic        refreshing,
  output logic        freq_done_flag,
  output logic        offset_done_flag,
  output logic        start_done_flag,
  output logic [2:0]  pending
);

  localparam logic [15:0] STOP_LIMIT = 16'd64;
  // Keep en_clk two reference cycles after arm falls. A stop passes start's fall through the ring's two
  // start flops and can end about 9.3 ns after arm at ss and the longest start delay.
  localparam logic [15:0] RING_STOP_CYCLES = 16'd2;
  localparam logic [15:0] CAL_LIMIT  = 16'd16384;

  typedef enum logic [3:0] {
    SLEEP, WARMUP, FREQ, OFFSET, OFFSET_RELEASE, ARMED, RUN, STOP_CHECK,
    STOP_FREEZE, STOP_RELEASE, RING_STOP, CLOCK_STOP, REFRESH_WARMUP, REFRESH
  } state_t;

  state_t      state;
  state_t      next;
  logic [15:0] timer;
  logic [15:0] timer_limit;
  logic        expired;
  localparam int REFRESH_BITS = 16 + REFRESH_SHIFT;

  localparam int POWER_BITS   = $clog2(POWER_ON_CYCLES + 1);

  logic [POWER_BITS-1:0]   power_count;
  logic                    powered;
  logic [REFRESH_BITS-1:0] refresh_count;
  logic [REFRESH_BITS-1:0] refresh_due;
  logic        return_to_warmup;
  logic        return_next;
  logic        freq_pending;
  logic        offset_pending;
  logic        search_pending;
  logic        search_request;
  logic        served_copy;
  logic        fire_sync;
  logic        freeze_ack_sync;
  logic        cal_ack_sync;
  logic        warm;
  logic        timed_out;
  logic        stop_limit_hit;
  logic        word_reset_set;
  logic [4:0]  enables;

  rudi_sync #(.WIDTH(3)) input_sync (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .async_in({fire, freeze_ack, cal_ack}),
    .sync_out({fire_sync, freeze_ack_sync, cal_ack_sync})
  );

  // Each state that waits loads the timer with its limit less one on entry,
  // so expired is high in the limit-th cycle of the state.
  always_comb begin
    case (next)
      WARMUP, REFRESH_WARMUP:                     timer_limit = warmup_cycles - 16'd1;
      ARMED:                                      timer_limit = arm_timeout - 16'd1;
      OFFSET:                                     timer_limit = CAL_LIMIT - 16'd1;
      OFFSET_RELEASE, STOP_CHECK, STOP_FREEZE,
      STOP_RELEASE:                               timer_limit = STOP_LIMIT - 16'd1;
      RING_STOP:                                  timer_limit = RING_STOP_CYCLES - 16'd1;
      default:                                    timer_limit = '0;
    endcase
  end

  assign refresh_due    = REFRESH_BITS'(refresh_period) << REFRESH_SHIFT;
  assign expired        = timer == 0;
  assign warm           = expired;
  assign timed_out      = arm_timeout != 0 && expired;
  assign stop_limit_hit = expired;

  // next state
  always_comb begin
    next             = state;
    return_next      = return_to_warmup;
    freq_start_full  = 1'b0;
    freq_start_track = 1'b0;
    freq_abort       = 1'b0;
    capture_stop     = 1'b0;
    capture_cal      = 1'b0;
    wake_clear       = 1'b0;
    arm_timeout_set  = 1'b0;
    stop_timeout_set = 1'b0;
    word_reset_set   = 1'b0;

    case (state)
      SLEEP: begin
        if (!powered)
          next = SLEEP;
        else if (wake)
          next = WARMUP;
        else if (refresh_en && refresh_period != 0 && refresh_count == refresh_due)
          next = REFRESH_WARMUP;
      end

      WARMUP: begin
        if (!wake) begin
          return_next = 1'b0;
          next        = CLOCK_STOP;
        end else if (warm) begin
          if (freq_pending) begin
            next            = FREQ;
            freq_start_full = 1'b1;
          end else if (offset_pending) begin
            next = OFFSET;
          end else begin
            next = ARMED;
          end
        end
      end

      FREQ: begin
        if (!wake) begin
          freq_abort  = 1'b1;
          return_next = 1'b0;
          next        = RING_STOP;
        end else if (freq_done) begin
          if (offset_pending) begin
            next = OFFSET;
          end else begin
            return_next = 1'b1;
            next        = RING_STOP;
          end
        end
      end

      OFFSET: begin
        if (cal_ack_sync) begin
          capture_cal = 1'b1;
          next        = OFFSET_RELEASE;
        end else if (expired) begin
          next = OFFSET_RELEASE;
        end
      end

      OFFSET_RELEASE: begin
        return_next = 1'b1;
        if (!cal_ack_sync) begin
          next = RING_STOP;
        end else if (stop_limit_hit) begin
          word_reset_set = 1'b1;
          next           = RING_STOP;
        end
      end

      ARMED: begin
        // fire has priority over every other way out
        return_next = 1'b0;
        if (fire_sync) begin
          next = RUN;
        end else if (!wake) begin
          next = RING_STOP;
        end else if (timed_out) begin
          arm_timeout_set = 1'b1;
          wake_clear      = 1'b1;
          next            = RING_STOP;
        end
      end

      RUN: begin
        return_next = 1'b0;
        if (!wake)
          next = STOP_CHECK;
      end

      STOP_CHECK: begin
        // Request only after the acknowledge is seen low in this run, so a
        // level left from an earlier handshake can never complete this one.
        if (!freeze_ack_sync) begin
          next = STOP_FREEZE;
        end else if (stop_limit_hit) begin
          stop_timeout_set = 1'b1;
          word_reset_set   = 1'b1;
          next             = RING_STOP;
        end
      end

      STOP_FREEZE: begin
        if (freeze_ack_sync) begin
          capture_stop = 1'b1;
          next         = STOP_RELEASE;
        end else if (stop_limit_hit) begin
          stop_timeout_set = 1'b1;
          word_reset_set   = 1'b1;
          next             = RING_STOP;
        end
      end

      STOP_RELEASE: begin
        if (!freeze_ack_sync) begin
          next = RING_STOP;
        end else if (stop_limit_hit) begin
          stop_timeout_set = 1'b1;
          word_reset_set   = 1'b1;
          next             = RING_STOP;
        end
      end

      RING_STOP: begin
        if (expired)
          next = CLOCK_STOP;
      end

      CLOCK_STOP: begin
        if (return_to_warmup && wake)
          next = WARMUP;
        else
          next = SLEEP;
      end

      REFRESH_WARMUP: begin
        if (wake) begin
          next = WARMUP;
        end else if (warm) begin
          next             = REFRESH;
          freq_start_track = 1'b1;
        end
      end

      REFRESH: begin
        if (wake) begin
          freq_abort  = 1'b1;
          return_next = 1'b1;
          next        = RING_STOP;
        end else if (freq_done) begin
          return_next = 1'b0;
          next        = RING_STOP;
        end
      end

      default: next = SLEEP;
    endcase
  end

  // enables of each state: bias, clock, arm, force, cal
  always_comb begin
    case (next)
      WARMUP, REFRESH_WARMUP, RING_STOP:                enables = 5'b11000;
      CLOCK_STOP:                                       enables = 5'b10000;
      FREQ, REFRESH:                                    enables = 5'b11110;
      OFFSET, OFFSET_RELEASE:                           enables = 5'b11111;
      ARMED, RUN, STOP_CHECK, STOP_FREEZE, STOP_RELEASE: enables = 5'b11100;
      default:                                          enables = 5'b00000;
    endcase
  end

  // Hold the first wake after reset until the bias core has started on the
  // slowest supply ramp, whatever point of the ramp the reset was released at.
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      power_count <= '0;
      powered     <= 1'b0;
    end else if (!powered) begin
      power_count <= power_count + POWER_BITS'(1);
      powered     <= power_count == POWER_BITS'(POWER_ON_CYCLES - 1);
    end
  end

  // state, counters and enables
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state            <= SLEEP;
      timer            <= '0;
      refresh_count    <= REFRESH_BITS'(1);
      return_to_warmup <= 1'b0;
      en_bias          <= 1'b0;
      en_ctle          <= 1'b0;
      en_clk           <= 1'b0;
      arm              <= 1'b0;
      force_fire       <= 1'b0;
      cal              <= 1'b0;
      data_mode        <= 1'b0;
      release_req      <= 1'b0;
      freeze_req       <= 1'b0;
      cal_req          <= 1'b0;
      word_reset       <= 1'b0;
    end else begin
      state            <= next;
      return_to_warmup <= return_next;

      if (next != state)
        timer <= timer_limit;
      else if (!expired)
        timer <= timer - 16'd1;

      if (state == SLEEP && next == SLEEP && refresh_en)
        refresh_count <= refresh_count + REFRESH_BITS'(1);
      else
        refresh_count <= REFRESH_BITS'(1);

      // enables follow the next state, so every output is a flop
      en_bias     <= enables[4];
      en_ctle     <= enables[4];
      en_clk      <= enables[3];
      arm         <= enables[2];
      force_fire  <= enables[1];
      cal         <= enables[0];

      // Data mode changes only while the ring is held or stopped: it rises
      // with arm on entering ARMED and falls with en_clk.
      data_mode <= next == ARMED || next == RUN || next == STOP_CHECK || next == STOP_FREEZE
                   || next == STOP_RELEASE || (next == RING_STOP && data_mode);
      release_req <= next == RUN || next == STOP_CHECK;
      freeze_req  <= next == STOP_FREEZE;
      cal_req     <= next == OFFSET;

      // hold the word domain in reset after a lost handshake until the next start
      if (word_reset_set)
        word_reset <= 1'b1;
      else if (next == FREQ || next == OFFSET || next == ARMED)
        word_reset <= 1'b0;
    end
  end

  // calibration bookkeeping
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      freq_pending     <= 1'b1;
      offset_pending   <= 1'b1;
      search_pending   <= 1'b1;
      search_request   <= 1'b1;
      search_token     <= 1'b0;
      served_copy      <= 1'b0;
      freq_done_flag   <= 1'b0;
      offset_done_flag <= 1'b0;
      start_done_flag  <= 1'b0;
      sd_restart       <= 1'b0;
    end else begin
      sd_restart <= 1'b0;

      // Set the search token only on entering ARMED, where the word domain
      // is idle and the last stop has told which token it served. A token
      // that differs from the served one starts one search, however many
      // requests came before it, and a cancelled request takes it back. A bus
      // write in the same cycle is taken after this.
      if (capture_stop)
        served_copy <= start_served_token;
      if (next == ARMED && state != ARMED) begin
        if (search_request) begin
          search_token   <= ~served_copy;
          search_request <= 1'b0;
        end else if (!search_pending) begin
          search_token <= served_copy;
        end
      end

      if (train) begin
        freq_pending     <= 1'b1;
        offset_pending   <= 1'b1;
        search_pending   <= 1'b1;
        search_request   <= 1'b1;
        freq_done_flag   <= 1'b0;
        offset_done_flag <= 1'b0;
        start_done_flag  <= 1'b0;
        sd_restart       <= 1'b1;
      end else if (pending_write) begin
        // let the host ask for or cancel each calibration
        freq_pending   <= pending_value[0];
        offset_pending <= pending_value[1];
        search_pending <= pending_value[2];
        if (!pending_value[2])
          search_request <= 1'b0;
        else if (!search_pending)
          search_request <= 1'b1;
      end else begin
        if (state == FREQ && freq_done) begin
          freq_pending   <= 1'b0;
          freq_done_flag <= 1'b1;
        end

        if (state == OFFSET && next == OFFSET_RELEASE) begin
          offset_pending   <= 1'b0;
          offset_done_flag <= capture_cal;
        end

        // The word domain's search state is stable here, because it is
        // frozen and has acknowledged.
        if (capture_stop && search_pending && !search_request && !start_searching
            && start_served_token == search_token) begin
          search_pending  <= 1'b0;
          start_done_flag <= 1'b1;
        end
      end

      // a word-domain reset forgets the served token and any search underway
      if (word_reset_set) begin
        served_copy <= 1'b0;
        if (search_pending)
          search_request <= 1'b1;
      end
    end
  end

  assign pending   = {search_pending, offset_pending, freq_pending};
  assign arm_entry = next == ARMED && state != ARMED;

  // status
  always_comb begin
    stopping    = 1'b0;
    calibrating = 1'b0;
    refreshing  = 1'b0;
    case (state)
      SLEEP:                   state_code = 2'd0;
      WARMUP:                  state_code = 2'd1;
      ARMED:                   state_code = 2'd2;
      RUN:                     state_code = 2'd3;
      FREQ, OFFSET, OFFSET_RELEASE: begin
        state_code  = 2'd1;
        calibrating = 1'b1;
      end
      STOP_CHECK, STOP_FREEZE, STOP_RELEASE: begin
        state_code = 2'd3;
        stopping   = 1'b1;
      end
      RING_STOP, CLOCK_STOP: begin
        state_code = return_to_warmup ? 2'd1 : 2'd0;
        stopping   = 1'b1;
      end
      REFRESH_WARMUP, REFRESH: begin
        state_code = 2'd0;
        refreshing = 1'b1;
      end
      default:                 state_code = 2'd0;
    endcase
  end

endmodule
