// Wake written just after reset, held by the power-on count

`timescale 1ns / 1ps

module power_on_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  int          cycles;
  int          first_enable;
  logic        refreshed;

  // reference cycles from the reset's release to the first enable
  always @(posedge h.ref_clk) begin
    if (h.rst_n === 1'b1)
      cycles++;
    if (first_enable < 0 && (h.en_bias || h.en_clk || h.arm))
      first_enable = cycles;
    if (h.dut.refreshing)
      refreshed = 1'b1;
  end

  initial begin
    $display("power_on_tb: reset, then a wake written at once");
    cycles       = 0;
    first_enable = -1;
    refreshed    = 1'b0;
    h.release_reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);
    h.write(h.REFRESH_PERIOD, 16'd1);
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.REFRESH_EN);
    $display("power_on_tb: wake written %0d reference cycles after the reset's release", cycles);

    h.wait_state(2'd2, 1'b0, 2 * h.POWER_ON_CYCLES, reached);
    $display("power_on_tb: first enable %0d cycles after the reset's release, ARMED after %0d", first_enable,
             cycles);
    h.check(reached, "the wake written just after reset was taken");
    h.check(first_enable >= h.POWER_ON_CYCLES,
            $sformatf("no enable rose before the power-on count of %0d cycles (%0d)", h.POWER_ON_CYCLES,
                      first_enable));
    h.check(first_enable <= h.POWER_ON_CYCLES + 8,
            $sformatf("the wake was taken within 8 cycles of the count's end (%0d)", first_enable));
    h.check(!refreshed, "no refresh ran before the wake was taken");
    h.read(h.STATUS, value);
    h.check(value[1:0] == 2'd2, "STATUS reads ARMED");

    // the lane runs a burst from the held codes
    h.lane.send_burst($realtime + 20.0, 1200);
    #(600.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);
    h.check(reached, "SLEEP reached after the burst");
    h.read(h.PRBS_ERRORS, value);
    h.check(value == 0, "no PRBS error in the first burst");
    h.read(h.STATUS, value);
    h.check(value[9], "the PRBS checker locked");

    // a later wake is not held again
    cycles = 0;
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_state(2'd2, 1'b0, 20, reached);
    $display("power_on_tb: a later wake reached ARMED after %0d cycles", cycles);
    h.check(reached, "a later wake reaches ARMED within 20 cycles");
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);

    h.finish("power_on_tb");
  end

endmodule
