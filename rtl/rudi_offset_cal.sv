// Slicer offset calibration

module rudi_offset_cal (
  input  logic        word_clk,
  input  logic        rst_word_n,
  input  logic        cal_req,
  input  logic [4:0]  step_words,
  input  logic [15:0] data_word,
  input  logic [15:0] edge_word,
  output logic        owns,
  output logic        done,
  output logic [47:0] trim,
  output logic [7:0]  flags
);

  localparam int SETTLE_WORDS = 3;

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, EVALUATE, APPLY, FINISHED} state_t;

  state_t      state;
  logic        cal_sync;
  logic [4:0]  word_index;
  logic        first;
  logic [7:0]  polarity;
  logic [7:0]  finished;
  logic [4:0]  magnitude [8];
  logic [7:0]  ones [8];
  logic [7:0]  ones_previous [8];
  logic [7:0]  half;
  logic [7:0]  distance [8];
  logic [7:0]  distance_previous [8];
  logic [7:0]  step_back;
  logic [2:0]  word_ones [8];
  logic [7:0]  majority;
  logic [7:0]  finished_next;
  logic [7:0]  flags_next;
  logic [7:0]  majority_held;
  logic [7:0]  finished_held;
  logic [7:0]  flags_held;
  logic [7:0]  step_back_held;
  logic [15:0] samples [2];

  rudi_sync cal_synchroniser (
    .clk(word_clk), .rst_n(rst_word_n),
    .async_in(cal_req), .sync_out(cal_sync)
  );

  // Data slicer k takes bits k, k+4, k+8 and k+12 of a word, and the edge
  // slicers follow the same pattern.
  assign samples[0] = data_word;
  assign samples[1] = edge_word;

  assign half = {2'b00, step_words, 1'b0};

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      distance[k]          = ones[k] > half ? ones[k] - half : half - ones[k];
      distance_previous[k] = ones_previous[k] > half ? ones_previous[k] - half
                                                     : half - ones_previous[k];
    end
  end

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      word_ones[k] = 3'(samples[k/4][k%4]) + 3'(samples[k/4][k%4+4])
                   + 3'(samples[k/4][k%4+8]) + 3'(samples[k/4][k%4+12]);
      majority[k]  = ones[k] > half;
    end
  end

  // A slicer is done when its decisions change sign, and it keeps the last
  // step or the one before, whichever split its decisions more evenly. It
  // is flagged when the magnitude is at full scale and they still have not.
  always_comb begin
    finished_next = finished;
    flags_next    = flags;
    step_back     = '0;
    for (int k = 0; k < 8; k++) begin
      if (!finished[k] && !first) begin
        if (majority[k] != polarity[k]) begin
          finished_next[k] = 1'b1;
          step_back[k]     = distance_previous[k] < distance[k];
        end
        else if (magnitude[k] == 5'd31) begin
          finished_next[k] = 1'b1;
          flags_next[k]    = 1'b1;
        end
      end
    end
  end

  always_comb begin
    for (int k = 0; k < 8; k++)
      trim[6*k +: 6] = {polarity[k], magnitude[k]};
  end

  always_ff @(posedge word_clk or negedge rst_word_n) begin
    if (!rst_word_n) begin
      state      <= IDLE;
      owns       <= 1'b0;
      done       <= 1'b0;
      word_index <= '0;
      first      <= 1'b0;
      polarity   <= '0;
      finished   <= '0;
      flags      <= '0;
      majority_held  <= '0;
      finished_held  <= '0;
      flags_held     <= '0;
      step_back_held <= '0;
      for (int k = 0; k < 8; k++) begin
        magnitude[k]     <= '0;
        ones[k]          <= '0;
        ones_previous[k] <= '0;
      end
    end else begin
      case (state)
        IDLE: begin
          if (cal_sync) begin
            // start every slicer from a zero trim
            state      <= SETTLE;
            owns       <= 1'b1;
            word_index <= '0;
            first      <= 1'b1;
            polarity   <= '0;
            finished   <= '0;
            flags      <= '0;
            for (int k = 0; k < 8; k++)
              magnitude[k] <= '0;
          end
        end

        SETTLE: begin
          // wait out the retimer and deserialiser latency
          word_index <= word_index + 5'd1;
          if (word_index == 5'(SETTLE_WORDS - 1)) begin
            state      <= MEASURE;
            word_index <= '0;
            for (int k = 0; k < 8; k++)
              ones[k] <= '0;
          end
        end

        MEASURE: begin
          for (int k = 0; k < 8; k++)
            ones[k] <= ones[k] + 8'(word_ones[k]);
          word_index <= word_index + 5'd1;
          if (word_index == step_words - 5'd1)
            state <= EVALUATE;
        end

        EVALUATE: begin
          // judge the counts a word before acting on them
          majority_held  <= majority;
          finished_held  <= finished_next;
          flags_held     <= flags_next;
          step_back_held <= step_back;
          state          <= APPLY;
        end

        APPLY: begin
          if (&finished_held)
            state <= FINISHED;
          else
            state <= SETTLE;
          word_index <= '0;
          first      <= 1'b0;
          finished   <= finished_held;
          flags      <= flags_held;

          // the first count at zero trim sets the sign
          if (first)
            polarity <= majority_held;

          for (int k = 0; k < 8; k++) begin
            ones_previous[k] <= ones[k];
            if (!finished_held[k])
              magnitude[k] <= magnitude[k] + 5'd1;
            else if (step_back_held[k])
              magnitude[k] <= magnitude[k] - 5'd1;
          end
        end

        FINISHED: begin
          // acknowledge a word after the last trim update, so the trims
          // have settled before the sequencer copies them
          if (!cal_sync) begin
            state <= IDLE;
            owns  <= 1'b0;
            done  <= 1'b0;
          end else begin
            done <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase

      // an early release abandons the calibration
      if (state != IDLE && state != FINISHED && !cal_sync) begin
        state <= IDLE;
        owns  <= 1'b0;
        done  <= 1'b0;
      end
    end
  end

endmodule
