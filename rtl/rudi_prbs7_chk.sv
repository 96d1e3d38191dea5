// PRBS7 checker

module rudi_prbs7_chk (
  input  logic        word_clk,
  input  logic        rst_burst_n,
  input  logic        delivering,
  input  logic [15:0] data_word,
  output logic [15:0] error_count,
  output logic        locked
);

  localparam int LOCK_BITS = 64;
  localparam int UNLOCK_ERRORS = 8;

  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] checked;
  logic [15:0] wrong;
  logic [15:0] checked_held;
  logic [15:0] wrong_held;
  logic        idle_held;
  logic        counted_held;
  logic [4:0]  checked_sum;
  logic [4:0]  wrong_sum;
  logic [4:0]  checked_count;
  logic [4:0]  wrong_count;
  logic        counted;
  logic [6:0]  good_bits;
  logic [4:0]  pending_errors;
  logic        idle_word;
  logic [16:0] error_sum;

  // Predict every bit from bits n-7 and n-6 (x^7 + x^6 + 1). A bit whose
  // seven predecessors are all zero is not checked, because the idle line
  // and the stale retimer bits at the start of a burst are steady zeros.
  assign stream = {data_word, history};

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      checked[i] = |stream[i+:7];
      wrong[i]   = checked[i] && (stream[i+7] != (stream[i] ^ stream[i+1]));
    end
  end

  always_comb begin
    checked_sum = '0;
    wrong_sum   = '0;
    for (int i = 0; i < 16; i++) begin
      checked_sum = checked_sum + 5'(checked_held[i]);
      wrong_sum   = wrong_sum + 5'(wrong_held[i]);
    end
  end

  // Errors of a word are counted one word later, and dropped when that
  // word is all zeros. PRBS7 never sends more than six zeros in a row, so
  // only the return of the idle line at the end of a burst is excused.
  // The checks of a word are registered, then counted, so the lock and the
  // error count act two words after the checker sees the word.
  assign error_sum = {1'b0, error_count} + (idle_word ? 17'd0 : 17'(pending_errors));

  always_ff @(posedge word_clk or negedge rst_burst_n) begin
    if (!rst_burst_n) begin
      history        <= '0;
      checked_held   <= '0;
      wrong_held     <= '0;
      idle_held      <= 1'b0;
      counted_held   <= 1'b0;
      checked_count  <= '0;
      wrong_count    <= '0;
      idle_word      <= 1'b0;
      counted        <= 1'b0;
      error_count    <= '0;
      locked         <= 1'b0;
      good_bits      <= '0;
      pending_errors <= '0;
    end else begin
      history       <= data_word[15:9];
      checked_held  <= checked;
      wrong_held    <= wrong;
      idle_held     <= data_word == 16'h0000;
      counted_held  <= delivering;
      checked_count <= checked_sum;
      wrong_count   <= wrong_sum;
      idle_word     <= idle_held;
      counted       <= counted_held && delivering;

      if (delivering && counted) begin
        pending_errors <= (locked && !idle_word) ? wrong_count : 5'd0;
        if (locked) begin
          // count errors, and drop lock on a burst of them
          error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
          if (wrong_count >= 5'(UNLOCK_ERRORS)) begin
            locked    <= 1'b0;
            good_bits <= '0;
          end
        end else if (wrong_count != 0) begin
          good_bits <= '0;
        end else if (7'(good_bits + 7'(checked_count)) >= 7'(LOCK_BITS)) begin
          locked <= 1'b1;
        end else begin
          good_bits <= good_bits + 7'(checked_count);
        end
      end
    end
  end

endmodule
