// CDR fraction across changes of the held DCO code

`timescale 1ns / 1ps

module fraction_tb;

  rudi_harness h ();

  localparam logic [4:0] CDR_FRACTION = 5'd26;

  logic [15:0] value;
  logic        reached;
  int          loaded;

  int armed_fraction;
  int start_code;

  // A burst at +150 ppm. It returns the integral that the CDR loaded at its
  // start in 2^-12 steps, and notes the fraction held in ARMED and the code
  // that the burst started from.
  task automatic burst(output int integral);
    logic ok;
    h.lane.tx_ppm = 150.0;
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 100000, ok);
    h.check(ok, "ARMED reached");
    h.read(CDR_FRACTION, value);
    armed_fraction = int'(value);
    h.lane.send_burst($realtime + 20.0, 3000);
    @(posedge h.dut.cdr.running);
    #1;
    integral   = int'(h.dut.cdr.integral);
    start_code = int'(h.dut.cdr.held_code);
    #(1500.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached after the burst");
    h.read(h.PRBS_ERRORS, value);
    h.check(value == 0, "no PRBS error");
  endtask

  // the held code and fraction as the integral that they stand for
  task automatic held(output int code, output int fraction, output int integral);
    h.read(h.DCO_CODE, value);
    code = int'(value);
    h.read(CDR_FRACTION, value);
    fraction = int'(value);
    integral = code * 4096 + fraction - (fraction >= 2048 ? 4096 : 0);
  endtask

  // the next burst, after a change of the held code, loads that code exactly
  task automatic expect_cleared(input string how, input int code_before);
    burst(loaded);
    $display("fraction_tb: %s: code %0d -> %0d, fraction %0d in ARMED, the burst loaded %0.4f", how,
             code_before, start_code, armed_fraction, real'(loaded) / 4096.0);
    h.check(start_code != code_before, $sformatf("%s changed the code", how));
    h.check(armed_fraction == 0, $sformatf("%s clears CDR_FRACTION (%0d)", how, armed_fraction));
    h.check(loaded == start_code * 4096, $sformatf("%s: the burst loaded %0.4f, not code %0d exactly", how,
                                                   real'(loaded) / 4096.0, start_code));
  endtask

  int code;
  int fraction;
  int integral;

  initial begin
    $display("fraction_tb: reset, calibrations cancelled, band 8 code 673");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);
    h.write(h.START_CAL, 16'h0ff4);
    burst(loaded);

    // unchanged code: the next burst resumes the integral exactly
    held(code, fraction, integral);
    $display("fraction_tb: after a stop: code %0d fraction %0d", code, fraction);
    h.check(fraction != 0, "the burst left a fraction");
    h.write(h.DCO_CODE, 16'(code));
    burst(loaded);
    h.check(loaded == integral, $sformatf("the same code written back resumes %0.4f, not %0.4f",
                                          real'(integral) / 4096.0, real'(loaded) / 4096.0));

    // a host write
    held(code, fraction, integral);
    h.check(fraction != 0, "the burst left a fraction");
    h.write(h.DCO_CODE, 16'(code + 1));
    expect_cleared("a DCO_CODE write", code);

    // FREQ, from a code that a host write has already moved
    held(code, fraction, integral);
    h.write(h.DCO_CODE, 16'(code - 12));
    h.write(h.CAL_PENDING, 16'h0001);
    expect_cleared("FREQ", code - 12);

    // a refresh after a 10 C change
    held(code, fraction, integral);
    h.check(fraction != 0, "the burst left a fraction");
    h.lane.temperature = 35.0;
    h.write(h.REFRESH_PERIOD, 16'd1);
    h.write(h.CTRL, h.CDR_EN | h.REFRESH_EN);
    @(posedge h.dut.refreshing);
    h.wait_sleep(100000, reached);
    h.check(reached, "the refresh completed");
    h.write(h.CTRL, h.CDR_EN);
    expect_cleared("a refresh", code);

    h.finish("fraction_tb");
  end

endmodule
