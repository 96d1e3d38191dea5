// Sleep requests at random word phases

`timescale 1ns / 1ps

module sleep_phase_tb;

  localparam int BURSTS = 24;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  int          seed = 20261;
  real         run_start;
  real         run_end;
  logic [9:0]  frozen_code;
  logic        frozen;
  int          code_moves;
  int          ring_drops;
  int          delivered;

  // count the words delivered with word_valid
  always @(posedge h.word_clk)
    if (h.word_valid)
      delivered++;

  always @(posedge h.dut.cdr.running) begin
    run_start = $realtime;
    frozen    = 1'b0;
  end

  // take the frozen code just after the edge that drops the proportional term
  always @(negedge h.dut.cdr.running) begin
    run_end     = $realtime;
    #0.1;
    frozen      = 1'b1;
    frozen_code = h.dco_code;
  end

  // the DCO code holds still from the freeze to the next release
  always @(h.dco_code) begin
    if (frozen && h.dco_code !== frozen_code)
      code_moves++;
  end

  // the ring runs through the whole of RUN
  always @(negedge h.lane.ring_running) begin
    if (h.arm && h.dut.seq.state == h.dut.seq.RUN)
      ring_drops++;
  end

  initial begin
    int bits;
    int request_ns;
    int phase_ps;
    int ppm;
    int expected;
    int rounded;

    $display("sleep_phase_tb: reset, calibrations cancelled, seed %0d", seed);
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);
    code_moves = 0;
    ring_drops = 0;
    frozen     = 1'b0;

    for (int burst = 0; burst < BURSTS; burst++) begin
      bits       = $urandom(seed) % 2400 + 800;
      request_ns = $urandom(seed) % (bits / 2 - 100) + 100;
      phase_ps   = $urandom(seed) % 8000;
      ppm        = int'($urandom(seed) % 401) - 200;
      h.lane.tx_ppm = real'(ppm);

      h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
      delivered = 0;
      h.wait_state(2'd2, 1'b0, 20, reached);
      h.lane.send_burst($realtime + 20.0, bits);
      #(20.0 + request_ns + phase_ps / 1000.0);
      h.write(h.CTRL, h.CDR_EN);
      h.wait_sleep(200, reached);
      h.check(reached, $sformatf("burst %0d: SLEEP reached", burst));

      // the held code is the frozen integral rounded, without the proportional term
      h.read(h.DCO_CODE, value);
      rounded = int'(h.dut.cdr.integral[21:12]) + int'(h.dut.cdr.integral[11]);
      h.check(int'(value[9:0]) == (rounded > 1023 ? 1023 : rounded),
              $sformatf("burst %0d: held code %0d is the rounded integral %0d", burst, value, rounded));
      h.check(value[9:0] == frozen_code, $sformatf("burst %0d: held code equals the frozen output", burst));
      h.read(5'd26, value);
      h.check(value[11:0] == h.dut.cdr.integral[11:0],
              $sformatf("burst %0d: CDR_FRACTION %0d is the fraction of the frozen integral", burst, value));

      // the word count is the words delivered, which cover the time the loops ran
      h.read(h.WORD_COUNT, value);
      expected = int'((run_end - run_start) / 8.0);
      h.check(int'(value) == delivered,
              $sformatf("burst %0d: WORD_COUNT %0d, %0d words delivered", burst, value, delivered));
      h.check(int'(value) > expected,
              $sformatf("burst %0d: %0d words for %0.1f ns running", burst, value, run_end - run_start));
      h.read(h.PRBS_ERRORS, value);
      h.check(value == 0, $sformatf("burst %0d: no PRBS error", burst));
      $display("sleep_phase_tb: burst %0d, %0d bits at %0d ppm, sleep request %0d.%03d ns after the wake edge: %0d words",
               burst, bits, ppm, request_ns, phase_ps, delivered);
      #(bits * 0.5);
    end

    h.check(code_moves == 0, $sformatf("DCO code moved %0d times while frozen", code_moves));
    h.check(ring_drops == 0, $sformatf("ring stopped %0d times during RUN", ring_drops));
    h.finish("sleep_phase_tb");
  end

endmodule
