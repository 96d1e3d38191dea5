// Training asked for while the lane runs

`timescale 1ns / 1ps

module train_run_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;

  // a burst, with train written once the lane is in RUN when asked
  task automatic burst(input logic train_in_run, output int base);
    logic ok;
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.check(ok, "ARMED reached");
    h.lane.send_burst($realtime + 20.0, 1200);
    @(posedge h.dut.running);
    #1;
    base = int'(h.dut.start_cal.base);
    if (train_in_run) begin
      h.check(h.dut.state_code == 2'd3, "train written in RUN");
      h.write(h.CTRL, h.WAKE | h.TRAIN | h.CDR_EN);
      h.write(h.CAL_PENDING, 16'h0004);
    end
    #(600.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached after the burst");
    h.read(h.PRBS_ERRORS, value);
    h.check(value == 0, "no PRBS error");
  endtask

  int base;

  initial begin
    $display("train_run_tb: reset, calibrations cancelled, start-delay code 70");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);

    $display("train_run_tb: train written in RUN");
    burst(1'b1, base);
    h.check(base == 70, $sformatf("the burst that trains started from code %0d, 70 loaded", base));
    $display("train_run_tb: after the stop, SD_CODE %0d", h.sd_code);
    burst(1'b0, base);
    $display("train_run_tb: next burst started from code %0d, SD_CODE %0d after it", base, h.sd_code);
    h.check(base == 64, $sformatf("START restarted from code %0d, not 64", base));
    h.check(h.sd_code == 48 || h.sd_code == 80,
            $sformatf("the search's first step of 16 from 64 gave %0d", h.sd_code));

    $display("train_run_tb: train written in RUN, then SD_CODE 75 written in SLEEP");
    burst(1'b1, base);
    h.write(h.SD_CODE, 16'd75);
    burst(1'b0, base);
    $display("train_run_tb: next burst started from code %0d", base);
    h.check(base == 75, $sformatf("a code written after train is kept (%0d, 75 written)", base));

    h.finish("train_run_tb");
  end

endmodule
