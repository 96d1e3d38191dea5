// Testbench harness: logic, behavioural lane, bus tasks and monitors

`timescale 1ns / 1ps

module rudi_harness;

  localparam logic [4:0] CTRL           = 5'd0;
  localparam logic [4:0] STATUS         = 5'd1;
  localparam logic [4:0] CTLE_CODE      = 5'd2;
  localparam logic [4:0] DCO_BAND       = 5'd3;
  localparam logic [4:0] DCO_CODE       = 5'd4;
  localparam logic [4:0] CDR_GAIN       = 5'd5;
  localparam logic [4:0] SD_CODE        = 5'd6;
  localparam logic [4:0] TRIM_D0        = 5'd7;
  localparam logic [4:0] WARMUP_CYCLES  = 5'd15;
  localparam logic [4:0] ARM_TIMEOUT    = 5'd16;
  localparam logic [4:0] OFFSET_FLAGS   = 5'd17;
  localparam logic [4:0] PRBS_ERRORS    = 5'd18;
  localparam logic [4:0] WORD_COUNT     = 5'd19;
  localparam logic [4:0] REFRESH_PERIOD = 5'd20;
  localparam logic [4:0] FREQ_TARGET    = 5'd21;
  localparam logic [4:0] START_CAL      = 5'd22;
  localparam logic [4:0] OFFSET_CAL     = 5'd23;
  localparam logic [4:0] FREQ_ERROR     = 5'd24;
  localparam logic [4:0] CAL_PENDING    = 5'd25;

  localparam logic [15:0] WAKE       = 16'h0001;
  localparam logic [15:0] TRAIN      = 16'h0002;
  localparam logic [15:0] PRBS_CLEAR = 16'h0004;
  localparam logic [15:0] REFRESH_EN = 16'h0008;
  localparam logic [15:0] CDR_EN     = 16'h0010;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [4:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        clk_div;
  logic [7:0]  dat;
  logic [7:0]  edg;
  logic        fire;
  logic        en_bias, en_ctle, en_clk, arm, force_fire, cal;
  logic [3:0]  ctle_code, dco_band;
  logic [9:0]  dco_code;
  logic [6:0]  sd_code;
  logic [47:0] trim;
  logic        word_clk;
  logic [15:0] word;
  logic        word_valid;

  int checks = 0;
  int failures = 0;
  int monitor_checks = 0;

  rudi_logic dut (
    .ref_clk, .rst_n, .addr, .wdata, .we, .rdata, .clk_div, .dat, .edg, .fire,
    .en_bias, .en_ctle, .en_clk, .arm, .\force (force_fire), .cal,
    .ctle_code, .dco_band, .dco_code, .sd_code, .trim,
    .word_clk, .word, .word_valid
  );

  rudi_lane_stub lane (
    .en_bias, .en_clk, .arm, .force_fire, .cal, .dco_band, .dco_code, .sd_code, .trim,
    .clk_div, .dat, .edg, .fire
  );

  always #4 ref_clk = ~ref_clk;

  // checks
  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // bus access in the reference domain
  task automatic write(input logic [4:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    addr  = a;
    wdata = d;
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
  endtask

  task automatic read(input logic [4:0] a, output logic [15:0] d);
    @(negedge ref_clk);
    addr = a;
    #1;
    d = rdata;
  endtask

  function automatic logic [1:0] state_now();
    return dut.state_code;
  endfunction

  localparam int POWER_ON_CYCLES = 16384;

  task automatic release_reset();
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
  endtask

  // reset, then wait out the power-on count that holds the first wake
  task automatic reset();
    release_reset();
    repeat (POWER_ON_CYCLES) @(posedge ref_clk);
  endtask

  // wait for a state, up to a number of reference cycles
  task automatic wait_state(input logic [1:0] s, input logic stopping, input int limit, output logic reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge ref_clk);
      #1;
      reached = dut.state_code == s && dut.stopping == stopping;
    end
  endtask

  // wait until the sequencer is asleep and idle
  task automatic wait_sleep(input int limit, output logic reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge ref_clk);
      #1;
      reached = dut.state_code == 2'd0 && !dut.stopping && !dut.refreshing;
    end
  endtask

  // Stop order: the handshake is complete before arm falls, en_clk falls
  // one reference cycle after arm, and the bias one cycle after en_clk.
  int arm_fall_edge = -1;
  int clk_fall_edge = -1;
  int ref_edges = 0;

  // A lost handshake stops the ring without the acknowledge, by design.
  logic abandoned = 1'b0;

  always @(posedge ref_clk) begin
    ref_edges++;
    abandoned = dut.seq.word_reset_set;
  end

  always @(negedge arm) begin
    if (rst_n === 1'b1) begin
      monitor_checks++;
      arm_fall_edge = ref_edges;
      if (!abandoned && (dut.cdr.owns !== 1'b0 || dut.cdr.freeze_ack !== 1'b0)) begin
        failures++;
        $display("FAIL at %0.3f ns: arm fell before the freeze handshake completed", $realtime);
      end
      if (en_clk !== 1'b1) begin
        failures++;
        $display("FAIL at %0.3f ns: arm fell after en_clk", $realtime);
      end
    end
  end

  always @(negedge en_clk) begin
    if (rst_n === 1'b1) begin
      monitor_checks++;
      clk_fall_edge = ref_edges;
      if (arm !== 1'b0 || ref_edges - arm_fall_edge < 1) begin
        failures++;
        $display("FAIL at %0.3f ns: en_clk fell with arm high or in the same cycle", $realtime);
      end
    end
  end

  always @(negedge en_bias) begin
    if (rst_n === 1'b1) begin
      monitor_checks++;
      if (en_clk !== 1'b0 || ref_edges - clk_fall_edge < 1) begin
        failures++;
        $display("FAIL at %0.3f ns: bias fell before en_clk", $realtime);
      end
    end
  end

  // arm stays high through RUN
  always @(posedge ref_clk) begin
    if (rst_n === 1'b1 && dut.state_code == 2'd3 && !dut.stopping && dut.seq.state == dut.seq.next) begin
      if (arm !== 1'b1 || en_clk !== 1'b1) begin
        failures++;
        $display("FAIL at %0.3f ns: arm or en_clk low in RUN", $realtime);
      end
    end
  end

  // print the totals of a testbench
  task automatic finish(input string name);
    $display("%s: %0d monitored edges", name, monitor_checks);
    $display("%s: checks = %0d failures = %0d", name, checks + monitor_checks, failures);
    $finish;
  endtask

endmodule
