// Stop handshake with a dead ring

`timescale 1ns / 1ps

module stop_timeout_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  logic [9:0]  code_before;

  initial begin
    $display("stop_timeout_tb: reset, calibrations cancelled");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);

    // the ring dies in the middle of a burst
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_state(2'd2, 1'b0, 20, reached);
    h.lane.send_burst($realtime + 20.0, 2000);
    h.wait_state(2'd3, 1'b0, 20, reached);
    h.check(reached, "RUN entered");
    #(400.0);
    h.lane.ring_dead = 1'b1;
    #(100.0);
    code_before = h.dut.code_held;
    $display("stop_timeout_tb: ring stopped in RUN, sleep request");
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);
    h.check(reached, "SLEEP reached without the acknowledge");
    h.read(h.STATUS, value);
    h.check(value[10], "stop_timeout flagged");
    h.read(h.DCO_CODE, value);
    h.check(value[9:0] == code_before, "held DCO code unchanged");
    h.check(h.dco_code == code_before, "DCO code output back on the held code");
    h.check(!h.en_bias && !h.en_clk && !h.arm, "every enable low");
    h.check(h.dut.word_reset, "word domain held in reset until the next start");

    // the next burst runs normally
    h.lane.ring_dead = 1'b0;
    h.write(h.STATUS, 16'h0400);
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, reached);
    h.check(!h.dut.word_reset, "word domain released from reset on arming");
    h.lane.send_burst($realtime + 20.0, 2000);
    #(1000.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);
    h.check(reached, "SLEEP reached after the next burst");
    h.read(h.STATUS, value);
    h.check(!value[10] && value[9], "next burst stops cleanly and locks");
    h.read(h.PRBS_ERRORS, value);
    h.check(value == 0, "next burst free of PRBS errors");
    h.read(h.WORD_COUNT, value);
    h.check(value >= 16'd125, "next burst counts its words");

    h.finish("stop_timeout_tb");
  end

endmodule
