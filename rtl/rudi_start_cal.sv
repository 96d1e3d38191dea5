// Start-delay calibration

module rudi_start_cal (
  input  logic              word_clk,
  input  logic              rst_word_n,
  input  logic              running,
  input  logic              start,
  input  logic signed [5:0] phase_count,
  input  logic              search_token,
  input  logic [6:0]        held_code,
  input  logic [3:0]        observe_words,
  input  logic [7:0]        deadband,
  output logic [6:0]        proposal,
  output logic              searching,
  output logic              served_token
);

  logic              token_sync;
  logic [4:0]        words_seen;
  logic              decided;
  logic signed [9:0] phase_sum;
  logic signed [9:0] phase_total;
  logic [6:0]        base;
  logic [6:0]        step;
  logic signed [9:0] limit;
  logic signed [8:0] moved;
  logic              late_start;
  logic              early_start;
  logic [4:0]        judge_word;

  rudi_sync token_synchroniser (
    .clk(word_clk), .rst_n(rst_word_n),
    .async_in(search_token), .sync_out(token_sync)
  );

  // A search ignores the deadband
  assign limit = searching ? 10'sd0 : signed'({2'b00, deadband});

  assign phase_total = phase_sum + 10'(phase_count);
  assign judge_word  = {1'b0, observe_words} + 5'd2;

  // Late sampling means the ring starts late, so the delay code falls.
  always_comb begin
    if (late_start)
      moved = signed'({2'b00, base}) - signed'({2'b00, step});
    else if (early_start)
      moved = signed'({2'b00, base}) + signed'({2'b00, step});
    else
      moved = signed'({2'b00, base});
  end

  always_ff @(posedge word_clk or negedge rst_word_n) begin
    if (!rst_word_n) begin
      words_seen   <= '0;
      decided      <= 1'b0;
      phase_sum    <= '0;
      late_start   <= 1'b0;
      early_start  <= 1'b0;
      base         <= '0;
      step         <= 7'd1;
      proposal     <= '0;
      searching    <= 1'b0;
      served_token <= 1'b0;
    end else if (start) begin
      // take the code of this burst, and begin a search on a new token
      words_seen <= '0;
      decided    <= 1'b0;
      phase_sum  <= '0;
      base       <= held_code;
      proposal   <= held_code;
      if (token_sync != served_token) begin
        served_token <= token_sync;
        searching    <= 1'b1;
        step         <= 7'd16;
      end else if (!searching) begin
        step <= 7'd1;
      end
    end else if (running && !decided) begin
      // Sum the phase corrections of the first words. phase_count lags the
      // words by two, so the first two values are the CDR pipeline's zeros.
      words_seen <= words_seen + 5'd1;
      if (words_seen > 5'd1 && words_seen < judge_word)
        phase_sum <= phase_total;

      // judge the sum, then move the code a word later
      if (words_seen == judge_word) begin
        late_start  <= phase_sum > limit;
        early_start <= phase_sum < -limit;
      end

      if (words_seen == judge_word + 5'd1) begin
        decided <= 1'b1;
        if (moved < 0)
          proposal <= '0;
        else if (moved > 9'sd127)
          proposal <= 7'd127;
        else
          proposal <= moved[6:0];

        if (searching) begin
          if (step == 7'd1)
            searching <= 1'b0;
          else
            step <= step >> 1;
        end
      end
    end
  end

endmodule
