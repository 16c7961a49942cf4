// Handover ratios tracked up and down from wrong presets over a drift ramp each way, the override load and a narrow window
`timescale 1ns/1fs

module handover_tb;

  localparam int RAMP_CYCLES = 40000;
  localparam real RAMP = 0.03;

  loop_harness h ();

  int   handovers = 0;
  int   worst_first = 0;
  int   worst_late = 0;
  int   since_step = 1000;
  int   losses = 0;
  int   geared = 0;
  logic [6:0] tap_before;

  // phase error after each tap step, first step and the rest apart
  always @(negedge h.ref_clk) begin
    if (h.lock_lost) losses++;
    if (h.dut.gear && h.dut.seq.handover_gear) geared++;
    if (h.tap != tap_before) begin
      handovers++;
      since_step = 0;
    end
    tap_before = h.tap;
    if (since_step < 100) begin
      since_step++;
      if (handovers == 1 && (h.true_e > worst_first || -h.true_e > worst_first)) worst_first = h.true_e < 0 ? -h.true_e : h.true_e;
      if (handovers > 4 && (h.true_e > worst_late || -h.true_e > worst_late)) worst_late = h.true_e < 0 ? -h.true_e : h.true_e;
    end
  end

  // fine LSBs that one tap step moves the frequency by, at the tap in use
  function automatic real true_ratio(input int from, input int to);
    return (h.dco_hz(h.band, 7'(to), 7'd64) / h.dco_hz(h.band, 7'(from), 7'd64) - 1.0) / h.fine_gain;
  endfunction

  task automatic ramp(input real total);
    handovers = 0;
    worst_first = 0;
    worst_late = 0;
    h.drift_ramp(total, RAMP_CYCLES);
  endtask

  int  cycles;
  real wanted;

  initial begin
    // ratios 25% off each way, and the inner window wider than either
    h.preset_4ghz(7'd38, 7'd66);
    tap_before = 7'd52;
    h.power_up();
    h.wait_lock(8000, cycles);
    $display("track start: lock %0d cycles after the release, ratios calibrated to %0d up and %0d down", cycles,
             h.ratio_up_tracked, h.ratio_down_tracked);
    h.result.check("track start calibrates and locks", cycles >= 0 && h.cal_failed === 1'b0);
    h.result.check("calibrated up ratio within 10% of the DCO's",
                   h.ratio_up_tracked > 0.9 * true_ratio(h.tap, h.tap + 1) && h.ratio_up_tracked < 1.1 * true_ratio(h.tap, h.tap + 1));

    // the override puts the wrong ratios in place for the tracking
    @(negedge h.ref_clk) h.ratio_load = 1'b1;
    @(negedge h.ref_clk) h.ratio_load = 1'b0;
    h.result.check("presets in use before any handover", h.ratio_up_tracked == 38 && h.ratio_down_tracked == 66);

    // faster: the tap steps down and the down ratio is tracked
    ramp(RAMP);
    wanted = true_ratio(h.tap + 1, h.tap);
    $display("up ramp: %0d handovers, ratio down %0d (the DCO's %0.1f), worst phase error %0d LSB at the first, %0d later",
             handovers, h.ratio_down_tracked, -wanted, worst_first, worst_late);
    h.result.check("down ratio within 10% of the DCO's", h.ratio_down_tracked > -0.9 * wanted && h.ratio_down_tracked < -1.1 * wanted);
    // the up ratio follows the down steps' corrections and keeps the 28 LSBs by which the presets differ
    $display("up ratio moved to %0d by the down steps' corrections, down ratio to %0d", h.ratio_up_tracked,
             h.ratio_down_tracked);
    h.result.check("up ratio moved with the down ratio", h.ratio_up_tracked + 28 >= h.ratio_down_tracked - 1 &&
                   h.ratio_up_tracked + 28 <= h.ratio_down_tracked + 1 && h.ratio_up_tracked != 38);
    h.result.check("phase error within 60 ps after tracked handovers", worst_late <= 12);

    // slower: the tap steps up and the up ratio is tracked
    ramp(-RAMP);
    wanted = true_ratio(h.tap - 1, h.tap);
    $display("down ramp: %0d handovers, ratio up %0d (the DCO's %0.1f), worst phase error %0d LSB at the first, %0d later",
             handovers, h.ratio_up_tracked, wanted, worst_first, worst_late);
    h.result.check("up ratio within 10% of the DCO's", h.ratio_up_tracked > 0.9 * wanted && h.ratio_up_tracked < 1.1 * wanted);
    h.result.check("phase error within 60 ps after tracked handovers", worst_late <= 12);
    h.result.check("lock held over both ramps", h.lock === 1'b1 && losses == 0);

    // a steady temperature: no refresh step however old the ratios get
    handovers = 0;
    repeat (3 * 8192) @(posedge h.ref_clk);
    $display("steady loop: %0d tap steps in %0d cycles", handovers, 3 * 8192);
    h.result.check("no refresh step at a steady temperature", handovers == 0);

    // override load
    h.ratio_up = 7'd40;
    h.ratio_down = 7'd45;
    @(negedge h.ref_clk) h.ratio_load = 1'b1;
    @(negedge h.ref_clk) h.ratio_load = 1'b0;
    h.result.check("override loads both ratios", h.ratio_up_tracked == 40 && h.ratio_down_tracked == 45);

    // An inner window of 32 to 56 with a ratio of 43 would leave every preload outside it. A step waits until its
    // preload lands inside, so the tap holds and the fine word may sit outside the window.
    h.window_low = 7'd32;
    h.window_high = 7'd56;
    h.ratio_up = 7'd43;
    h.ratio_down = 7'd43;
    @(negedge h.ref_clk) h.ratio_load = 1'b1;
    @(negedge h.ref_clk) h.ratio_load = 1'b0;
    handovers = 0;
    geared = 0;
    repeat (2000) @(posedge h.ref_clk);
    $display("narrow window: %0d handovers in 2000 cycles, handover gear on for %0d cycles, integrator word %0d",
             handovers, geared, h.dut.integral_word);
    h.result.check("a narrow window takes one step at most", handovers <= 1);
    h.result.check("the gear runs for one step at most", geared <= h.gear_cycles);

    h.result.finish("logic_handover");
  end

endmodule
