// DCO refresh through a 0 to 105 C drift from a band-edge start

`timescale 1ns / 1ps

module refresh_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  logic        enables_during_refresh;
  logic        bad_enable;

  function automatic real ring_ppm();
    return (h.lane.ring_ghz() / 0.5 - 1.0) * 1.0e6;
  endfunction

  // a refresh runs the DCO path with the ring forced and no calibration
  always @(posedge h.ref_clk) begin
    if (h.dut.seq.state == h.dut.seq.REFRESH && h.dut.seq.next == h.dut.seq.REFRESH) begin
      if (!(h.en_bias && h.en_clk && h.arm && h.force_fire && !h.cal))
        bad_enable = 1'b1;
      enables_during_refresh = 1'b1;
    end
  end

  task automatic wait_refresh(output logic ok);
    ok = 1'b0;
    for (int i = 0; i < 200000 && !ok; i++) begin
      @(negedge h.dut.refreshing or posedge h.ref_clk);
      ok = !h.dut.refreshing && h.dut.seq.state == h.dut.seq.SLEEP && h.dut.seq.refresh_count == 1;
    end
  endtask

  task automatic burst();
    logic [15:0] v;
    logic        ok;
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.REFRESH_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 100000, ok);
    h.check(ok, "ARMED reached");
    h.lane.send_burst($realtime + 20.0, 1600);
    #(800.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN | h.REFRESH_EN);
    h.wait_sleep(200, ok);
    h.read(h.PRBS_ERRORS, v);
    h.check(v == 0, $sformatf("burst at %0.0f C free of PRBS errors", h.lane.temperature));
  endtask

  real ppm;

  initial begin
    $display("refresh_tb: reset, band 8 code 940 holds 500 MHz at 0 C");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0000);
    h.lane.process_scale = 0.9362;
    h.lane.temperature   = 0.0;
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd940);
    h.write(h.SD_CODE, 16'd70);
    h.write(h.REFRESH_PERIOD, 16'd1);
    bad_enable             = 1'b0;
    enables_during_refresh = 1'b0;
    ppm = ring_ppm();
    $display("refresh_tb: start at %0.1f ppm", ppm);
    burst();

    h.write(h.CTRL, h.CDR_EN | h.REFRESH_EN);
    // each step starts in SLEEP just after a refresh or a burst
    for (int step = 1; step <= 7; step++) begin
      h.lane.temperature = 15.0 * step;
      wait_refresh(reached);
      h.check(reached, "refresh completed");
      h.check(!h.en_bias && !h.en_clk && !h.arm && !h.force_fire, "every enable low after the refresh");
      ppm = ring_ppm();
      $display("refresh_tb: %0.0f C: band %0d code %0d, %0.1f ppm", h.lane.temperature,
               h.dco_band, h.dco_code, ppm);
      h.check(ppm < 150.0 && ppm > -150.0, "refresh keeps the ring within 150 ppm");
      if (step % 3 == 0) begin
        burst();
        h.write(h.CTRL, h.CDR_EN | h.REFRESH_EN);
      end
    end
    h.check(h.dco_band == 4'd9, "band raised once the code neared the band end");
    h.check(enables_during_refresh && !bad_enable, "refresh enables bias, en_clk, arm and force only");

    // a wake during a refresh abandons it and goes on to ARMED
    @(posedge h.dut.refreshing);
    #(2000.0);
    burst();
    burst();

    h.finish("refresh_tb");
  end

endmodule
