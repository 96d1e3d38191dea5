// Power-up training: FREQ, OFFSET, then START over bursts

`timescale 1ns / 1ps

module training_tb;

  rudi_harness h ();

  logic [15:0] value;
  logic        reached;
  int          order [$];
  int          expected [$];
  logic        same;

  // record the sequencer's states in order, without repeats
  always @(h.dut.seq.state)
    if (h.rst_n === 1'b1 && (order.size() == 0 || order[$] != int'(h.dut.seq.state)))
      order.push_back(int'(h.dut.seq.state));

  task automatic burst(input int index);
    logic [15:0] v;
    logic        ok;
    h.write(h.CTRL, h.WAKE | h.CDR_EN | h.PRBS_CLEAR);
    h.wait_state(2'd2, 1'b0, 20, ok);
    h.lane.send_burst($realtime + 20.0, 1200);
    #(600.0 + 40.0);
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, ok);
    h.check(ok, $sformatf("training burst %0d reaches SLEEP", index));
    h.read(h.STATUS, v);
    $display("training_tb: burst %0d: start-delay code %0d, STATUS %04h", index, h.sd_code, v);
  endtask

  initial begin
    $display("training_tb: reset with every calibration pending");
    h.lane.offset_mv = '{6.3, -3.1, 9.5, -12.2, 2.4, -0.9, 15.6, -7.1};
    h.reset();
    h.read(h.CAL_PENDING, value);
    h.check(value == 16'h0007, "every calibration pending after reset");

    // FREQ and OFFSET at the first wake, then the ring restarts into ARMED
    h.write(h.CTRL, h.WAKE | h.CDR_EN);
    reached = 1'b0;
    for (int i = 0; i < 60000 && !reached; i++) begin
      repeat (16) @(posedge h.ref_clk);
      h.read(h.STATUS, value);
      reached = value[1:0] == 2'd2;
    end
    h.check(reached, "ARMED reached after the calibrations");
    h.check(value[4] && value[5] && !value[6] && !value[3], "freq_done and offset_done set, start not yet");
    expected = '{int'(h.dut.seq.WARMUP), int'(h.dut.seq.FREQ), int'(h.dut.seq.OFFSET),
                 int'(h.dut.seq.OFFSET_RELEASE), int'(h.dut.seq.RING_STOP), int'(h.dut.seq.CLOCK_STOP),
                 int'(h.dut.seq.WARMUP), int'(h.dut.seq.ARMED)};
    same = order.size() == expected.size();
    for (int i = 0; i < expected.size() && same; i++)
      same = order[i] == expected[i];
    h.check(same, "states WARMUP, FREQ, OFFSET, ring stop, WARMUP, ARMED in order");
    foreach (order[i])
      $display("training_tb: state %0d: %0d", i, order[i]);
    h.check(h.lane.ring_ghz() > 0.5 * (1.0 - 200.0e-6) && h.lane.ring_ghz() < 0.5 * (1.0 + 200.0e-6),
            "ring within 200 ppm of 500 MHz after FREQ");
    for (int k = 0; k < 8; k++) begin
      real residual;
      residual = h.lane.offset_mv[k] + (h.trim[6*k+5] ? -1.0 : 1.0) * h.lane.trim_step_mv * h.trim[6*k +: 5];
      h.check(residual < 2.0 && residual > -2.0, $sformatf("slicer %0d trimmed to %0.1f mV", k, residual));
    end
    h.write(h.CTRL, h.CDR_EN);
    h.wait_sleep(200, reached);

    // START over the following bursts
    for (int b = 0; b < 7; b++)
      burst(b);
    h.read(h.STATUS, value);
    h.check(value[3] && value[6], "trained and start_done after the training bursts");
    h.read(h.CAL_PENDING, value);
    h.check(value == 16'h0000, "nothing pending after training");
    h.read(h.PRBS_ERRORS, value);
    h.check(value == 0, "last training burst free of PRBS errors");

    h.finish("training_tb");
  end

endmodule
