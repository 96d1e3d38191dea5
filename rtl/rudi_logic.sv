// RUDI receiver logic

module rudi_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  input  logic        clk_div,
  input  logic [7:0]  dat,
  input  logic [7:0]  edg,
  input  logic        fire,
  output logic        en_bias,
  output logic        en_ctle,
  output logic        en_clk,
  output logic        arm,
  output logic        \force ,
  output logic        cal,
  output logic [3:0]  ctle_code,
  output logic [3:0]  dco_band,
  output logic [9:0]  dco_code,
  output logic [6:0]  sd_code,
  output logic [47:0] trim,
  output logic        word_clk,
  output logic [15:0] word,
  output logic        word_valid
);

  // resets
  logic rst_ref_n;
  logic rst_div_n;
  logic rst_word_n;
  logic rst_burst_n;
  logic burst_async_n;
  logic word_reset;
  logic word_reset_n;

  assign word_reset_n = rst_n & ~word_reset;

  rudi_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  rudi_reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));
  rudi_reset_sync word_reset_sync (.clk(word_clk), .rst_n(word_reset_n), .rst_sync_n(rst_word_n));

  // The burst reset holds the word output from every clock stop until the
  // second clk_div edge after the ring starts. en_clk changes only while
  // the ring is held, so its release never meets a clock edge.
  assign burst_async_n = rst_n & en_clk;
  rudi_reset_sync burst_reset_sync (.clk(clk_div), .rst_n(burst_async_n), .rst_sync_n(rst_burst_n));

  // reference domain
  logic        wake;
  logic        train;
  logic        pending_write;
  logic [2:0]  pending;
  logic        refresh_en;
  logic [3:0]  band_held;
  logic [9:0]  code_held;
  logic [47:0] trim_held;
  logic [15:0] warmup_cycles;
  logic [15:0] arm_timeout;
  logic [15:0] refresh_period;
  logic [15:0] freq_target;
  logic        word_cdr_enable;
  logic [7:0]  word_cdr_gain;
  logic [9:0]  word_dco_code;
  logic [11:0] word_fraction;
  logic [6:0]  word_sd_code;
  logic [3:0]  word_observe_words;
  logic [7:0]  word_deadband;
  logic [4:0]  word_step_words;

  logic        release_req;
  logic        freeze_req;
  logic        cal_req;
  logic        search_token;
  logic        data_mode;
  logic        freq_start_full;
  logic        freq_start_track;
  logic        freq_abort;
  logic        capture_stop;
  logic        capture_cal;
  logic        wake_clear;
  logic        arm_timeout_set;
  logic        stop_timeout_set;
  logic        sd_restart;
  logic        arm_entry;
  logic [1:0]  state_code;
  logic        stopping;
  logic        calibrating;
  logic        refreshing;
  logic        freq_done_flag;
  logic        offset_done_flag;
  logic        start_done_flag;

  logic        freq_done;
  logic        freq_write;
  logic [3:0]  freq_band;
  logic [9:0]  freq_code;
  logic signed [15:0] freq_error;

  // clk_div domain
  logic [15:0] data_word;
  logic [15:0] edge_word;
  logic [15:0] edge_count_gray;
  logic        data_mode_div;
  logic        data_valid;

  // word domain
  logic              running;
  logic              start;
  logic              cdr_owns;
  logic              freeze_ack;
  logic              freeze_seen;
  logic              stream_stopped;
  logic              delivering;
  logic [9:0]        cdr_code;
  logic [11:0]       cdr_fraction;
  logic signed [5:0] phase_count;
  logic [15:0]       burst_words;
  logic [15:0]       burst_errors;
  logic              burst_locked;
  logic [6:0]        start_proposal;
  logic              start_searching;
  logic              start_served_token;
  logic              cal_owns;
  logic              cal_ack;
  logic [47:0]       cal_trim;
  logic [7:0]        cal_flags;

  rudi_regs regs (
    .ref_clk, .rst_ref_n, .addr, .wdata, .we, .rdata,
    .state_code, .stopping, .calibrating, .refreshing,
    .freq_done_flag, .offset_done_flag, .start_done_flag,
    .wake_clear, .arm_timeout_set, .stop_timeout_set,
    .capture_stop, .capture_cal, .sd_restart, .arm_entry,
    .word_busy(release_req | freeze_req | cal_req), .pending,
    .freq_write, .freq_band, .freq_code, .freq_error,
    .cdr_code, .cdr_fraction, .start_proposal, .burst_words, .burst_errors, .burst_locked,
    .cal_trim, .cal_flags,
    .wake, .train, .pending_write, .refresh_en, .ctle_code,
    .dco_band(band_held), .dco_code(code_held), .sd_code, .trim(trim_held),
    .warmup_cycles, .arm_timeout, .refresh_period, .freq_target,
    .word_cdr_enable, .word_cdr_gain, .word_dco_code, .word_fraction, .word_sd_code,
    .word_observe_words, .word_deadband, .word_step_words
  );

  rudi_seq seq (
    .ref_clk, .rst_ref_n, .fire, .wake, .train, .pending_write,
    .pending_value(wdata[2:0]), .refresh_en,
    .refresh_period, .warmup_cycles, .arm_timeout,
    .freeze_ack, .cal_ack, .freq_done, .start_searching, .start_served_token,
    .en_bias, .en_ctle, .en_clk, .arm, .force_fire(\force ), .cal, .data_mode,
    .release_req, .freeze_req, .cal_req, .search_token, .word_reset,
    .freq_start_full, .freq_start_track, .freq_abort,
    .capture_stop, .capture_cal, .wake_clear, .arm_timeout_set, .stop_timeout_set,
    .sd_restart, .arm_entry, .state_code, .stopping, .calibrating, .refreshing,
    .freq_done_flag, .offset_done_flag, .start_done_flag, .pending
  );

  rudi_freq_acq freq_acq (
    .ref_clk, .rst_ref_n, .edge_count_gray,
    .start_full(freq_start_full), .start_track(freq_start_track), .abort(freq_abort),
    .target(freq_target), .band_in(band_held), .code_in(code_held),
    .done(freq_done), .write(freq_write),
    .band_out(freq_band), .code_out(freq_code), .error(freq_error)
  );

  // Data mode changes while the ring is held, and this synchroniser runs
  // through the burst reset, so it has passed data mode on the second
  // clk_div edge, two edges before the first word is whole. It takes rst_n
  // unsynchronised, because clk_div cannot run until the sequencer has
  // left reset and raised en_clk.
  rudi_sync mode_sync (
    .clk(clk_div), .rst_n(rst_n), .async_in(data_mode), .sync_out(data_mode_div)
  );

  rudi_deser deser (
    .clk_div, .rst_div_n, .rst_burst_n, .data_mode(data_mode_div), .dat, .edg,
    .word_clk, .data_word, .edge_word, .data_valid, .edge_count_gray
  );

  rudi_cdr cdr (
    .word_clk, .rst_word_n, .release_req, .freeze_req,
    .cdr_enable(word_cdr_enable),
    .gain_proportional(word_cdr_gain[3:0]), .gain_integral(word_cdr_gain[7:4]),
    .held_code(word_dco_code), .held_fraction(word_fraction), .data_word, .edge_word,
    .running, .start, .owns(cdr_owns), .freeze_ack, .freeze_seen,
    .code(cdr_code), .fraction(cdr_fraction), .phase_count
  );

  rudi_prbs7_chk prbs7_chk (
    .word_clk, .rst_burst_n, .delivering, .data_word,
    .error_count(burst_errors), .locked(burst_locked)
  );

  rudi_start_cal start_cal (
    .word_clk, .rst_word_n, .running, .start, .phase_count,
    .search_token, .held_code(word_sd_code),
    .observe_words(word_observe_words), .deadband(word_deadband),
    .proposal(start_proposal), .searching(start_searching),
    .served_token(start_served_token)
  );

  rudi_offset_cal offset_cal (
    .word_clk, .rst_word_n, .cal_req, .step_words(word_step_words),
    .data_word, .edge_word,
    .owns(cal_owns), .done(cal_ack), .trim(cal_trim), .flags(cal_flags)
  );

  // The word domain drives the codes only while it owns them, and it hands
  // them back only after the sequencer has copied its values.
  assign dco_band = band_held;
  assign dco_code = cdr_owns ? cdr_code : code_held;
  assign trim     = cal_owns ? cal_trim : trim_held;

  // Received words. Every full word of a data burst goes out from the
  // first clk_div edges on, without waiting for the loops' release, until
  // the word domain sees the freeze request of the stop.
  assign delivering = data_valid & ~stream_stopped & ~freeze_seen;

  always_ff @(posedge word_clk or negedge rst_burst_n) begin
    if (!rst_burst_n) begin
      word           <= '0;
      word_valid     <= 1'b0;
      stream_stopped <= 1'b0;
      burst_words    <= '0;
    end else begin
      word       <= data_word;
      word_valid <= delivering;
      if (freeze_seen)
        stream_stopped <= 1'b1;
      if (delivering && burst_words != 16'hffff)
        burst_words <= burst_words + 16'd1;
    end
  end

endmodule
