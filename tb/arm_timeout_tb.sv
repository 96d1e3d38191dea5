// Arm time-out on an idle line

`timescale 1ns / 1ps

module arm_timeout_tb;

  rudi_harness h ();

  logic [15:0] held [32];
  logic [15:0] now_regs [32];
  logic [15:0] value;
  logic        reached;
  logic        saw_run;
  logic        saw_release;
  int          starts;
  real         armed_at;
  real         sleep_at;

  // watch for any RUN or word-domain release during the time-out
  always @(posedge h.ref_clk) begin
    if (h.dut.state_code == 2'd3)
      saw_run = 1'b1;
    if (h.dut.cdr.running)
      saw_release = 1'b1;
  end

  always @(posedge h.arm) armed_at = $realtime;

  // read every register from CTLE_CODE up, except FREQ_ERROR
  task automatic snapshot(input logic first);
    logic [15:0] v;
    for (int a = 2; a < 32; a++) begin
      h.read(5'(a), v);
      if (first)
        held[a] = v;
      else
        now_regs[a] = v;
    end
  endtask

  initial begin
    $display("arm_timeout_tb: reset, calibrations cancelled, codes set away from their defaults");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.CTLE_CODE, 16'd11);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);
    for (int k = 0; k < 8; k++)
      h.write(5'(7 + k), 16'(k * 5 + 1));
    h.write(h.ARM_TIMEOUT, 16'd100);
    snapshot(1'b1);
    starts = h.lane.ring_starts;

    // wake on an idle line and let arm time out
    saw_run     = 1'b0;
    saw_release = 1'b0;
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_state(2'd2, 1'b0, 20, reached);
    h.check(reached, "ARMED reached");
    h.wait_sleep(200, reached);
    sleep_at = $realtime;
    h.check(reached, "SLEEP reached after the time-out");
    $display("arm_timeout_tb: armed for %0.1f ns", sleep_at - armed_at);
    h.check(sleep_at - armed_at > 100 * 8.0 - 1.0 && sleep_at - armed_at < 100 * 8.0 + 40.0,
            "time-out after ARM_TIMEOUT reference cycles");
    h.check(!saw_run, "RUN never entered");
    h.check(!saw_release, "word domain never released");
    h.check(h.lane.ring_starts == starts, "ring never started");

    h.read(h.STATUS, value);
    h.check(value[7], "arm_timeout flagged");
    h.check(value[1:0] == 2'd0, "state reads SLEEP");
    h.read(h.CTRL, value);
    h.check(!value[0], "wake request cleared by the time-out");

    // every code and register unchanged
    snapshot(1'b0);
    for (int a = 2; a < 32; a++)
      if (a != 24)
        h.check(now_regs[a] == held[a], $sformatf("register %0d unchanged (%0d, was %0d)", a, now_regs[a], held[a]));
    h.check(h.dco_code == 10'd673 && h.sd_code == 7'd70 && h.ctle_code == 4'd11 && h.dco_band == 4'd8,
            "code outputs unchanged");
    for (int k = 0; k < 8; k++)
      h.check(h.trim[6*k +: 6] == 6'(k * 5 + 1), $sformatf("trim output %0d unchanged", k));
    h.check(!h.en_bias && !h.en_ctle && !h.en_clk && !h.arm && !h.force_fire && !h.cal, "every enable low");

    // a sleep request in ARMED on an idle line is no time-out
    h.write(h.STATUS, 16'h0080);
    h.write(h.ARM_TIMEOUT, 16'd0);
    snapshot(1'b1);
    saw_run     = 1'b0;
    saw_release = 1'b0;
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_state(2'd2, 1'b0, 20, reached);
    repeat (50) @(posedge h.ref_clk);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(20, reached);
    h.check(reached, "SLEEP reached after a sleep request in ARMED");
    h.check(!saw_run && !saw_release, "no RUN and no release after a sleep request in ARMED");
    h.read(h.STATUS, value);
    h.check(!value[7], "no arm_timeout after a sleep request in ARMED");
    snapshot(1'b0);
    for (int a = 2; a < 32; a++)
      if (a != 24)
        h.check(now_regs[a] == held[a], $sformatf("register %0d unchanged by a sleep request in ARMED", a));
    h.write(h.ARM_TIMEOUT, 16'd100);

    // clear the flag, then a normal burst still completes its handshake
    h.write(h.STATUS, 16'h0080);
    h.read(h.STATUS, value);
    h.check(!value[7], "arm_timeout cleared by writing 1");
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_state(2'd2, 1'b0, 20, reached);
    h.lane.send_burst($realtime + 20.0, 2000);
    h.wait_state(2'd3, 1'b0, 20, reached);
    h.check(reached, "RUN entered on the next burst");
    #(1000.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);
    h.check(reached, "SLEEP reached after the next burst");
    h.read(h.PRBS_ERRORS, value);
    h.check(value == 0, "next burst free of PRBS errors");
    h.read(h.WORD_COUNT, value);
    h.check(value >= 16'd125, $sformatf("next burst word count %0d covers its 2000 bits", value));
    h.read(h.STATUS, value);
    h.check(!value[7] && !value[10], "no time-out flag after the next burst");

    h.finish("arm_timeout_tb");
  end

endmodule
