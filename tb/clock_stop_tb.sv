// en_clk held after arm at the stop

`timescale 1ns / 1ps

module clock_stop_tb;

  rudi_harness h ();

  real arm_fell;
  real clk_fell;
  int  stops;
  bit  watching;

  always @(negedge h.arm) arm_fell = $realtime;

  always @(negedge h.en_clk) if (watching) begin
    clk_fell = $realtime;
    stops++;
    $display("clock_stop_tb: en_clk fell %0.1f ns after arm", clk_fell - arm_fell);
    h.check(clk_fell - arm_fell > 15.0, "en_clk stays high two reference cycles after arm falls");
  end

  initial begin
    logic ok;
    stops = 0;
    watching = 1'b0;
    $display("clock_stop_tb: reset, calibrations cancelled");
    h.reset();
    watching = 1'b1;
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);

    // burst, then a sleep request
    h.write(h.ARM_TIMEOUT, 16'd0);
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.check(ok, "lane reaches ARMED");
    h.lane.send_burst($realtime + 20.0, 1600);
    #(800.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "burst reaches SLEEP");

    // an arm time-out on an idle line
    h.write(h.ARM_TIMEOUT, 16'd40);
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_sleep(400, ok);
    h.check(ok, "arm time-out reaches SLEEP");

    h.check(stops == 2, "two stops seen");
    h.finish("clock_stop_tb");
  end

endmodule
