// lovat_logic closed around a behavioural DCO, divider and TDC, for the unit benches
`timescale 1ns/1fs

module loop_harness;

  localparam real TDC_STEP = 0.005;
  localparam logic [39:0] ODD = {20{2'b10}};

  // register contents
  logic       track_start = 1'b0;
  logic [4:0] ndiv = 5'd16;
  logic [1:0] preset_band = 2'd1;
  logic [6:0] preset_tap = 7'd100;
  logic [6:0] preset_fine = 7'd64;
  logic [2:0] kp_mant = 3'd7;
  logic [2:0] kp_shift = 3'd2;
  logic [1:0] gear_kp = 2'd1;
  logic [2:0] gear_ki = 3'd3;
  logic [7:0] gear_cycles = 8'd64;
  logic [7:0] norm = 8'd64;
  logic [6:0] window_low = 7'd32;
  logic [6:0] window_high = 7'd95;
  logic [6:0] ratio_up = 7'd50;
  logic [6:0] ratio_down = 7'd50;
  logic [7:0] bypass_cycles = 8'd64;
  logic [3:0] fd_log2m = 4'd8;
  logic [3:0] fd_log2m_long = 4'd11;
  logic [7:0] fd_deadzone = 8'd2;
  logic [4:0] lock_window = 5'd3;
  logic [7:0] lock_count = 8'd32;
  logic       enable = 1'b1;
  logic       restart_request = 1'b0;
  logic       standby = 1'b0;
  logic       ndiv_load = 1'b0;
  logic       ref_lost = 1'b0;
  logic       norm_enable = 1'b0;
  logic       ratio_load = 1'b0;
  logic [7:0] fd_outer = 8'd8;
  logic [11:0] fd_sleep = 12'd1024;
  logic [2:0] slip_limit = 3'd2;
  logic [3:0] saturation_limit = 4'd4;

  // DCO: bands 12% apart, 0.4% a tap, 0.008% a fine LSB
  real f_top = 4.2e9;
  real band_step = 0.12;
  real tap_gain = 0.004;
  real fine_gain = 0.00008;
  real drift = 0.0;
  // the divider gives every second edge above this DCO frequency
  real divider_limit = 1.0e12;
  // first divided edge after a restart against the next reference edge, ns, late positive
  real restart_offset = 0.0;
  real ref_period = 4.0;
  bit  ref_running = 1'b1;

  logic         ref_clk = 1'b0;
  logic         div_clk = 1'b0;
  logic         rst_n;
  logic [39:0]  tdc_q = ODD;
  logic         ldo_en, bypass, restart, lock, lock_lost, cal_failed;
  logic [1:0]   band;
  logic [127:0] sel;
  logic [6:0]   fine_t, fine, tap, status, ratio_up_tracked, ratio_down_tracked;
  logic [3:0]   fine_b, state;
  logic [2:0]   s, lost_cause;
  logic [7:0]   norm_used;

  lovat_logic dut (
    .ref_clk, .rst_n, .div_clk, .tdc_q, .track_start, .ndiv, .preset_band, .preset_tap, .preset_fine, .kp_mant,
    .kp_shift, .gear_kp, .gear_ki, .gear_cycles, .norm, .window_low, .window_high, .ratio_up, .ratio_down, .bypass_cycles, .fd_log2m, .fd_log2m_long,
    .fd_deadzone, .lock_window, .lock_count, .enable, .restart_request, .standby, .ndiv_load, .ref_lost,
    .norm_enable, .ratio_load, .fd_outer, .fd_sleep, .slip_limit, .saturation_limit, .ldo_en, .bypass, .band, .sel,
    .fine_t, .fine_b, .s, .restart, .lock, .status, .fine, .tap, .lock_lost, .lost_cause, .cal_failed, .state,
    .ratio_up_tracked, .ratio_down_tracked, .norm_used
  );

  initial rst_n = 1'b0;

  function automatic real dco_hz(input logic [1:0] b, input logic [6:0] t, input logic [6:0] f);
    return f_top * (1.0 - band_step * b) * (1.0 + tap_gain * (real'(t) - 64.0)) * (1.0 - fine_gain * (real'(f) - 64.0))
           * (1.0 + drift);
  endfunction

  // frequency from the lines the analog sees
  function automatic real codes_hz();
    int f;
    f = 0;
    for (int i = 0; i < 7; i++) f += 16 * fine_t[i];
    return dco_hz(band, tap, 7'(f + fine_b));
  endfunction

  always begin
    #(ref_period / 2.0);
    ref_clk = ref_running ? !ref_clk : 1'b0;
  end

  // divider, free-running from power-up. A restart retires the running loop and
  // a kick delays its next edge
  real last_rise = 0.0;
  real div_period = 4.0;
  real kick_pending = 0.0;
  int  generation = 0;

  task automatic divide(input int mine);
    real kick;
    while (mine == generation) begin
      div_clk = 1'b1;
      last_rise = $realtime;
      div_period = 1.0e9 * (12 + s) / codes_hz();
      if (codes_hz() > divider_limit) div_period = 2.0 * div_period;
      #(div_period / 2.0);
      if (mine != generation) break;
      div_clk = 1'b0;
      kick = kick_pending;
      kick_pending = 0.0;
      #(div_period / 2.0 + kick);
    end
  endtask

  task automatic kick(input real ns);
    kick_pending = ns;
  endtask

  initial #1.3 divide(0);

  logic restart_seen = 1'b0;

  always @(posedge ref_clk) begin
    restart_seen <= restart;
    if (restart && !restart_seen) begin
      generation++;
      div_clk = 1'b0;
      fork
        begin : restarted
          int mine;
          mine = generation;
          #(ref_period + restart_offset);
          if (mine == generation) divide(mine);
        end
      join_none
    end
  end

  // TDC: the line holds div_clk's last 40 steps at the delayed reference edge,
  // and at most one div_clk edge falls in its 200 ps
  real last_change = 0.0;
  real phase_error = 0.0;
  int  true_e = 0;

  always @(div_clk) last_change = $realtime;

  function automatic logic [39:0] line_word(input real at);
    logic [39:0] word;
    for (int k = 0; k < 40; k++) word[k] = at - k * TDC_STEP >= last_change ? div_clk : !div_clk;
    return word ^ ODD;
  endfunction

  always @(posedge ref_clk) begin
    phase_error = $realtime - last_rise;
    if (phase_error > div_period / 2.0) phase_error -= div_period;
    true_e = $rtoi(phase_error / TDC_STEP + (phase_error > 0 ? 0.5 : -0.5));
    fork
      begin
        #(20 * TDC_STEP);
        tdc_q <= #0.04 line_word($realtime);
      end
    join_none
  end

  // helpers for the benches
  bench_checks result ();

  // A bench that waits on an event that never comes stops here, with no summary line.
  initial begin
    #2.0e6;
    $display("FAIL the bench ran past 2 ms of simulated time");
    $finish;
  end

  task automatic power_up();
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
  endtask

  // reference cycles until lock, or -1 after limit
  task automatic wait_lock(input int limit, output int cycles);
    cycles = -1;
    for (int n = 0; n < limit; n++) begin
      @(posedge ref_clk);
      if (lock) begin
        cycles = n;
        break;
      end
    end
  endtask

  // track start at the codes for 4.0 GHz, about 53 fine LSBs a tap, with the given ratios
  task automatic preset_4ghz(input logic [6:0] up, input logic [6:0] down);
    track_start = 1'b1;
    preset_band = 2'd0;
    preset_tap = 7'd52;
    preset_fine = 7'd59;
    ratio_up = up;
    ratio_down = down;
    window_low = 7'd24;
    window_high = 7'd103;
  endtask

  // the ring drifts by total over the given reference cycles, then holds for 2000
  task automatic drift_ramp(input real total, input int cycles);
    for (int i = 0; i < cycles; i++) begin
      @(posedge ref_clk);
      drift += total / cycles;
    end
    repeat (2000) @(posedge ref_clk);
  endtask

  task automatic pulse_ndiv(input logic [4:0] value);
    @(negedge ref_clk);
    ndiv = value;
    ndiv_load = 1'b1;
    @(negedge ref_clk);
    ndiv_load = 1'b0;
  endtask

  function automatic real error_ppm();
    return 1.0e6 * (codes_hz() / ((12 + s) * 1.0e9 / ref_period) - 1.0);
  endfunction

endmodule
