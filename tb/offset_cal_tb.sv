// Offset calibration, with slicers in and out of range

`timescale 1ns / 1ps

module offset_cal_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  logic        saw_cal;

  always @(posedge h.ref_clk)
    if (h.cal && h.force_fire && h.arm && h.en_clk)
      saw_cal = 1'b1;

  real offsets [8];

  task automatic calibrate(input logic [7:0] expect_flags);
    logic [15:0] v;
    logic        ok;
    real         residual;
    real         sign;

    for (int k = 0; k < 8; k++)
      h.lane.offset_mv[k] = offsets[k];
    saw_cal = 1'b0;

    h.write(h.CAL_PENDING, 16'h0002);
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    ok = 1'b0;
    for (int i = 0; i < 20000 && !ok; i++) begin
      h.read(h.STATUS, v);
      ok = v[5] && v[1:0] == 2'd2;
    end
    h.check(ok, "offset calibration done and ARMED");
    h.check(saw_cal, "cal and force high with the ring running during the calibration");
    h.read(h.STATUS, v);
    h.check(v[8] == |expect_flags, "STATUS offset_out_of_range");
    h.read(h.OFFSET_FLAGS, v);
    h.check(v[7:0] == expect_flags, $sformatf("OFFSET_FLAGS %02h, expected %02h", v[7:0], expect_flags));

    for (int k = 0; k < 8; k++) begin
      h.read(5'(7 + k), v);
      sign     = v[5] ? -1.0 : 1.0;
      residual = offsets[k] + sign * h.lane.trim_step_mv * v[4:0];
      $display("offset_cal_tb: slicer %0d offset %6.1f mV, trim %s%0d, residual %5.1f mV",
               k, offsets[k], v[5] ? "-" : "+", v[4:0], residual);
      h.check(h.trim[6*k +: 6] == v[5:0], $sformatf("slicer %0d trim output equals its register", k));
      if (expect_flags[k]) begin
        h.check(v[4:0] == 5'd31, $sformatf("slicer %0d left at full scale", k));
        h.check(v[5] == (offsets[k] > 0.0), $sformatf("slicer %0d full scale towards its offset", k));
      end else begin
        h.check(residual <= h.lane.trim_step_mv / 2.0 + 3.0 * h.lane.noise_mv
                && residual >= -(h.lane.trim_step_mv / 2.0 + 3.0 * h.lane.noise_mv),
                $sformatf("slicer %0d residual within half a step and the noise", k));
      end
    end

    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, "SLEEP reached after the calibration");
  endtask

  initial begin

    $display("offset_cal_tb: reset, offset calibration only");
    h.reset();
    h.write(h.DCO_BAND, 16'd8);
    h.write(h.DCO_CODE, 16'd673);

    $display("offset_cal_tb: every slicer within range");
    offsets = '{12.3, -7.1, 3.5, -20.2, 0.4, -0.9, 30.6, -44.1};
    calibrate(8'h00);
    $display("offset_cal_tb: slicers e0 and e3 beyond the trim range");
    offsets = '{12.3, -7.1, 3.5, -20.2, 80.0, -0.9, 30.6, -75.0};
    calibrate(8'h90);

    h.finish("offset_cal_tb");
  end

endmodule
