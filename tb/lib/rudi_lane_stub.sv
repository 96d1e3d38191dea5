// Behavioural lane for the logic testbenches

// Femtosecond precision keeps the ring period exact to a few ppm

`timescale 1ns / 1fs

module rudi_lane_stub (
  input  logic        en_bias,
  input  logic        en_clk,
  input  logic        arm,
  input  logic        force_fire,
  input  logic        cal,
  input  logic [3:0]  dco_band,
  input  logic [9:0]  dco_code,
  input  logic [6:0]  sd_code,
  input  logic [47:0] trim,
  output logic        clk_div,
  output logic [7:0]  dat,
  output logic [7:0]  edg,
  output logic        fire
);

  // Ring frequency in GHz: bands 8% apart, fine range +-12% of the band,
  // a temperature slope and a process scale. Band 8 holds 500 MHz near
  // code 700 at 25 C.
  real band_ratio     = 1.08;
  real band_base_ghz  = 0.4818;
  real fine_range     = 0.24;
  real temp_ppm_per_c = -300.0;
  real temperature    = 25.0;
  real process_scale  = 1.0;

  // start path in ns: the data eye centre lies at start-delay code 70
  real fire_latency  = 0.25;
  real ring_latency  = 0.80;
  real sd_step       = 0.010;

  // transmitter
  real tx_ppm        = 0.0;
  real tx_arrival    = -1.0;
  int  tx_bits       = 0;
  int  tx_error_bit  = -1;

  // slicers in calibration, in mV
  real offset_mv [8];
  real trim_step_mv  = 2.0;
  real noise_mv      = 0.3;
  int  seed          = 7;

  // a dead ring gives no clock even when started
  logic ring_dead    = 1'b0;

  // observations
  int  ring_starts   = 0;
  int  ring_cycles   = 0;
  int  div_edges     = 0;
  real last_start    = 0.0;
  logic ring_running = 1'b0;

  logic prbs [127];
  int   parity;
  logic [7:0] data_bits;
  logic [7:0] edge_bits;

  initial begin
    logic [6:0] state;
    state = 7'h7f;
    for (int n = 0; n < 127; n++) begin
      prbs[n] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    for (int k = 0; k < 8; k++)
      offset_mv[k] = 0.0;
  end

  function automatic real ring_ghz();
    real f;
    f = band_base_ghz * (band_ratio ** (int'(dco_band) - 8));
    f = f * (1.0 + fine_range * (real'(int'(dco_code)) - 512.0) / 1024.0);
    f = f * (1.0 + temp_ppm_per_c * 1.0e-6 * (temperature - 25.0));
    return f * process_scale;
  endfunction

  function automatic logic tx_bit(input int n);
    if (n < 0 || n >= tx_bits)
      return 1'b0;
    if (n < 16)
      return (n % 2) == 0;
    return prbs[(n - 16) % 127] ^ (n == tx_error_bit);
  endfunction

  function automatic logic line_at(input real t);
    real ui;
    if (tx_arrival < 0.0 || t < tx_arrival)
      return 1'b0;
    ui = 0.5 / (1.0 + tx_ppm * 1.0e-6);
    return tx_bit(int'($floor((t - tx_arrival) / ui)));
  endfunction

  function automatic logic cal_decision(input int k);
    real v;
    int magnitude;
    magnitude = int'(trim[6*k +: 5]);
    v = offset_mv[k] + (trim[6*k+5] ? -1.0 : 1.0) * trim_step_mv * magnitude;
    v = v + noise_mv * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    return v > 0.0;
  endfunction

  // wake detector: latch on the first upward crossing after arm, or on force
  always @(arm or force_fire) begin
    if (!arm)
      fire = 1'b0;
    else if (force_fire)
      fire = #(fire_latency) 1'b1;
  end

  initial fire = 1'b0;

  task automatic send_burst(input real arrival, input int bits);
    tx_arrival = arrival;
    tx_bits    = bits;
    fork
      begin
        #(arrival - $realtime + fire_latency);
        if (arm && !fire)
          fire = 1'b1;
      end
    join_none
  endtask

  // the divider is held in reset while en_clk is low
  always @(negedge en_clk) clk_div = 1'b0;

  // ring, slicers and retimer
  initial begin
    real period;
    real t0;
    clk_div = 1'b0;
    dat     = '0;
    edg     = '0;
    forever begin
      wait (fire && en_clk && en_bias && !ring_dead);
      #(ring_latency + sd_step * real'(int'(sd_code)));
      ring_starts++;
      last_start   = $realtime;
      ring_running = 1'b1;
      parity       = 0;
      while (fire && en_clk && !ring_dead) begin
        period = 1.0 / ring_ghz();
        t0     = $realtime;
        // skip the slicers on an idle line
        if (!cal && (tx_arrival < 0.0 || t0 > tx_arrival + 0.5 * tx_bits + 1.0)) begin
          data_bits[4*parity +: 4] = 4'b0000;
          edge_bits[4*parity +: 4] = 4'b0000;
        end else begin
          for (int j = 0; j < 4; j++) begin
            if (cal) begin
              data_bits[4*parity + j] = cal_decision(j);
              edge_bits[4*parity + j] = cal_decision(j + 4);
            end else begin
              data_bits[4*parity + j] = line_at(t0 + period * j / 4.0);
              edge_bits[4*parity + j] = line_at(t0 + period * j / 4.0 + period / 8.0);
            end
          end
        end
        #(period);
        ring_cycles++;
        if (parity == 1) begin
          dat = data_bits;
          edg = edge_bits;
          if (en_clk) begin
            clk_div = 1'b1;
            div_edges++;
          end
          parity = 0;
        end else begin
          clk_div = 1'b0;
          parity  = 1;
        end
      end
      ring_running = 1'b0;
    end
  end

endmodule
