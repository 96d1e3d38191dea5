// Deserialiser 8:16

module rudi_deser (
  input  logic        clk_div,
  input  logic        rst_div_n,
  input  logic        rst_burst_n,
  input  logic        data_mode,
  input  logic [7:0]  dat,
  input  logic [7:0]  edg,
  output logic        word_clk,
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic        data_valid,
  output logic [15:0] edge_count_gray
);

  logic [7:0]  data_first;
  logic [7:0]  edge_first;
  logic [15:0] data_div;
  logic [15:0] edge_div;
  logic        div_valid;
  logic [3:0]  count_low;
  logic [11:0] count_high;
  logic        low_full;
  logic [15:0] edge_count;

  // Word clock, and both halves of each word on clk_div. The burst reset
  // holds the divider from each ring stop to the next start, so every
  // burst begins with the first half of a word. A word is valid when it
  // is whole and was taken in data mode.
  always_ff @(posedge clk_div or negedge rst_burst_n) begin
    if (!rst_burst_n) begin
      word_clk   <= 1'b0;
      data_first <= '0;
      edge_first <= '0;
      data_div   <= '0;
      edge_div   <= '0;
      div_valid  <= 1'b0;
    end else begin
      word_clk <= ~word_clk;
      if (!word_clk) begin
        data_first <= dat;
        edge_first <= edg;
      end else begin
        data_div  <= {dat, data_first};
        edge_div  <= {edg, edge_first};
        div_valid <= data_mode;
      end
    end
  end

  // The word changes on the clk_div edge where the word clock falls. A plain
  // register takes it half a word period later on the rising word clock,
  // so the word logic gets a whole word period, and only clk_div samples
  // the retimer outputs.
  always_ff @(posedge word_clk or negedge rst_burst_n) begin
    if (!rst_burst_n) begin
      data_word  <= '0;
      edge_word  <= '0;
      data_valid <= 1'b0;
    end else begin
      data_word  <= data_div;
      edge_word  <= edge_div;
      data_valid <= div_valid;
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
