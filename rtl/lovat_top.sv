// Logic top for synthesis and the model bench: registers, watchdog and loop core
module lovat_top (
  input  logic         pclk,
  input  logic         presetn,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,

  input  logic         ref_clk,
  input  logic         div_clk,
  input  logic         rst_n,
  input  logic [39:0]  tdc_q,

  output logic         ldo_en,
  output logic         bypass,
  output logic [1:0]   band,
  output logic [127:0] sel,
  output logic [6:0]   fine_t,
  output logic [3:0]   fine_b,
  output logic [2:0]   s,
  output logic         restart,
  output logic         lock
);

  logic        configured, enable, track_start, restart_request, standby, ndiv_load, norm_enable, ratio_load;
  logic [4:0]  ndiv, lock_window;
  logic [1:0]  preset_band;
  logic [6:0]  preset_tap, preset_fine, window_low, window_high, ratio_up, ratio_down;
  logic [7:0]  bypass_cycles, norm, fd_deadzone, fd_outer, lock_count, norm_used;
  logic [11:0] fd_sleep;
  logic [2:0]  kp_mant, kp_shift, gear_ki, slip_limit, lost_cause;
  logic [1:0]  gear_kp;
  logic [7:0]  gear_cycles;
  logic [3:0]  fd_log2m, fd_log2m_long, saturation_limit, state;
  logic [6:0]  fine, tap, ratio_up_tracked, ratio_down_tracked;
  logic        lost, ref_lost, core_lock, lock_lost, cal_failed;
  logic        ref_rst_n, apb_rst_n, lock_clear_n, regs_ready;

  // the older three-bit state and the FD flags, kept for the co-simulation
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]  status;
  /* verilator lint_on UNUSEDSIGNAL */

  // reset synchronisers, asserted at once and released on their own clock
  lovat_reset_sync ref_reset (.clk(ref_clk), .rst_n, .rst_sync_n(ref_rst_n));
  lovat_reset_sync apb_reset (.clk(pclk), .rst_n(presetn), .rst_sync_n(apb_rst_n));

  // An access in the two pclk cycles after presetn rises would meet the
  // register block still in reset, so it waits.
  assign pready = regs_ready && apb_rst_n;

  lovat_regs regs (
    .pclk, .presetn(apb_rst_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready(regs_ready), .pslverr,
    .ref_clk, .rst_n(ref_rst_n), .configured, .enable, .track_start, .restart_request, .standby, .ndiv, .ndiv_load,
    .preset_band, .preset_tap, .preset_fine, .bypass_cycles, .kp_mant, .kp_shift, .gear_kp, .gear_ki, .gear_cycles,
    .norm_enable,
    .norm, .fd_log2m, .fd_log2m_long, .fd_deadzone, .fd_outer, .fd_sleep, .window_low, .window_high, .ratio_up,
    .ratio_down, .ratio_load, .lock_window, .lock_count, .slip_limit, .saturation_limit, .lock(core_lock), .lock_lost,
    .cal_failed, .lost_cause, .state, .band, .tap, .fine, .ratio_up_tracked, .ratio_down_tracked, .norm_used,
    .ref_lost(lost)
  );

  // the watchdog's div_clk side leaves reset without a reference
  lovat_refmon refmon (.ref_clk, .div_clk, .rst_n, .ref_rst_n, .lost, .ref_lost);

  // The lock pin is a ref_clk flop, gated by the flag's ref_clk copy. The flag
  // itself also clears it, because ref_clk has stopped by the time the flag
  // rises. The flag falls only while its copy is still high, so the flop's D
  // is low whenever the clear is released.
  assign lock_clear_n = ref_rst_n && !lost;

  always_ff @(posedge ref_clk or negedge lock_clear_n) begin
    if (!lock_clear_n) lock <= 1'b0;
    else               lock <= core_lock && !ref_lost;
  end

  // loop core, out of reset once its configuration has arrived
  lovat_logic core (
    .ref_clk, .rst_n(configured), .div_clk, .tdc_q, .track_start, .ndiv, .preset_band, .preset_tap, .preset_fine,
    .kp_mant, .kp_shift, .gear_kp, .gear_ki, .gear_cycles, .norm, .window_low, .window_high, .ratio_up, .ratio_down,
    .bypass_cycles, .fd_log2m, .fd_log2m_long, .fd_deadzone, .lock_window, .lock_count, .enable, .restart_request,
    .standby, .ndiv_load, .ref_lost, .norm_enable, .ratio_load, .fd_outer, .fd_sleep, .slip_limit, .saturation_limit,
    .ldo_en, .bypass, .band, .sel, .fine_t, .fine_b, .s, .restart, .lock(core_lock), .status, .fine, .tap, .lock_lost,
    .lost_cause, .cal_failed, .state, .ratio_up_tracked, .ratio_down_tracked, .norm_used
  );

endmodule
