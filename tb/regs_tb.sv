// Register defaults and access

`timescale 1ns / 1ps

module regs_tb;

  rudi_harness h ();

  logic [15:0] value;

  // address, reset value, writable bits
  logic [36:0] registers [27] = '{
    {5'd0, 16'h0010, 16'h0019},
    {5'd1, 16'h0000, 16'h0000},
    {5'd2, 16'h0008, 16'h000f},
    {5'd3, 16'h0007, 16'h000f},
    {5'd4, 16'h0200, 16'h03ff},
    {5'd5, 16'h006e, 16'h00ff},
    {5'd6, 16'h0040, 16'h007f},
    {5'd7, 16'h0000, 16'h003f},
    {5'd8, 16'h0000, 16'h003f},
    {5'd9, 16'h0000, 16'h003f},
    {5'd10, 16'h0000, 16'h003f},
    {5'd11, 16'h0000, 16'h003f},
    {5'd12, 16'h0000, 16'h003f},
    {5'd13, 16'h0000, 16'h003f},
    {5'd14, 16'h0000, 16'h003f},
    {5'd15, 16'h0003, 16'hffff},
    {5'd16, 16'h0800, 16'hffff},
    {5'd17, 16'h0000, 16'h0000},
    {5'd18, 16'h0000, 16'h0000},
    {5'd19, 16'h0000, 16'h0000},
    {5'd20, 16'h0080, 16'hffff},
    {5'd21, 16'h4000, 16'hffff},
    {5'd22, 16'h0044, 16'h0fff},
    {5'd23, 16'h0010, 16'h001f},
    {5'd24, 16'h0000, 16'h0000},
    {5'd25, 16'h0007, 16'h0007},
    {5'd26, 16'h0000, 16'h0000}
  };

  initial begin
    logic [15:0] pattern;
    $display("regs_tb: reset");
    h.reset();

    // reset values
    for (int i = 0; i < 27; i++) begin
      h.read(5'(registers[i][36:32]), value);
      h.check(value == registers[i][31:16],
              $sformatf("register %0d resets to %04h (reads %04h)", registers[i][36:32],
                        registers[i][31:16], value));
    end
    h.check(h.ctle_code == 4'd8 && h.dco_band == 4'd7 && h.dco_code == 10'd512 && h.sd_code == 7'd64
            && h.trim == '0, "code outputs at their reset values");
    h.check(!h.en_bias && !h.en_ctle && !h.en_clk && !h.arm && !h.force_fire && !h.cal && !h.word_valid,
            "every enable low after reset");

    // Write two patterns to every register but CTRL, STATUS and
    // CAL_PENDING, which act on the sequencer, and read them back.
    for (int i = 0; i < 27; i++) begin
      if (registers[i][36:32] > 1 && registers[i][36:32] != 25) begin
        for (int p = 0; p < 2; p++) begin
          pattern = p == 0 ? 16'ha5a5 : 16'h5a5a;
          h.write(5'(registers[i][36:32]), pattern);
          h.read(5'(registers[i][36:32]), value);
          h.check(value == ((registers[i][31:16] & ~registers[i][15:0]) | (pattern & registers[i][15:0])),
                  $sformatf("register %0d reads back %04h", registers[i][36:32], value));
        end
      end
    end
    h.check(h.trim[47:42] == 6'h1a && h.trim[5:0] == 6'h1a, "trim outputs follow their registers");
    h.check(h.dco_code == 10'h25a && h.sd_code == 7'h5a && h.ctle_code == 4'ha, "code outputs follow their registers");

    // zero is not taken for the warm-up or the offset step
    h.write(h.WARMUP_CYCLES, 16'd0);
    h.read(h.WARMUP_CYCLES, value);
    h.check(value == 16'd1, "WARMUP_CYCLES 0 is taken as 1");
    h.write(h.OFFSET_CAL, 16'd0);
    h.read(h.OFFSET_CAL, value);
    h.check(value == 16'd1, "OFFSET_CAL 0 is taken as 1");

    // CTRL keeps no self-clearing bit, train re-arms every calibration
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.CTRL, 16'h0016);
    h.read(h.CTRL, value);
    h.check(value == 16'h0010, "CTRL reads back without train and prbs_clear");
    h.read(h.CAL_PENDING, value);
    h.check(value == 16'h0007, "train requests every calibration");
    h.read(h.SD_CODE, value);
    h.check(value == 16'd64, "train returns the start-delay code to the middle");

    h.finish("regs_tb");
  end

endmodule
