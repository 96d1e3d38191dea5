// Start-delay search and tracking

`timescale 1ns / 1ps

module start_cal_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;

  // the stub's eye centres lie 50 codes apart
  function automatic int centre_distance(input int code, input real latency);
    real centre;
    real d;
    centre = (0.25 - latency - h.lane.fire_latency) / h.lane.sd_step;
    d = real'(code) - centre;
    d = d - 50.0 * $floor(d / 50.0 + 0.5);
    return int'(d < 0.0 ? -d : d);
  endfunction

  task automatic burst(output int code);
    logic [15:0] v;
    logic        ok;
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.lane.send_burst($realtime + 20.0, 1200);
    #(600.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached");
    h.read(h.PRBS_ERRORS, v);
    h.check(v == 0, "no PRBS error");
    h.read(h.SD_CODE, v);
    code = int'(v);
  endtask

  int code;
  int previous;
  logic done;

  initial begin
    $display("start_cal_tb: reset, start calibration only, search from code 64");
    h.reset();
    h.write(h.CAL_PENDING, 16'h0004);
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);

    // search
    previous = 64;
    done     = 1'b0;
    for (int b = 0; b < 8; b++) begin
      burst(code);
      h.read(h.STATUS, value);
      $display("start_cal_tb: training burst %0d: code %0d -> %0d, start_done %0d",
               b, previous, code, value[6]);
      if (value[6] && !done) begin
        done = 1'b1;
        h.check(b == 4, "search done after five bursts");
        h.check(centre_distance(code, h.lane.ring_latency) <= 2,
                $sformatf("search ends within two codes of an eye centre (%0d)",
                          centre_distance(code, h.lane.ring_latency)));
      end else if (done) begin
        h.check(code - previous <= 1 && previous - code <= 1, "one step at most after the search");
      end
      previous = code;
    end
    h.check(done, "start_done set");

    // the start path slows by 6 ps a burst, as a 3 C change at 2 ps/C would
    for (int b = 0; b < 20; b++) begin
      h.lane.ring_latency = h.lane.ring_latency + 0.006;
      burst(code);
      h.check(code - previous <= 1 && previous - code <= 1, "one step at most a burst while tracking");
      $display("start_cal_tb: tracking burst %0d: code %0d, %0d codes from the centre",
               b, code, centre_distance(code, h.lane.ring_latency));
      previous = code;
    end
    h.check(centre_distance(code, h.lane.ring_latency) <= 3,
            "tracking stays within three codes of the centre after 120 ps of drift");

    h.finish("start_cal_tb");
  end

endmodule
