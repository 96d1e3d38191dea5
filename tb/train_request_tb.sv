// Training asked for with CTRL train, and START cancelled

`timescale 1ns / 1ps

module train_request_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  int          bursts;

  task automatic burst();
    logic ok;
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.check(ok, "ARMED reached");
    h.lane.send_burst($realtime + 20.0, 1200);
    #(600.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached after the burst");
  endtask

  // wake with the given CTRL bits and wait for ARMED after the calibrations
  task automatic wake_calibrated(input logic [15:0] ctrl);
    h.write(h.CTRL, ctrl);
    reached = 1'b0;
    for (int i = 0; i < 60000 && !reached; i++) begin
      repeat (16) @(posedge h.ref_clk);
      h.read(h.STATUS, value);
      reached = value[1:0] == 2'd2;
    end
    h.check(reached, "ARMED reached after the calibrations");
  endtask

  // send bursts until start_done, as a host would
  task automatic search(input string when);
    bursts = 0;
    h.read(h.STATUS, value);
    while (!value[6] && bursts < 12) begin
      burst();
      bursts++;
      h.read(h.STATUS, value);
      $display("train_request_tb: %s, burst %0d: start-delay code %0d", when, bursts, h.sd_code);
    end
    h.check(bursts == 5, $sformatf("%s: START took %0d bursts, a search takes 5", when, bursts));
    h.check(h.sd_code >= 68 && h.sd_code <= 72,
            $sformatf("%s: start-delay code %0d, eye centre at 70", when, h.sd_code));
  endtask

  initial begin
    $display("train_request_tb: reset, then train at the first wake");
    h.reset();
    wake_calibrated(h.WAKE | h.TRAIN | h.CDR_EN);
    search("train at the first wake after reset");

    $display("train_request_tb: train again on the trained lane, FREQ skipped");
    h.write(h.CTRL, h.TRAIN | h.CDR_EN);
    h.write(h.CAL_PENDING, 16'h0006);
    wake_calibrated(h.WAKE | h.CDR_EN);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);
    search("train on a trained lane");

    $display("train_request_tb: train, then cancel START and load a code");
    h.write(h.CTRL, h.TRAIN | h.CDR_EN);
    h.write(h.CAL_PENDING, 16'h0002);
    h.write(h.SD_CODE, 16'd70);
    wake_calibrated(h.WAKE | h.CDR_EN);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);
    for (int b = 0; b < 2; b++)
      burst();
    h.read(h.STATUS, value);
    h.check(!value[6], "start_done stays low with START cancelled");
    h.check(h.sd_code >= 68 && h.sd_code <= 72,
            $sformatf("start-delay code %0d after two bursts with START cancelled, 70 loaded", h.sd_code));

    h.finish("train_request_tb");
  end

endmodule
