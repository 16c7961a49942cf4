// Ladder, vref filter and LDO as two cascaded first-order lags
`timescale 1ns/1fs

module lovat_regulator_model (
  input  logic [127:0] sel,
  input  logic         bypass,
  input  logic         en,
  input  real          temp_c,
  output real          vref,
  output real          vreg
);

  import lovat_params::*;

  real  v0, v_step, tau_filter, drift, residual, offset, tau_ldo;
  real  last = 0.0;
  real  changed = 0.0;
  int   tap;
  logic held_bypass, held_en;

  function automatic void reload();
    v0         = value("ladder_v0", temp_c);
    v_step     = value("ladder_v_step", temp_c);
    tau_filter = value("ladder_tau", temp_c);
    drift      = value("ladder_drift_v", temp_c);
    residual   = value("ladder_release_v", temp_c);
    offset     = value("ldo_offset", temp_c);
    tau_ldo    = value("ldo_tau", temp_c);
  endfunction

  // Exact step over the time since the last one, with the inputs held. With the bypass
  // closed vref sits on its tap; open, it starts from the residual that the opening left and
  // relaxes to the tap plus the leakage drift.
  function automatic void advance();
    real now = seconds();
    real dt = now - last;
    real target = v0 + v_step * tap + (held_bypass ? 0.0 : drift);
    real y1 = vref - target;
    real z = vreg - target - offset;
    real a1 = held_bypass ? 0.0 : $exp(-dt / tau_filter);
    real a2 = $exp(-dt / tau_ldo);
    real coupled;
    if (held_bypass) coupled = 0.0;
    else if (absolute(tau_filter - tau_ldo) < 1e-3 * tau_ldo) coupled = y1 * dt / tau_ldo * a2;
    else coupled = y1 * tau_filter / (tau_filter - tau_ldo) * (a1 - a2);
    vref = target + y1 * a1;
    vreg = held_en ? target + offset + z * a2 + coupled : vreg * a2;
    last = now;
  endfunction

  // starts settled on the preset tap, as after a long reset
  initial begin
    #0.0005;
    reload();
    tap         = $clog2(sel);
    held_bypass = 1'b0;
    held_en     = 1'b1;
    vref        = v0 + v_step * tap + drift;
    vreg        = vref + offset;
  end

  always @(temp_c) begin
    advance();
    reload();
  end

  // inputs are taken 1 ps late, after the tap decode has settled
  always @(sel or bypass or en) begin
    #0.001;
    advance();
    assert ($onehot(sel)) tap = $clog2(sel);
    else violation($sformatf("ladder select %h is not one-hot", sel));
    // the switches' charge left on vref as the bypass opens
    if (held_bypass && !bypass) vref = vref + residual;
    held_bypass = bypass;
    held_en     = en;
    changed     = seconds();
  end

  // fine steps while the LDO settles, coarse ones once it has
  always begin
    #(((seconds() - changed < 30 * tau_ldo) ? tau_ldo / 20 : tau_ldo) * 1e9);
    advance();
  end

endmodule
