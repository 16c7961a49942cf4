// Loop logic on ref_clk: start-up sequence, frequency search, PI and handover.
// The analog sees preset codes and ldo_en from reset, so the DCO and divider
// run before the first reference edge. Cold start searches and then closes
// the PI; track start closes it at once on the preset codes.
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
  output logic [6:0]   tap
);

  localparam int W = 22;

  logic signed [5:0] e;
  logic              e_valid;
  logic              pi_load, pi_closed, search_start, search_done, tap_changed;
  logic              step_up, step_down, nudge_valid;
  logic signed [7:0] nudge;
  logic [6:0]        pi_fine, search_fine, integral_word;
  logic [2:0]        state_code;
  logic [1:0]        phase;
  logic              fd_start, fd_done, fd_above, fd_below, fd_faster;
  logic [3:0]        fd_window;
  logic [W-1:0]      fd_distance;

  // kept for the register block
  /* verilator lint_off UNUSEDSIGNAL */
  logic              fd_busy;
  logic [W-1:0]      fd_count;
  /* verilator lint_on UNUSEDSIGNAL */

  // the regulator runs from reset, ahead of any reference
  assign ldo_en = 1'b1;

  lovat_tdc_decode decode (
    .clk(ref_clk), .rst_n, .tdc_q, .e, .valid(e_valid)
  );

  lovat_seq seq (
    .clk(ref_clk), .rst_n, .track_start, .bypass_cycles, .tap_changed, .search_done, .e, .e_valid,
    .lock_window, .lock_count, .bypass, .search_start, .restart, .pi_load, .pi_closed, .lock, .state_code
  );

  lovat_fd #(.W(W)) fd (
    .clk(ref_clk), .rst_n, .div_clk, .start(fd_start), .log2m(fd_window), .deadzone(fd_deadzone),
    .busy(fd_busy), .done(fd_done), .above(fd_above), .below(fd_below), .faster(fd_faster),
    .count(fd_count), .distance(fd_distance)
  );

  lovat_search #(.W(W)) search (
    .clk(ref_clk), .rst_n, .start(search_start), .preset_band, .preset_tap, .preset_fine, .window_low, .window_high,
    .log2m(fd_log2m), .log2m_long(fd_log2m_long), .step_up, .step_down, .fd_start, .fd_log2m(fd_window),
    .fd_done, .fd_faster, .fd_distance, .band, .tap, .fine(search_fine), .tap_changed, .done(search_done), .phase
  );

  lovat_pi pi (
    .clk(ref_clk), .rst_n, .closed(pi_closed), .load(pi_load), .load_value(search_fine), .nudge_valid, .nudge,
    .e, .e_valid, .kp_mant, .kp_shift, .norm, .fine(pi_fine), .integral_word
  );

  lovat_handover handover (
    .clk(ref_clk), .rst_n, .enable(pi_closed), .integral_word, .window_low, .window_high, .ratio_up, .ratio_down,
    .tap, .step_up, .step_down, .nudge_valid, .nudge
  );

  lovat_tap_decode tap_decode (.tap, .sel);

  // analog codes
  assign fine = pi_closed ? pi_fine : search_fine;

  always_comb begin
    for (int i = 0; i < 7; i++) fine_t[i] = fine[6:4] > 3'(i);
  end

  assign fine_b = fine[3:0];
  assign s      = ndiv < 5'd12 ? 3'd0 : ndiv > 5'd16 ? 3'd4 : 3'(ndiv - 5'd12);
  assign status = {fd_above, fd_below, phase, state_code};

endmodule
