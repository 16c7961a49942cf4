// Cold start, lock and handover of lovat_logic around a behavioural DCO, divider and TDC
`timescale 1ns/1fs

module cold_start_tb;

  localparam real REF_PERIOD = 4.0;
  localparam real TDC_STEP = 0.005;
  localparam int  N = 16;
  localparam logic [39:0] ODD = {20{2'b10}};

  logic         ref_clk = 1'b0;
  logic         div_clk = 1'b0;
  logic         rst_n;
  logic [39:0]  tdc_q = ODD;
  logic [6:0]   window_low = 7'd32;
  logic [6:0]   window_high = 7'd95;
  logic         ldo_en, bypass, restart, lock;
  logic [1:0]   band;
  logic [127:0] sel;
  logic [6:0]   fine_t, fine, tap, status;
  logic [3:0]   fine_b;
  logic [2:0]   s;

  int failures = 0;
  int checks = 0;

  lovat_logic dut (
    .ref_clk, .rst_n, .div_clk, .tdc_q, .track_start(1'b0), .ndiv(5'(N)),
    .preset_band(2'd1), .preset_tap(7'd100), .preset_fine(7'd64), .kp_mant(3'd7), .kp_shift(3'd2), .norm(8'd64),
    .window_low, .window_high, .ratio_up(7'd50), .ratio_down(7'd50), .bypass_cycles(8'd64),
    .fd_log2m(4'd8), .fd_log2m_long(4'd11), .fd_deadzone(8'd2), .lock_window(5'd3), .lock_count(8'd32),
    .ldo_en, .bypass, .band, .sel, .fine_t, .fine_b, .s, .restart, .lock, .status, .fine, .tap
  );

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // DCO: 0.4% a tap, 0.008% a fine LSB, bands 12% apart; drift for the handover case
  real drift = 0.0;

  function automatic real dco_hz(input logic [1:0] b, input logic [6:0] t, input logic [6:0] f);
    return 4.2e9 * (1.0 - 0.12 * b) * (1.0 + 0.004 * (real'(t) - 64.0)) * (1.0 - 0.00008 * (real'(f) - 64.0)) * (1.0 + drift);
  endfunction

  function automatic real codes_hz();
    int f;
    f = 0;
    for (int i = 0; i < 7; i++) f += 16 * fine_t[i];
    return dco_hz(band, tap, 7'(f + fine_b));
  endfunction

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // free-running divider, restarted on the ref edge that sees restart
  real last_rise = 0.0;
  real div_period = 4.0;
  int  last_e = 0;

  function automatic logic [39:0] tdc_word(input int e);
    logic [39:0] word;
    for (int k = 0; k < 40; k++) word[k] = k < e + 20;
    return word ^ ODD;
  endfunction

  task automatic divide();
    forever begin
      div_clk = 1'b1;
      last_rise = $realtime;
      div_period = 1.0e9 * N / codes_hz();
      #(div_period / 2.0) div_clk = 1'b0;
      #(div_period / 2.0);
    end
  endtask

  initial begin : divider
    #1.3 divide();
  end

  // TDC: div high at the ref edge means it came early
  always @(posedge ref_clk) begin : tdc
    int e;
    if (div_clk) e = $rtoi(($realtime - last_rise) / TDC_STEP + 0.5);
    else         e = -$rtoi((last_rise + div_period - $realtime) / TDC_STEP + 0.5);
    if (e > 20) e = 20;
    if (e < -20) e = -20;
    last_e = e;
    tdc_q <= #0.14 tdc_word(e);
    if (restart) begin
      disable divider;
      fork divide(); join_none
    end
  end

  // invariants, every cycle
  logic [6:0] tap_before;
  int         bypass_high = 0;
  int         tap_changes = 0;
  int         onehot_bad = 0;
  int         bypass_missing = 0;
  int         saturated_in_lock = 0;
  int         restart_high = 0;
  int         long_windows = 0;

  always @(posedge ref_clk) begin
    #1;
    if ($countones(sel) != 1 || !sel[tap]) onehot_bad++;
    if (tap != tap_before) begin
      tap_changes++;
      if (!bypass) bypass_missing++;
    end
    tap_before = tap;
    if (restart) restart_high++;
    if (dut.fd_start && dut.fd_window == 4'd11) long_windows++;
    if (lock && (last_e == 20 || last_e == -20)) saturated_in_lock++;
  end

  real error_ppm;
  int  handovers_before, lock_time;
  logic [6:0] tap_locked;

  initial begin
    tap_before = 7'd100;
    rst_n = 1'b0;
    #1;
    check("ldo_en from reset", ldo_en === 1'b1);
    check("bypass from reset", bypass === 1'b1);
    check("preset tap from reset", tap === 7'd100 && sel[100] === 1'b1);
    #10 rst_n = 1'b1;

    // bypass stays for bypass_cycles and no window runs before it falls
    while (bypass) begin
      @(posedge ref_clk);
      #0.1;
      bypass_high++;
      check("no FD window under the power-up bypass", !dut.fd.busy);
    end
    check($sformatf("bypass held %0d cycles", bypass_high), bypass_high == 64);

    // search, restart and PI
    fork
      begin
        wait (dut.pi_closed);
      end
      begin
        #150000 check("search finished within 150 us", 1'b0);
      end
    join_any
    disable fork;
    error_ppm = 1.0e6 * (codes_hz() / (N * 250.0e6) - 1.0);
    $display("search done at %0t: band %0d tap %0d fine %0d, error %0.0f ppm", $time, band, tap, fine, error_ppm);
    check("band from the SAR", band == 2'd0);
    check("frequency within 0.1% after the fine SAR", error_ppm < 1000.0 && error_ppm > -1000.0);
    check("fine word inside the inner window", fine >= window_low && fine <= window_high);

    // with this DCO the first fine SAR ends above the window at tap 53
    check($sformatf("fine SAR repeated after a tap step (%0d long windows)", long_windows), long_windows == 14);
    check($sformatf("restart high for 2 cycles before the PI closed (%0d)", restart_high), restart_high == 2);

    fork
      wait (lock);
      #4000 check("lock within 4 us of closing", 1'b0);
    join_any
    disable fork;
    lock_time = $time;
    $display("lock at %0t", $time);

    // drift by 1.5% of f: the tap must follow down and lock hold
    tap_locked = tap;
    handovers_before = tap_changes;
    for (int i = 0; i < 3000; i++) begin
      @(posedge ref_clk);
      drift += 0.015 / 3000.0;
    end
    repeat (1000) @(posedge ref_clk);
    $display("after drift: tap %0d fine %0d integrator %0d, %0d tap changes", tap, fine, dut.integral_word,
             tap_changes - handovers_before);
    check("tap stepped down under a fast drift", tap < tap_locked && tap_changes - handovers_before >= 2);
    check("integrator back inside the inner window", dut.integral_word >= window_low && dut.integral_word <= window_high);
    check("lock held through the handovers", lock === 1'b1);
    check("TDC never saturated in lock", saturated_in_lock == 0);
    check("one-hot select every cycle", onehot_bad == 0);
    check("bypass at every tap change", bypass_missing == 0);
    check("restart low in track", restart == 1'b0);

    $display("logic_cold.checks = %0d", checks);
    $display("logic_cold.failures = %0d", failures);
    $finish;
  end

endmodule
