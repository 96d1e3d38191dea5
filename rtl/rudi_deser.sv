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
  logic [15:0] edge_count;
  logic [15:0] edge_count_next;

  assign edge_count_next = edge_count + 16'd1;

  // The word changes on the clk_div edge where word_clk falls, so the word
  // domain samples it half a word period later, at the next rising word_clk.
  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      word_clk        <= 1'b0;
      data_first      <= '0;
      edge_first      <= '0;
      data_word       <= '0;
      edge_word       <= '0;
      edge_count      <= '0;
      edge_count_gray <= '0;
    end else begin
      word_clk <= ~word_clk;

      // collect the two halves
      if (!word_clk) begin
        data_first <= dat;
        edge_first <= edg;
      end else begin
        data_word <= {dat, data_first};
        edge_word <= {edg, edge_first};
      end

      // count edges for frequency acquisition
      edge_count      <= edge_count_next;
      edge_count_gray <= edge_count_next ^ (edge_count_next >> 1);
    end
  end

endmodule
