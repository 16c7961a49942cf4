// Loop logic on ref_clk: start-up sequence, frequency search, PI, handover,
// calibration and loss of lock. The analog sees preset codes and ldo_en from
// reset, so the DCO and divider run before the first reference edge. Cold start
// searches before it restarts the divider and closes the PI, and track start
// does the same on the preset codes without the search.
module lovat_logic (
  input  logic         ref_clk,
  input  logic         rst_n,
  input  logic         div_clk,
  input  logic [39:0]  tdc_q,
  input  logic         track_start,
  input  logic [4:0]   ndiv,
  input  logic [1:0]   preset_band,
  input  logic [6:0]   preset_tap,
  input  logic [6:0]   preset_fine,
  input  logic [2:0]   kp_mant,
  input  logic [2:0]   kp_shift,
  input  logic [1:0]   gear_kp,
  input  logic [2:0]   gear_ki,
  input  logic [7:0]   gear_cycles,
  input  logic [7:0]   norm,
  input  logic [6:0]   window_low,
  input  logic [6:0]   window_high,
  input  logic [6:0]   ratio_up,
  input  logic [6:0]   ratio_down,
  input  logic [7:0]   bypass_cycles,
  input  logic [3:0]   fd_log2m,
  input  logic [3:0]   fd_log2m_long,
  input  logic [7:0]   fd_deadzone,
  input  logic [4:0]   lock_window,
  input  logic [7:0]   lock_count,
  input  logic         enable,
  input  logic         restart_request,
  input  logic         standby,
  input  logic         ndiv_load,
  input  logic         ref_lost,
  input  logic         norm_enable,
  input  logic         ratio_load,
  input  logic [7:0]   fd_outer,
  input  logic [11:0]  fd_sleep,
  input  logic [2:0]   slip_limit,
  input  logic [3:0]   saturation_limit,
  output logic         ldo_en,
  output logic         bypass,
  output logic [1:0]   band,
  output logic [127:0] sel,
  output logic [6:0]   fine_t,
  output logic [3:0]   fine_b,
  output logic [2:0]   s,
  output logic         restart,
  output logic         lock,
  output logic [6:0]   status,
  output logic [6:0]   fine,
  output logic [6:0]   tap,
  output logic         lock_lost,
  output logic [2:0]   lost_cause,
  output logic         cal_failed,
  output logic [3:0]   state,
  output logic [6:0]   ratio_up_tracked,
  output logic [6:0]   ratio_down_tracked,
  output logic [7:0]   norm_used
);

  localparam int W = 22;

  // The handover's gear runs in lock, so it has gains of its own: Kp x 2 and
  // Ki x 4 peak at 1.9 dB at most over the corners and the norm's spread.
  localparam logic [1:0] HANDOVER_GEAR_KP = 2'd1;
  localparam logic [2:0] HANDOVER_GEAR_KI = 3'd2;

  logic signed [5:0]  e, pi_e, forced_e;
  logic               e_valid, saturated, slip, pi_e_valid;
  logic               pi_load, pi_hold, pi_closed, pi_selected, freeze, gear, gear_handover, search_done, tap_changed;
  logic               search_start, search_linear, search_cancel, search_preset;
  logic               step_up, step_down, nudge_valid;
  logic               cal_start, cal_cancel, cal_done, force_e, cal_step_up, cal_step_down;
  logic               ratio_valid, norm_valid, norm_measured;
  logic [10:0]        cal_ratio_up, cal_ratio_down, integral_fine;
  logic [7:0]         cal_norm, norm_held;
  logic signed [11:0] nudge;
  logic [6:0]         pi_fine, search_fine, integral_word;
  logic [2:0]         state_code;
  logic [1:0]         phase;
  logic               handover_enable, ratio_tracking;
  logic               fd_start, seq_fd_start, search_fd_start, fd_owned;
  logic               fd_done, fd_above, fd_below, fd_faster, fd_in_deadzone, fd_past_outer;
  logic [3:0]         fd_window, search_window;
  logic [W-1:0]       fd_distance, fd_count;

  // kept for the register block
  /* verilator lint_off UNUSEDSIGNAL */
  logic               fd_busy, cal_busy;
  /* verilator lint_on UNUSEDSIGNAL */

  // the regulator runs from reset, ahead of any reference
  assign ldo_en = enable;

  lovat_tdc_decode decode (
    .clk(ref_clk), .rst_n, .clear(restart), .tdc_q, .e, .valid(e_valid), .saturated, .slip
  );

  lovat_seq seq (
    .clk(ref_clk), .rst_n, .enable, .restart_request, .standby, .ndiv_load, .ref_lost, .track_start, .bypass_cycles,
    .gear_cycles, .tap_changed, .search_done, .e, .e_valid, .saturated, .slip, .integral_word, .lock_window,
    .lock_count, .slip_limit, .saturation_limit, .fd_done, .fd_in_deadzone, .fd_past_outer, .fd_sleep,
    .cal_done, .bypass, .search_start, .search_linear, .search_cancel, .search_preset, .restart, .pi_load, .pi_hold,
    .pi_closed, .pi_selected, .freeze, .gear, .gear_handover, .cal_start, .cal_cancel, .handover_enable, .ratio_tracking,
    .handover_step(nudge_valid), .handover_up(step_up), .fd_start(seq_fd_start), .fd_owned, .lock, .lock_lost, .lost_cause,
    .state_full(state), .state_code
  );

  // the FD serves the search and, in lock and after a loss, the sequencer
  assign fd_start  = seq_fd_start || search_fd_start;
  assign fd_window = fd_owned ? fd_log2m : search_window;

  lovat_fd #(.W(W)) fd (
    .clk(ref_clk), .rst_n, .div_clk, .start(fd_start), .log2m(fd_window), .deadzone(fd_deadzone),
    .outer(fd_outer), .busy(fd_busy), .done(fd_done), .above(fd_above), .below(fd_below), .faster(fd_faster),
    .count(fd_count), .distance(fd_distance), .in_deadzone(fd_in_deadzone), .past_outer(fd_past_outer)
  );

  lovat_search #(.W(W)) search (
    .clk(ref_clk), .rst_n, .start(search_start), .start_linear(search_linear), .cancel(search_cancel),
    .preset(search_preset), .preset_band, .preset_tap, .preset_fine, .window_low, .window_high, .log2m(fd_log2m),
    .log2m_long(fd_log2m_long), .step_up, .step_down, .fd_start(search_fd_start), .fd_log2m(search_window),
    .fd_done(fd_done && !fd_owned), .fd_faster, .fd_count, .fd_distance, .fd_deadzone, .band, .tap,
    .fine(search_fine), .tap_changed, .done(search_done), .phase
  );

  // calibration drives the proportional path open loop at unit norm
  assign pi_e       = force_e ? forced_e : e;
  assign pi_e_valid = force_e || e_valid;
  assign norm_used  = force_e ? 8'd64 : norm_held;

  lovat_pi pi (
    .clk(ref_clk), .rst_n, .closed(pi_closed), .freeze(freeze || force_e), .gear(gear && !force_e),
    .gear_kp(gear_handover ? HANDOVER_GEAR_KP : gear_kp), .gear_ki(gear_handover ? HANDOVER_GEAR_KI : gear_ki),
    .load(pi_load), .load_value(search_fine), .hold(pi_hold), .nudge_valid, .nudge, .e(pi_e),
    .e_valid(pi_e_valid), .kp_mant, .kp_shift, .norm(norm_used), .fine(pi_fine), .integral_word, .integral_fine
  );

  lovat_cal cal (
    .clk(ref_clk), .rst_n, .start(cal_start), .cancel(cal_cancel), .norm_enable, .e, .e_valid, .integral_fine, .tap,
    .busy(cal_busy), .done(cal_done), .failed(cal_failed), .force_e, .forced_e, .step_up(cal_step_up),
    .step_down(cal_step_down), .ratio_valid, .ratio_up(cal_ratio_up), .ratio_down(cal_ratio_down), .norm_valid,
    .norm(cal_norm)
  );

  lovat_handover handover (
    .clk(ref_clk), .rst_n, .enable(handover_enable), .track(ratio_tracking), .integral_fine, .window_low, .window_high,
    .ratio_up, .ratio_down, .ratio_load, .cal_load(ratio_valid), .cal_ratio_up, .cal_ratio_down, .cal_step_up,
    .cal_step_down, .tap, .step_up, .step_down, .nudge_valid, .nudge, .ratio_up_tracked, .ratio_down_tracked
  );

  lovat_tap_decode tap_decode (.tap, .sel);

  // The norm of a gain step, measured or held to a bound of its range, serves
  // until the next calibration starts. The register value serves before it and
  // after a step that timed out.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)          norm_measured <= 1'b0;
    else if (cal_start)  norm_measured <= 1'b0;
    else if (norm_valid) norm_measured <= 1'b1;
  end

  assign norm_held = norm_measured && norm_enable ? cal_norm : norm;

  // analog codes
  assign fine = pi_selected ? pi_fine : search_fine;

  always_comb begin
    for (int i = 0; i < 7; i++) fine_t[i] = fine[6:4] > 3'(i);
  end

  assign fine_b = fine[3:0];
  assign s      = ndiv < 5'd12 ? 3'd0 : ndiv > 5'd16 ? 3'd4 : 3'(ndiv - 5'd12);
  assign status = {fd_above, fd_below, phase, state_code};

endmodule
