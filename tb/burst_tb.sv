// Burst testbench: one burst from SLEEP with held codes

`timescale 1ns / 1ps

module burst_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  real         wake_time;
  real         arrival;
  real         request_time;
  real         arm_time;
  int          bits;
  logic        received [$];
  logic        collecting = 1'b0;
  int          first_carried;
  int          first_good;
  int          wrong;

  // take every word delivered with word_valid, bit 0 first
  always @(posedge h.word_clk)
    if (collecting && h.word_valid)
      for (int k = 0; k < 16; k++)
        received.push_back(h.word[k]);

  // Find the transmitted bit that the first received bit holds, from the
  // bits after 64, then count wrong bits from bit 40 on
  task automatic align(output int first, output int errors, output int good);
    int best;
    int best_hits;
    int hits;
    best = -1;
    best_hits = -1;
    for (int k = -8; k <= 80; k++) begin
      hits = 0;
      for (int n = 64; n < bits && n - k < received.size(); n++)
        if (n - k >= 0 && received[n - k] == h.lane.tx_bit(n))
          hits++;
      if (hits > best_hits) begin
        best_hits = hits;
        best = k;
      end
    end
    first  = best < 0 ? 0 : best;
    errors = 0;
    good   = first;
    for (int n = 40; n < bits; n++)
      if (n - best < 0 || n - best >= received.size() || received[n - best] != h.lane.tx_bit(n)) begin
        errors++;
        good = n + 1;
      end
  endtask

  initial begin
    $display("burst_tb: reset, calibrations cancelled, DCO at the stub's 500 MHz code");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);
    h.write(h.SD_CODE, 16'd70);

    // wake and arm
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    wake_time = $realtime;
    h.wait_state(2'd2, 1'b0, 20, reached);
    h.check(reached, "ARMED reached after warm-up");
    h.check($realtime - wake_time < 48.0, "warm-up takes the default 3 reference cycles");

    // send a burst of 4000 bits
    arrival = $realtime + 20.0;
    bits    = 4000;
    collecting = 1'b1;
    h.lane.send_burst(arrival, bits);
    h.wait_state(2'd3, 1'b0, 20, reached);
    h.check(reached, "RUN entered on fire");

    #(bits * 0.5 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    request_time = $realtime;
    @(negedge h.arm);
    arm_time = $realtime;
    h.wait_sleep(200, reached);
    h.check(reached, "SLEEP reached after the sleep request");
    $display("burst_tb: sleep request to arm low %0.1f ns, to SLEEP %0.1f ns",
             arm_time - request_time, $realtime - request_time);
    h.check(arm_time - request_time < 160.0, "stop handshake within 20 reference cycles");

    // words from bit 40 on, before the loops are released
    collecting = 1'b0;
    align(first_carried, wrong, first_good);
    $display("burst_tb: %0d bits delivered, the first is bit %0d, %0d wrong from bit 40, good from bit %0d",
             received.size(), first_carried, wrong, first_good);
    h.check(first_carried <= 40, "bit 40 is delivered");
    h.check(wrong == 0, "every bit from bit 40 is right");
    h.check(first_good <= 24, "data right from the 24th UI");

    h.read(h.PRBS_ERRORS, value);
    $display("burst_tb: PRBS errors %0d", value);
    h.check(value == 0, "no PRBS error in the burst");
    h.read(h.STATUS, value);
    h.check(value[9], "PRBS checker locked");
    h.read(h.WORD_COUNT, value);
    $display("burst_tb: words %0d for %0d bits", value, bits);
    h.check(value >= 16'(bits / 16) && value <= 16'(bits / 16 + 12), "word count covers the burst");
    h.check(int'(value) == received.size() / 16, "word count equals the words delivered");
    h.read(h.DCO_CODE, value);
    $display("burst_tb: DCO code after the burst %0d", value);

    h.finish("burst_tb");
  end

endmodule
