// Refresh period of the sequencer on a shortened count

`timescale 1ns / 1ps

module refresh_period_tb;

  localparam int SHIFT = 0;

  logic        ref_clk = 1'b0;
  logic        rst_ref_n;
  logic        refresh_en = 1'b0;
  logic [15:0] refresh_period = 16'd3;
  logic        freq_done = 1'b0;
  logic        en_bias, en_ctle, en_clk, arm, force_fire, cal, data_mode;
  logic        release_req, freeze_req, cal_req, search_token, word_reset;
  logic        freq_start_full, freq_start_track, freq_abort;
  logic        capture_stop, capture_cal, wake_clear, arm_timeout_set, stop_timeout_set, sd_restart;
  logic [1:0]  state_code;
  logic        stopping, calibrating, refreshing;
  logic        freq_done_flag, offset_done_flag, start_done_flag;
  logic [2:0]  pending;

  int checks = 0;
  int failures = 0;

  rudi_seq #(.REFRESH_SHIFT(SHIFT)) seq (
    .ref_clk, .rst_ref_n, .fire(1'b0), .wake(1'b0), .train(1'b0), .pending_write(1'b0),
    .pending_value(3'd0), .refresh_en, .refresh_period, .warmup_cycles(16'd3),
    .arm_timeout(16'd2048), .freeze_ack(1'b0), .cal_ack(1'b0), .freq_done,
    .start_searching(1'b0), .start_served_token(1'b0),
    .en_bias, .en_ctle, .en_clk, .arm, .force_fire, .cal, .data_mode,
    .release_req, .freeze_req, .cal_req, .search_token, .word_reset,
    .freq_start_full, .freq_start_track, .freq_abort,
    .capture_stop, .capture_cal, .wake_clear, .arm_timeout_set, .stop_timeout_set,
    .sd_restart, .state_code, .stopping, .calibrating, .refreshing,
    .freq_done_flag, .offset_done_flag, .start_done_flag, .pending
  );

  always #4 ref_clk = ~ref_clk;

  // the frequency search answers 20 cycles after it starts
  always @(posedge ref_clk) begin
    if (freq_start_track) begin
      repeat (20) @(posedge ref_clk);
      freq_done <= 1'b1;
      @(posedge ref_clk);
      freq_done <= 1'b0;
    end
  end

  // count the refreshes and the SLEEP cycles ahead of each
  int refreshes = 0;
  int sleep_cycles = 0;
  int last_gap = -1;

  always @(posedge ref_clk) begin
    if (seq.state == seq.SLEEP) begin
      sleep_cycles++;
    end else if (seq.state == seq.REFRESH_WARMUP && seq.timer == seq.warmup_cycles - 16'd1) begin
      refreshes++;
      last_gap     = sleep_cycles;
      sleep_cycles = 0;
    end else begin
      sleep_cycles = 0;
    end
  end

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic gap_of(input int period);
    int counted;
    @(negedge ref_clk);
    refresh_period = 16'(period);
    counted = refreshes;
    wait (refreshes == counted + 2);
    $display("refresh_period_tb: period %0d: %0d sleep cycles between refreshes", period, last_gap);
    check(last_gap == period << SHIFT, $sformatf("period %0d refreshes after %0d sleep cycles",
                                                 period, period << SHIFT));
  endtask

  int counted;

  initial begin
    $display("refresh_period_tb: reset, refresh count shortened to %0d bits", 16 + SHIFT);
    rst_ref_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1 rst_ref_n = 1'b1;
    refresh_en = 1'b1;

    // non-zero periods, in both orders
    gap_of(3);
    gap_of(5);
    gap_of(2);

    // period 0 never refreshes, past the count's wrap
    @(negedge ref_clk);
    refresh_period = 16'd0;
    repeat (40) @(posedge ref_clk);
    counted = refreshes;
    repeat ((1 << (16 + SHIFT)) + 2000) @(posedge ref_clk);
    $display("refresh_period_tb: period 0: %0d refreshes in %0d cycles", refreshes - counted,
             (1 << (16 + SHIFT)) + 2000);
    check(refreshes == counted, "period 0 disables the refresh");

    // and a period written afterwards starts it again
    gap_of(4);

    $display("refresh_period_tb: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
