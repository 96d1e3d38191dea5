// Deserialiser 8:16

module rudi_deser (
  input  logic        clk_div,
  input  logic        rst_div_n,
  input  logic [7:0]  dat,
  input  logic [7:0]  edg,
  output logic        word_clk,
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic [15:0] edge_count_gray
);

  logic [7:0]  data_first;
  logic [7:0]  edge_first;
  logic [3:0]  count_low;
  logic [11:0] count_high;
  logic        low_full;
  logic [15:0] edge_count;

  // word clock, and the first half of each word
  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      word_clk   <= 1'b0;
      data_first <= '0;
      edge_first <= '0;
    end else begin
      word_clk <= ~word_clk;
      if (word_clk) begin
        data_first <= dat;
        edge_first <= edg;
      end
    end
  end

  // The word clock rises on the clk_div edge that brings the second half,
  // so the word is taken in the word domain and its logic gets a whole word
  // period. The retimer holds dat for 1.5 ns after clk_div, which covers
  // the word clock's delay behind clk_div.
  always_ff @(posedge word_clk or negedge rst_div_n) begin
    if (!rst_div_n) begin
      data_word <= '0;
      edge_word <= '0;
    end else begin
      data_word <= {dat, data_first};
      edge_word <= {edg, edge_first};
    end
  end

  // Count clk_div edges for frequency acquisition. The upper bits step
  // on a carry decided a cycle ahead, and the Gray code follows the count
  // a cycle later, so no path holds more than one short increment.
  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      count_low       <= '0;
      count_high      <= '0;
      low_full        <= 1'b0;
      edge_count_gray <= '0;
    end else begin
      count_low <= count_low + 4'd1;
      low_full  <= count_low == 4'd14;
      if (low_full)
        count_high <= count_high + 12'd1;
      edge_count_gray <= edge_count ^ (edge_count >> 1);
    end
  end

  assign edge_count = {count_high, count_low};

endmodule
