// Frequency acquisition at three process scales

`timescale 1ns / 1ps

module freq_acq_tb;

  rudi_harness h ();

  localparam real TARGET_GHZ = 0.5;

  function automatic real ring_ppm(input int band, input int code);
    real f;
    f = h.lane.band_base_ghz * (h.lane.band_ratio ** (band - 8));
    f = f * (1.0 + h.lane.fine_range * (real'(code) - 512.0) / 1024.0);
    f = f * (1.0 + h.lane.temp_ppm_per_c * 1.0e-6 * (h.lane.temperature - 25.0));
    return (f * h.lane.process_scale / TARGET_GHZ - 1.0) * 1.0e6;
  endfunction

  task automatic acquire(input real scale);
    logic [15:0] v;
    logic        ok;
    int          band;
    int          code;
    real         error_ppm;
    real         below_ppm;
    real         above_ppm;
    real         start;

    h.lane.process_scale = scale;
    h.write(h.CAL_PENDING, 16'h0001);
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    start = $realtime;
    ok    = 1'b0;
    for (int i = 0; i < 100000 && !ok; i++) begin
      repeat (16) @(posedge h.ref_clk);
      h.read(h.STATUS, v);
      ok = v[4] && v[1:0] == 2'd2;
    end
    h.check(ok, "frequency acquisition done and ARMED");
    h.read(h.DCO_BAND, v);
    band = int'(v);
    h.read(h.DCO_CODE, v);
    code = int'(v);
    h.read(h.FREQ_ERROR, v);
    error_ppm = ring_ppm(band, code);
    below_ppm = ring_ppm(band, code - 1);
    above_ppm = ring_ppm(band, code + 1);
    $display("freq_acq_tb: scale %0.2f: band %0d code %0d, %0.1f ppm from 500 MHz (FREQ_ERROR %0d counts), %0.1f us",
             scale, band, code, error_ppm, $signed(v), ($realtime - start) / 1000.0);

    // the nearest code, within one count of the long window (61 ppm)
    h.check(code >= 64 && code <= 959, "code inside the band, away from its ends");
    h.check((error_ppm < 0.0 ? -error_ppm : error_ppm) <= (below_ppm < 0.0 ? -below_ppm : below_ppm) + 61.0,
            "no nearer code below");
    h.check((error_ppm < 0.0 ? -error_ppm : error_ppm) <= (above_ppm < 0.0 ? -above_ppm : above_ppm) + 61.0,
            "no nearer code above");
    h.check(($signed(v) * 61.0 + error_ppm) < 122.0 && ($signed(v) * 61.0 + error_ppm) > -122.0,
            "FREQ_ERROR agrees with the ring");

    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached");
  endtask

  initial begin
    $display("freq_acq_tb: reset, frequency acquisition only, target 16384 edges in 8192 cycles");
    h.reset();
    acquire(1.0);
    acquire(0.91);
    acquire(1.09);
    h.finish("freq_acq_tb");
  end

endmodule
