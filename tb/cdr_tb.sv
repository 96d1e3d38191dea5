// CDR testbench: bursts at +200 and -200 ppm and from a late start phase

`timescale 1ns / 1ps

module cdr_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;

  task automatic burst(input real ppm, input int sd, input int bits,
                       output int errors, output real code_after);
    logic [15:0] v;
    logic        ok;
    h.lane.tx_ppm = ppm;
    h.write(h.SD_CODE, 16'(sd));
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.check(ok, "ARMED reached");
    h.lane.send_burst($realtime + 20.0, bits);
    #(bits * 0.5 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached after the burst");
    h.read(h.PRBS_ERRORS, v);
    errors = int'(v);
    h.read(h.STATUS, v);
    h.check(v[9], "PRBS checker locked");
    // the frozen integral, with its fraction
    code_after = real'(h.dut.cdr.integral) / 4096.0;
    $display("cdr_tb: %0.0f ppm, start-delay code %0d: %0d errors, DCO integral 673 -> %0.2f",
             ppm, sd, errors, code_after);
  endtask

  int errors;
  real code_after;

  initial begin
    $display("cdr_tb: reset, calibrations cancelled");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.START_CAL, 16'h0ff0);

    // a fast transmitter pulls the code up
    burst(200.0, 70, 16000, errors, code_after);
    h.check(errors == 0, "no PRBS error at +200 ppm");
    h.check(code_after > 673.5, "the integral path raised the code at +200 ppm");

    // a slow one pulls it down
    burst(-200.0, 70, 16000, errors, code_after);
    h.check(errors == 0, "no PRBS error at -200 ppm");
    h.check(code_after < 672.5, "the integral path lowered the code at -200 ppm");

    // a start half a UI from the eye centre is pulled in
    burst(0.0, 45, 4000, errors, code_after);
    h.check(errors == 0, "no PRBS error after a start at the data edge");
    burst(0.0, 95, 4000, errors, code_after);
    h.check(errors == 0, "no PRBS error after a start at the other data edge");

    h.finish("cdr_tb");
  end

endmodule
