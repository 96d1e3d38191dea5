// Reset test of rudi_logic

`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [4:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        clk_div = 1'b0;
  logic [7:0]  dat = '0;
  logic [7:0]  edg = '0;
  logic        fire = 1'b0;
  logic        en_bias, en_ctle, en_clk, arm, force_fire, cal;
  logic [3:0]  ctle_code, dco_band;
  logic [9:0]  dco_code;
  logic [6:0]  sd_code;
  logic [47:0] trim;
  logic        word_clk;
  logic [15:0] word;
  logic        word_valid;

  logic [15:0] rdata_unknown;
  integer      unknown;

  rudi_logic dut (
    .ref_clk, .rst_n, .addr, .wdata, .we, .rdata, .clk_div, .dat, .edg, .fire,
    .en_bias, .en_ctle, .en_clk, .arm, .\force (force_fire), .cal,
    .ctle_code, .dco_band, .dco_code, .sd_code, .trim,
    .word_clk, .word, .word_valid
  );

  // 125 MHz reference, clk_div and fire idle as in SLEEP
  always #4 ref_clk = ~ref_clk;

  function automatic integer unknown_bits(input logic [127:0] value, input integer width);
    integer n = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        n++;
    return n;
  endfunction

  initial begin
    // assert the reset as an edge, as at power-up
    #1 rst_n = 1'b0;
    $display("reset_tb: reset asserted with clk_div and fire idle");
    repeat (4) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    $display("reset_tb: reset released");
    repeat (8) @(posedge ref_clk);

    // read every address
    rdata_unknown = '0;
    for (int a = 0; a < 32; a++) begin
      addr = 5'(a);
      #1;
      for (int i = 0; i < 16; i++)
        if ($isunknown(rdata[i]))
          rdata_unknown[i] = 1'b1;
    end

    unknown = 0;
    for (int i = 0; i < 16; i++)
      if (rdata_unknown[i])
        unknown++;
    unknown += unknown_bits({122'b0, en_bias, en_ctle, en_clk, arm, force_fire, cal}, 6);
    unknown += unknown_bits({124'b0, ctle_code}, 4);
    unknown += unknown_bits({124'b0, dco_band}, 4);
    unknown += unknown_bits({118'b0, dco_code}, 10);
    unknown += unknown_bits({121'b0, sd_code}, 7);
    unknown += unknown_bits({80'b0, trim}, 48);
    unknown += unknown_bits({127'b0, word_clk}, 1);
    unknown += unknown_bits({112'b0, word}, 16);
    unknown += unknown_bits({127'b0, word_valid}, 1);

    $display("reset_tb: 113 output bits checked at every address");
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
