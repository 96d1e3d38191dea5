// Register block

module rudi_regs (
  input  logic               ref_clk,
  input  logic               rst_ref_n,
  input  logic [4:0]         addr,
  input  logic [15:0]        wdata,
  input  logic               we,
  output logic [15:0]        rdata,

  // sequencer status and strobes
  input  logic [1:0]         state_code,
  input  logic               stopping,
  input  logic               calibrating,
  input  logic               refreshing,
  input  logic               freq_done_flag,
  input  logic               offset_done_flag,
  input  logic               start_done_flag,
  input  logic               wake_clear,
  input  logic               arm_timeout_set,
  input  logic               stop_timeout_set,
  input  logic               capture_stop,
  input  logic               capture_cal,
  input  logic               sd_restart,
  input  logic               arm_entry,
  input  logic               word_busy,
  input  logic [2:0]         pending,

  // frequency acquisition
  input  logic               freq_write,
  input  logic [3:0]         freq_band,
  input  logic [9:0]         freq_code,
  input  logic signed [15:0] freq_error,

  // word-domain results, stable whenever a capture strobe is high
  input  logic [9:0]         cdr_code,
  input  logic [11:0]        cdr_fraction,
  input  logic [6:0]         start_proposal,
  input  logic [15:0]        burst_words,
  input  logic [15:0]        burst_errors,
  input  logic               burst_locked,
  input  logic [47:0]        cal_trim,
  input  logic [7:0]         cal_flags,

  // control
  output logic               wake,
  output logic               train,
  output logic               pending_write,
  output logic               refresh_en,
  output logic [3:0]         ctle_code,
  output logic [3:0]         dco_band,
  output logic [9:0]         dco_code,
  output logic [6:0]         sd_code,
  output logic [47:0]        trim,
  output logic [15:0]        warmup_cycles,
  output logic [15:0]        arm_timeout,
  output logic [15:0]        refresh_period,
  output logic [15:0]        freq_target,

  // copies for the word domain, held while it runs
  output logic               word_cdr_enable,
  output logic [7:0]         word_cdr_gain,
  output logic [9:0]         word_dco_code,
  output logic [11:0]        word_fraction,
  output logic [6:0]         word_sd_code,
  output logic [3:0]         word_observe_words,
  output logic [7:0]         word_deadband,
  output logic [4:0]         word_step_words
);

  localparam logic [4:0] CTRL           = 5'd0;
  localparam logic [4:0] STATUS         = 5'd1;
  localparam logic [4:0] CTLE_CODE      = 5'd2;
  localparam logic [4:0] DCO_BAND       = 5'd3;
  localparam logic [4:0] DCO_CODE       = 5'd4;
  localparam logic [4:0] CDR_GAIN       = 5'd5;
  localparam logic [4:0] SD_CODE        = 5'd6;
  localparam logic [4:0] TRIM_FIRST     = 5'd7;
  localparam logic [4:0] TRIM_LAST      = 5'd14;
  localparam logic [4:0] WARMUP_CYCLES  = 5'd15;
  localparam logic [4:0] ARM_TIMEOUT    = 5'd16;
  localparam logic [4:0] OFFSET_FLAGS   = 5'd17;
  localparam logic [4:0] PRBS_ERRORS    = 5'd18;
  localparam logic [4:0] WORD_COUNT     = 5'd19;
  localparam logic [4:0] REFRESH_PERIOD = 5'd20;
  localparam logic [4:0] FREQ_TARGET    = 5'd21;
  localparam logic [4:0] START_CAL      = 5'd22;
  localparam logic [4:0] OFFSET_CAL     = 5'd23;
  localparam logic [4:0] FREQ_ERROR     = 5'd24;
  localparam logic [4:0] CAL_PENDING    = 5'd25;
  localparam logic [4:0] CDR_FRACTION   = 5'd26;

  localparam logic [6:0] SD_MIDDLE = 7'd64;

  logic        cdr_enable;
  logic [7:0]  cdr_gain;
  logic [3:0]  observe_words;
  logic [7:0]  deadband;
  logic [4:0]  step_words;
  logic [7:0]  offset_flags;
  logic [15:0] prbs_errors;
  logic [15:0] word_count;
  logic [11:0] fraction_held;
  logic        prbs_locked;
  logic        restart_owed;
  logic        arm_timeout_flag;
  logic        stop_timeout_flag;
  logic signed [15:0] freq_error_held;
  logic [16:0] error_sum;
  logic        write_trim;
  logic [2:0]  trim_index;

  assign error_sum     = {1'b0, prbs_errors} + {1'b0, burst_errors};
  assign pending_write = we && addr == CAL_PENDING;
  assign write_trim = we && addr >= TRIM_FIRST && addr <= TRIM_LAST;
  assign trim_index = 3'(addr - TRIM_FIRST);

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      wake              <= 1'b0;
      train             <= 1'b0;
      refresh_en        <= 1'b0;
      cdr_enable        <= 1'b1;
      ctle_code         <= 4'd8;
      dco_band          <= 4'd7;
      dco_code          <= 10'd512;
      cdr_gain          <= 8'h6e;
      sd_code           <= SD_MIDDLE;
      trim              <= '0;
      warmup_cycles     <= 16'd3;
      arm_timeout       <= 16'd2048;
      refresh_period    <= 16'd128;
      freq_target       <= 16'd16384;
      observe_words     <= 4'd4;
      deadband          <= 8'd4;
      step_words        <= 5'd16;
      offset_flags      <= '0;
      prbs_errors       <= '0;
      word_count        <= '0;
      fraction_held     <= '0;
      prbs_locked       <= 1'b0;
      restart_owed      <= 1'b0;
      arm_timeout_flag  <= 1'b0;
      stop_timeout_flag <= 1'b0;
      freq_error_held   <= '0;
    end else begin
      train <= 1'b0;

      // bus writes
      if (we) begin
        case (addr)
          CTRL: begin
            wake       <= wdata[0];
            train      <= wdata[1];
            refresh_en <= wdata[3];
            cdr_enable <= wdata[4];
            if (wdata[2])
              prbs_errors <= '0;
          end
          STATUS: begin
            if (wdata[7])
              arm_timeout_flag <= 1'b0;
            if (wdata[10])
              stop_timeout_flag <= 1'b0;
          end
          CTLE_CODE:      ctle_code <= wdata[3:0];
          DCO_BAND:       dco_band <= wdata[3:0];
          DCO_CODE:       dco_code <= wdata[9:0];
          CDR_GAIN:       cdr_gain <= wdata[7:0];
          SD_CODE: begin
            sd_code      <= wdata[6:0];
            restart_owed <= 1'b0;
          end
          WARMUP_CYCLES:  warmup_cycles <= wdata == 0 ? 16'd1 : wdata;
          ARM_TIMEOUT:    arm_timeout <= wdata;
          REFRESH_PERIOD: refresh_period <= wdata;
          FREQ_TARGET:    freq_target <= wdata;
          START_CAL: begin
            observe_words <= wdata[3:0];
            deadband      <= wdata[11:4];
          end
          OFFSET_CAL:     step_words <= wdata[4:0] == 0 ? 5'd1 : wdata[4:0];
          CAL_PENDING: begin
            if (!wdata[2])
              restart_owed <= 1'b0;
          end
          default: ;
        endcase
        if (write_trim)
          trim[6*trim_index +: 6] <= wdata[5:0];
      end

      // Updates from the logic come after the bus, so they win a collision
      if (wake_clear)
        wake <= 1'b0;
      if (arm_timeout_set)
        arm_timeout_flag <= 1'b1;
      if (stop_timeout_set)
        stop_timeout_flag <= 1'b1;
      // A train restarts START from the middle code at once, and again on
      // the next entry to ARMED, because a stop's capture in between
      // overwrites the code. A later write of SD_CODE or a cancelled START
      // takes the second restart back.
      if (sd_restart) begin
        sd_code      <= SD_MIDDLE;
        restart_owed <= 1'b1;
      end

      // a held code that changes takes no fraction
      if ((we && addr == DCO_BAND && wdata[3:0] != dco_band)
          || (we && addr == DCO_CODE && wdata[9:0] != dco_code)
          || (freq_write && (freq_band != dco_band || freq_code != dco_code)))
        fraction_held <= '0;

      if (freq_write) begin
        dco_band        <= freq_band;
        dco_code        <= freq_code;
        freq_error_held <= freq_error;
      end

      if (capture_stop) begin
        dco_code      <= cdr_code;
        fraction_held <= cdr_fraction;
        sd_code       <= start_proposal;
        word_count    <= burst_words;
        prbs_errors   <= error_sum[16] ? 16'hffff : error_sum[15:0];
        prbs_locked   <= burst_locked;
      end

      if (arm_entry && restart_owed && !sd_restart) begin
        sd_code      <= SD_MIDDLE;
        restart_owed <= 1'b0;
      end

      if (capture_cal) begin
        trim         <= cal_trim;
        offset_flags <= cal_flags;
      end
    end
  end

  // Copies for the word domain. They are frozen from the edge that raises
  // a request, and the word domain reads them only after synchronising
  // that request, so they have been stable for a word period or more.
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      word_cdr_enable    <= 1'b1;
      word_cdr_gain      <= 8'h6e;
      word_dco_code      <= 10'd512;
      word_fraction      <= '0;
      word_sd_code       <= SD_MIDDLE;
      word_observe_words <= 4'd4;
      word_deadband      <= 8'd4;
      word_step_words    <= 5'd16;
    end else if (!word_busy) begin
      word_cdr_enable    <= cdr_enable;
      word_cdr_gain      <= cdr_gain;
      word_dco_code      <= dco_code;
      word_fraction      <= fraction_held;
      word_sd_code       <= sd_code;
      word_observe_words <= observe_words;
      word_deadband      <= deadband;
      word_step_words    <= step_words;
    end
  end

  // read back
  always_comb begin
    rdata = '0;
    case (addr)
      CTRL:           rdata = {11'b0, cdr_enable, refresh_en, 2'b00, wake};
      STATUS:         rdata = {3'b000, refreshing, calibrating, stop_timeout_flag, prbs_locked,
                               |offset_flags, arm_timeout_flag, start_done_flag,
                               offset_done_flag, freq_done_flag,
                               freq_done_flag & offset_done_flag & start_done_flag,
                               stopping, state_code};
      CTLE_CODE:      rdata = {12'b0, ctle_code};
      DCO_BAND:       rdata = {12'b0, dco_band};
      DCO_CODE:       rdata = {6'b0, dco_code};
      CDR_GAIN:       rdata = {8'b0, cdr_gain};
      SD_CODE:        rdata = {9'b0, sd_code};
      WARMUP_CYCLES:  rdata = warmup_cycles;
      ARM_TIMEOUT:    rdata = arm_timeout;
      OFFSET_FLAGS:   rdata = {8'b0, offset_flags};
      PRBS_ERRORS:    rdata = prbs_errors;
      WORD_COUNT:     rdata = word_count;
      REFRESH_PERIOD: rdata = refresh_period;
      FREQ_TARGET:    rdata = freq_target;
      START_CAL:      rdata = {4'b0, deadband, observe_words};
      OFFSET_CAL:     rdata = {11'b0, step_words};
      FREQ_ERROR:     rdata = freq_error_held;
      CAL_PENDING:    rdata = {13'b0, pending};
      CDR_FRACTION:   rdata = {4'b0, fraction_held};
      default: begin
        if (addr >= TRIM_FIRST && addr <= TRIM_LAST)
          rdata = {10'b0, trim[6*trim_index +: 6]};
      end
    endcase
  end

endmodule
