// Bang-bang clock and data recovery

module rudi_cdr (
  input  logic              word_clk,
  input  logic              rst_word_n,
  input  logic              release_req,
  input  logic              freeze_req,
  input  logic              cdr_enable,
  input  logic [3:0]        gain_proportional,
  input  logic [3:0]        gain_integral,
  input  logic [9:0]        held_code,
  input  logic [11:0]       held_fraction,
  input  logic [15:0]       data_word,
  input  logic [15:0]       edge_word,
  output logic              running,
  output logic              start,
  output logic              owns,
  output logic              freeze_ack,
  output logic              freeze_seen,
  output logic [9:0]        code,
  output logic [11:0]       fraction,
  output logic signed [5:0] phase_count
);

  localparam int FRACTION = 12;
  localparam int WIDTH = 10 + FRACTION;
  localparam int SIGMA = 6;

  logic release_sync;
  logic freeze_sync;
  logic go;

  logic        data_last;
  logic        edge_last;
  logic [16:0] data_bits;
  logic [15:0] edge_bits;
  logic [15:0] late;
  logic [15:0] early;
  logic [4:0]  late_sum;
  logic [4:0]  early_sum;
  logic [4:0]  late_count;
  logic [4:0]  early_count;

  logic             vote_up;
  logic             vote_down;
  logic             vote_up_held;
  logic             vote_down_held;
  logic [WIDTH-1:0] integral_mask;
  logic [WIDTH-1:0] proportional_mask;
  logic [WIDTH-1:0] integral;
  logic [WIDTH-1:0] integral_next;
  logic [WIDTH-1:0] integral_loaded;
  // the dither uses only the upper fraction bits of the total
  /* verilator lint_off UNUSEDSIGNAL */
  logic [WIDTH-1:0] total;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [SIGMA-1:0] sigma;
  logic [SIGMA:0]   sigma_sum;
  logic [10:0]      code_sum;
  logic [10:0]      code_rounded;

  // synchronise the sequencer's requests
  rudi_sync #(.WIDTH(2)) request_sync (
    .clk(word_clk), .rst_n(rst_word_n),
    .async_in({release_req, freeze_req}),
    .sync_out({release_sync, freeze_sync})
  );

  assign go          = release_sync & ~freeze_sync;
  assign freeze_seen = freeze_sync;
  assign fraction    = integral[FRACTION-1:0];
  assign start = go & ~running;

  // Freeze handshake. The acknowledge rises one word after the loop stops,
  // so the frozen code has settled before the sequencer copies it, and
  // ownership of the DCO code returns only when the request is released.
  always_ff @(posedge word_clk or negedge rst_word_n) begin
    if (!rst_word_n) begin
      running    <= 1'b0;
      owns       <= 1'b0;
      freeze_ack <= 1'b0;
    end else begin
      running    <= go;
      freeze_ack <= freeze_sync & ~running;
      if (start)
        owns <= 1'b1;
      else if (freeze_ack && !freeze_sync)
        owns <= 1'b0;
    end
  end

  // Step a value up or down by the power of two whose lower bits are set in
  // below, and saturate. Setting the bits below the step first turns the
  // add into a plain increment, which keeps the carry path short.
  function automatic logic [WIDTH-1:0] nudge(input logic [WIDTH-1:0] value,
                                             input logic [WIDTH-1:0] below,
                                             input logic up, input logic down);
    logic [WIDTH:0] raised;
    logic [WIDTH:0] lowered;
    raised  = {1'b0, value | below} + 1'b1;
    lowered = {1'b0, value & ~below} - 1'b1;
    if (up)
      return raised[WIDTH] ? '1 : (raised[WIDTH-1:0] & ~below) | (value & below);
    else if (down)
      return lowered[WIDTH] ? '0 : (lowered[WIDTH-1:0] & ~below) | (value & below);
    else
      return value;
  endfunction

  always_comb begin
    for (int i = 0; i < WIDTH; i++) begin
      integral_mask[i]     = i < int'(gain_integral);
      proportional_mask[i] = i < int'(gain_proportional);
    end
  end

  // detect early and late transitions
  assign data_bits = {data_word, data_last};
  assign edge_bits = {edge_word[14:0], edge_last};

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      late[i]  = (data_bits[i] != data_bits[i+1]) && (edge_bits[i] == data_bits[i+1]);
      early[i] = (data_bits[i] != data_bits[i+1]) && (edge_bits[i] == data_bits[i]);
    end
  end

  always_comb begin
    late_sum  = '0;
    early_sum = '0;
    for (int i = 0; i < 16; i++) begin
      late_sum  = late_sum + 5'(late[i]);
      early_sum = early_sum + 5'(early[i]);
    end
  end

  // Loop filter, one stage a word: count, then vote and integrate, then add
  // the proportional term and dither the fraction. A late majority speeds
  // the ring up (code rises). Both gains are powers of two in units of
  // 2^-12 of a fine code step.
  assign vote_up   = late_count > early_count;
  assign vote_down = early_count > late_count;

  assign integral_next = nudge(integral, integral_mask, vote_up, vote_down);
  assign total         = nudge(integral, proportional_mask, vote_up_held, vote_down_held);

  // first-order sigma-delta on the upper fraction bits
  assign sigma_sum = {1'b0, sigma} + {1'b0, total[FRACTION-1 -: SIGMA]};
  assign code_sum  = {1'b0, total[WIDTH-1:FRACTION]} + 11'(sigma_sum[SIGMA]);

  // The frozen code is the integral rounded to the nearest step. The
  // register block keeps the fraction with the code, and a load takes the
  // rounding back out, so a code handed back unchanged restores the
  // integral exactly.
  assign code_rounded    = {1'b0, integral[WIDTH-1:FRACTION]} + 11'(integral[FRACTION-1]);
  assign integral_loaded = !held_fraction[FRACTION-1] ? {held_code, held_fraction}
                         : held_code == 10'd0         ? '0
                         : {held_code, held_fraction} - WIDTH'(1 << FRACTION);

  always_ff @(posedge word_clk or negedge rst_word_n) begin
    if (!rst_word_n) begin
      data_last      <= 1'b0;
      edge_last      <= 1'b0;
      late_count     <= '0;
      early_count    <= '0;
      vote_up_held   <= 1'b0;
      vote_down_held <= 1'b0;
      phase_count    <= '0;
      integral       <= '0;
      sigma          <= '0;
      code           <= '0;
    end else begin
      data_last <= data_word[15];
      edge_last <= edge_word[15];

      if (go && running && cdr_enable) begin
        late_count  <= late_sum;
        early_count <= early_sum;
      end else begin
        late_count  <= '0;
        early_count <= '0;
      end
      vote_up_held   <= vote_up;
      vote_down_held <= vote_down;
      phase_count    <= 6'(late_count) - 6'(early_count);

      if (start) begin
        integral       <= integral_loaded;
        code           <= held_code;
        vote_up_held   <= 1'b0;
        vote_down_held <= 1'b0;
      end else if (running) begin
        if (go && cdr_enable) begin
          integral <= integral_next;
          sigma    <= sigma_sum[SIGMA-1:0];
          code     <= code_sum[10] ? 10'd1023 : code_sum[9:0];
        end else begin
          code <= code_rounded[10] ? 10'd1023 : code_rounded[9:0];
        end
      end
    end
  end

endmodule
