// Ring oscillator: frequency from band, vreg and the lagged fine word; edges from the integrated phase
`timescale 1ns/1fs

module lovat_dco_model (
  input  real        vreg,
  input  logic       en,
  input  logic [1:0] band,
  input  logic [6:0] fine_t,
  input  logic [3:0] fine_b,
  input  real        temp_c,
  output logic       clk_dco,
  output real        frequency
);

  import lovat_params::*;

  real a0, a1, a2, fine_rel, fine_tau;
  real fine_lagged = 64.0;
  real fine_changed = 0.0;
  int  word = 64;

  // the bench's own phase kicks (s)
  real kick = 0.0;

  function automatic void reload();
    string prefix = $sformatf("dco_b%0d_", band);
    a0       = value({prefix, "a0"}, temp_c);
    a1       = value({prefix, "a1"}, temp_c);
    a2       = value({prefix, "a2"}, temp_c);
    fine_rel = value("dco_fine_rel", temp_c);
    fine_tau = value("dco_fine_tau", temp_c);
  endfunction

  function automatic void settle_fine();
    real now = seconds();
    fine_lagged = word + (fine_lagged - word) * $exp(-(now - fine_changed) / fine_tau);
    fine_changed = now;
  endfunction

  function automatic real hertz();
    real x = vreg - 0.45;
    settle_fine();
    return (a0 + a1 * x + a2 * x * x) * (1.0 + fine_rel * (fine_lagged - 64.0));
  endfunction

  initial begin
    #0.0005;
    reload();
    word = 16 * $countones(fine_t) + fine_b;
    fine_lagged = word;
  end

  always @(band or temp_c) reload();

  always @(fine_t or fine_b) begin
    settle_fine();
    assert (fine_t == 7'(~(7'h7f << $countones(fine_t)))) word = 16 * $countones(fine_t) + fine_b;
    else violation($sformatf("fine_t %b is not a thermometer code", fine_t));
  end

  always @(band) assert (!$isunknown(band)) else violation("band is unknown");

  // Each half period is placed from the ideal time of the last edge, so a delay's
  // rounding to the time precision never accumulates.
  initial begin : ring
    real edge_at, step;
    clk_dco = 1'b0;
    #0.001;
    forever begin
      wait (en === 1'b1);
      edge_at = seconds();
      while (en === 1'b1) begin
        frequency = hertz();

        // the ring stalls below a tenth of its band's mid frequency, as it does while vreg comes up
        if (frequency < 0.1 * a0) begin
          #0.01;
          edge_at = seconds();
          continue;
        end

        // A negative kick is taken at most 10% of a half period an edge, so a period
        // shortens by at most 10% and stays below the divider's limit (the blocks bench
        // writes div_fmax at 1.2 times the top code's frequency or above): no edge is lost
        // and the divider's count holds. At 40% the divider model skipped an edge at ss.
        step = kick < -0.05 / frequency ? -0.05 / frequency : kick;
        kick -= step;
        edge_at += 0.5 / frequency + step;
        if (edge_at > seconds()) #((edge_at - seconds()) * 1e9);
        clk_dco = !clk_dco;
      end
      clk_dco = 1'b0;
    end
  end

endmodule
