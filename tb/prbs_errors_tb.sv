// PRBS_ERRORS for single wrong bits

`timescale 1ns / 1ps

module prbs_errors_tb;

  rudi_harness h ();

  logic [15:0] value;

  // one burst with one transmitted bit inverted (none when wrong_bit is -1)
  task automatic burst(input int wrong_bit, output int errors);
    logic ok;
    h.lane.tx_error_bit = wrong_bit;
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.check(ok, "ARMED reached");
    h.lane.send_burst($realtime + 20.0, 2000);
    #(1000.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached after the burst");
    h.read(h.STATUS, value);
    h.check(value[9], "the PRBS checker locked");
    h.read(h.PRBS_ERRORS, value);
    errors = int'(value);
  endtask

  int errors;

  initial begin
    $display("prbs_errors_tb: reset, calibrations cancelled, band 8 code 673");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);
    h.write(h.CTRL, h.CDR_EN | h.PRBS_CLEAR);

    burst(-1, errors);
    $display("prbs_errors_tb: clean burst: PRBS_ERRORS %0d", errors);
    h.check(errors == 0, "a clean burst counts no error");

    // each wrong bit also breaks the predictions of bits n + 6 and n + 7
    burst(500, errors);
    $display("prbs_errors_tb: bit 500 wrong: PRBS_ERRORS %0d", errors);
    h.check(errors == 3, $sformatf("one wrong bit counts 3 errors, not %0d", errors));
    burst(1203, errors);
    $display("prbs_errors_tb: bit 1203 wrong in the next burst: PRBS_ERRORS %0d", errors);
    h.check(errors == 6, $sformatf("a second wrong bit in the next burst adds 3, total %0d", errors));

    h.write(h.CTRL, h.CDR_EN | h.PRBS_CLEAR);
    h.read(h.PRBS_ERRORS, value);
    h.check(value == 0, "prbs_clear clears PRBS_ERRORS");

    h.finish("prbs_errors_tb");
  end

endmodule
