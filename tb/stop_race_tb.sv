// Fire racing the arm time-out

`timescale 1ns / 1ps

module stop_race_tb;

  localparam int TIMEOUT = 60;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  logic        saw_run;
  logic        saw_release;
  real         armed_at;
  real         fire_at;
  real         timeout_at;

  always @(posedge h.ref_clk) begin
    if (h.dut.state_code == 2'd3)
      saw_run = 1'b1;
    if (h.dut.cdr.running)
      saw_release = 1'b1;
  end

  always @(posedge h.arm) armed_at = $realtime;

  // a clean burst, to show that nothing was left behind
  task automatic clean_burst();
    logic [15:0] v;
    logic        ok;
    h.write(h.ARM_TIMEOUT, 16'd0);
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.lane.send_burst($realtime + 20.0, 1600);
    #(800.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "clean burst reaches SLEEP");
    h.read(h.PRBS_ERRORS, v);
    h.check(v == 0, "clean burst free of PRBS errors");
    h.read(h.WORD_COUNT, v);
    h.check(v >= 16'd100, "clean burst counts its words");
    h.read(h.STATUS, v);
    h.check(!v[10], "no stop time-out");
  endtask

  task automatic race(input int cycles, input real early_ns);
    logic [15:0] v;
    logic        ok;
    logic [9:0]  code_before;
    logic [6:0]  sd_before;
    int          words_before;

    h.write(h.STATUS, 16'h0480);
    h.write(h.ARM_TIMEOUT, 16'(TIMEOUT));
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);
    h.read(h.WORD_COUNT, v);
    words_before = int'(v);
    code_before  = h.dco_code;
    sd_before    = h.sd_code;
    saw_run      = 1'b0;
    saw_release  = 1'b0;

    // schedule the wake edge so fire rises the given time before the time-out
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    h.wait_state(2'd2, 1'b0, 20, ok);
    timeout_at = armed_at + TIMEOUT * 8.0;
    fire_at    = timeout_at - cycles * 8.0 - early_ns;
    h.lane.send_burst(fire_at - h.lane.fire_latency, 1200);

    #(timeout_at - $realtime + 100.0);
    if (saw_run) begin
      #(400.0);
      h.write(h.CTRL, h.CDR_EN);
    end
    h.wait_sleep(200, ok);
    h.check(ok, $sformatf("fire %0d cycles and %0.1f ns before the time-out: SLEEP reached", cycles, early_ns));
    h.read(h.STATUS, v);
    $display("stop_race_tb: fire %0d cycles and %0.1f ns before the time-out: %s",
             cycles, early_ns, saw_run ? "taken as RUN" : "timed out");

    if (saw_run) begin
      h.check(!v[7], "no arm_timeout when fire was taken");
      h.check(!v[10], "stop handshake completed");
      h.read(h.WORD_COUNT, v);
      h.check(v > 16'd40, $sformatf("burst taken as RUN counted %0d words", v));
    end else begin
      h.check(v[7], "arm_timeout flagged");
      h.check(!saw_release, "word domain never released");
      h.check(h.dco_code == code_before && h.sd_code == sd_before, "codes unchanged after the time-out");
      h.read(h.WORD_COUNT, v);
      h.check(int'(v) == words_before, "word count unchanged after the time-out");
    end

    // fire two full cycles ahead is always seen, under one cycle never is
    if (cycles >= 2)
      h.check(saw_run, "fire two or more cycles before the time-out is taken as RUN");
    if (cycles == 0)
      h.check(!saw_run, "fire early_ns the last cycle is not taken");

    clean_burst();
  endtask

  initial begin
    $display("stop_race_tb: reset, calibrations cancelled, ARM_TIMEOUT %0d", TIMEOUT);
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);

    for (int cycles = 0; cycles <= 3; cycles++)
      for (int i = 0; i < 4; i++)
        race(cycles, 0.5 + 2.0 * i);

    h.finish("stop_race_tb");
  end

endmodule
