// Words judged by the start-delay search

`timescale 1ns / 1ps

module start_words_tb;

  logic              word_clk = 1'b0;
  logic              rst_word_n;
  logic              release_req = 1'b0;
  logic [15:0]       data_word = '0;
  logic [15:0]       edge_word = '0;
  logic              running;
  logic              start;
  logic              owns;
  logic              freeze_ack;
  logic              freeze_seen;
  logic [9:0]        code;
  logic [11:0]       fraction;
  logic signed [5:0] phase_count;
  logic              search_token = 1'b0;
  logic [3:0]        observe_words = 4'd4;
  logic [6:0]        proposal;
  logic              searching;
  logic              served_token;

  int checks = 0;
  int failures = 0;

  rudi_cdr cdr (
    .word_clk, .rst_word_n, .release_req, .freeze_req(1'b0), .cdr_enable(1'b1),
    .gain_proportional(4'd14), .gain_integral(4'd6), .held_code(10'd512), .held_fraction(12'd0),
    .data_word, .edge_word, .running, .start, .owns, .freeze_ack, .freeze_seen,
    .code, .fraction, .phase_count
  );

  rudi_start_cal start_cal (
    .word_clk, .rst_word_n, .running, .start, .phase_count, .search_token,
    .held_code(7'd64), .observe_words, .deadband(8'd4),
    .proposal, .searching, .served_token
  );

  always #4 word_clk = ~word_clk;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // A word whose first transitions are all late (or all early) by the
  // edge samples, none at the word boundary.
  task automatic make_word(input int transitions, input logic late, input logic last,
                           output logic [15:0] data, output logic [15:0] edges);
    logic [16:0] bits;
    bits[0] = last;
    for (int i = 0; i < 16; i++)
      bits[i+1] = bits[i] ^ (i >= 1 && i <= transitions);
    data = bits[16:1];
    for (int i = 1; i < 16; i++)
      edges[i-1] = late ? bits[i+1] : bits[i];
    edges[15] = bits[16];
  endtask

  // One burst in which word k carries k + 1 transitions of one kind
  task automatic burst(input logic late, output int sum, output int moved);
    logic [15:0] d;
    logic [15:0] e;
    @(negedge word_clk);
    release_req = 1'b1;
    @(posedge running);
    for (int k = 0; k < 20; k++) begin
      @(negedge word_clk);
      make_word(k + 1 > 15 ? 15 : k + 1, late, data_word[15], d, e);
      data_word = d;
      edge_word = e;
    end
    repeat (4) @(negedge word_clk);
    sum   = int'(start_cal.phase_sum);
    moved = int'(proposal) - 64;
    release_req = 1'b0;
    data_word   = {16{data_word[15]}};
    edge_word   = {16{data_word[15]}};
    repeat (6) @(negedge word_clk);
  endtask

  int sum;
  int moved;
  int expected;
  logic [3:0] observe_words_list [3] = '{4'd1, 4'd2, 4'd4};

  initial begin
    $display("start_words_tb: START_CAL[3:0] words at settings 1, 2 and 4");
    foreach (observe_words_list[n]) begin
      rst_word_n = 1'b0;
      observe_words = observe_words_list[n];
      search_token = 1'b1;
      repeat (3) @(negedge word_clk);
      rst_word_n = 1'b1;
      repeat (3) @(negedge word_clk);
      expected = int'(observe_words) * (int'(observe_words) + 1) / 2;

      burst(1'b1, sum, moved);
      $display("start_words_tb: setting %0d, late words: sum %0d (expected %0d), code moved %0d",
               observe_words, sum, expected, moved);
      check(sum == expected, $sformatf("setting %0d sums words 0 to %0d of a late burst",
                                       observe_words, observe_words - 1));
      check(moved == -16, $sformatf("setting %0d: a late start lowers the code by the first step",
                                    observe_words));

      burst(1'b0, sum, moved);
      $display("start_words_tb: setting %0d, early words: sum %0d (expected %0d), code moved %0d",
               observe_words, sum, -expected, moved);
      check(sum == -expected, $sformatf("setting %0d sums words 0 to %0d of an early burst",
                                        observe_words, observe_words - 1));
      check(moved == 8, $sformatf("setting %0d: an early start raises the code by the second step",
                                  observe_words));
      check(searching, $sformatf("setting %0d: the search goes on after two bursts", observe_words));
    end
    $display("start_words_tb: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
