// Cold start, calibration, lock and handover of lovat_logic in the behavioural loop
`timescale 1ns/1fs

module cold_start_tb;

  loop_harness h ();

  // invariants, every cycle
  logic [6:0] tap_before = 7'd100;
  int         tap_changes = 0;
  int         onehot_bad = 0;
  int         bypass_missing = 0;
  int         saturated_in_lock = 0;
  int         restart_high = 0;
  int         long_windows = 0;
  int         lock_losses = 0;

  always @(posedge h.ref_clk) begin
    #1;
    if ($countones(h.sel) != 1 || !h.sel[h.tap]) onehot_bad++;
    if (h.tap != tap_before) begin
      tap_changes++;
      if (!h.bypass) bypass_missing++;
    end
    tap_before = h.tap;
    if (h.restart) restart_high++;
    if (h.dut.fd_start && h.dut.fd_window == 4'd11) long_windows++;
    if (h.lock && (h.true_e >= 20 || h.true_e <= -20)) saturated_in_lock++;
    if (h.lock_lost) lock_losses++;
  end

  int  bypass_high = 0;
  int  handovers_before, lock_cycles;
  real error_ppm;
  logic [6:0] tap_locked;

  initial begin
    #1;
    h.result.check("ldo_en from reset", h.ldo_en === 1'b1);
    h.result.check("bypass from reset", h.bypass === 1'b1);
    h.result.check("preset tap from reset", h.tap === 7'd100 && h.sel[100] === 1'b1);
    #10 h.rst_n = 1'b1;

    // bypass stays for bypass_cycles and no window runs before it falls
    while (h.bypass) begin
      @(posedge h.ref_clk);
      #0.1;
      bypass_high++;
      h.result.check("no FD window under the power-up bypass", !h.dut.fd.busy);
    end
    h.result.check($sformatf("bypass held %0d cycles", bypass_high), bypass_high == 64);

    // search, restart and PI
    fork
      wait (h.dut.pi_closed);
      #150000 h.result.check("search finished within 150 us", 1'b0);
    join_any
    disable fork;
    error_ppm = h.error_ppm();
    $display("search done at %0t: band %0d tap %0d fine %0d, error %0.0f ppm", $time, h.band, h.tap, h.fine, error_ppm);
    h.result.check("band from the SAR", h.band == 2'd0);
    h.result.check("frequency within 0.1% after the fine SAR", error_ppm < 1000.0 && error_ppm > -1000.0);
    h.result.check("fine word inside the inner window", h.fine >= h.window_low && h.fine <= h.window_high);

    // with this DCO the first fine SAR ends above the window at tap 53
    h.result.check($sformatf("fine SAR repeated after a tap step (%0d long windows)", long_windows), long_windows == 14);
    h.result.check($sformatf("restart high for 2 cycles before the PI closed (%0d)", restart_high), restart_high == 2);

    // the ratio calibration comes before lock
    h.wait_lock(20000, lock_cycles);
    $display("lock %0d cycles after closing, ratios up %0d down %0d", lock_cycles, h.ratio_up_tracked,
             h.ratio_down_tracked);
    h.result.check("lock within 80 us of closing", lock_cycles >= 0);
    h.result.check("calibration passed", h.cal_failed === 1'b0);
    h.result.check("calibrated ratio up within 10% of 50", h.ratio_up_tracked >= 45 && h.ratio_up_tracked <= 55);
    h.result.check("calibrated ratio down within 10% of 50", h.ratio_down_tracked >= 45 && h.ratio_down_tracked <= 55);

    // drift by 1.5% of f: the tap must follow down and lock hold
    tap_locked = h.tap;
    handovers_before = tap_changes;
    for (int i = 0; i < 3000; i++) begin
      @(posedge h.ref_clk);
      h.drift += 0.015 / 3000.0;
    end
    repeat (1000) @(posedge h.ref_clk);
    $display("after drift: tap %0d fine %0d integrator %0d, %0d tap changes", h.tap, h.fine, h.dut.integral_word,
             tap_changes - handovers_before);
    h.result.check("tap stepped down under a fast drift", h.tap < tap_locked && tap_changes - handovers_before >= 2);
    h.result.check("integrator back inside the inner window",
            h.dut.integral_word >= h.window_low && h.dut.integral_word <= h.window_high);
    h.result.check("lock held through the handovers", h.lock === 1'b1 && lock_losses == 0);
    h.result.check("TDC never saturated in lock", saturated_in_lock == 0);
    h.result.check("one-hot select every cycle", onehot_bad == 0);
    h.result.check("bypass at every tap change", bypass_missing == 0);
    h.result.check("restart low in track", h.restart == 1'b0);

    h.result.finish("logic_cold");
  end

endmodule
