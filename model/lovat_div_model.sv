// Divider by N = 12 + s with a retimed restart; above div_fmax it loses every other pulse
`timescale 1ns/1fs

module lovat_div_model (
  input  logic       clk_dco,
  input  logic       ref_clk,
  input  logic [2:0] s,
  input  logic       restart,
  input  real        temp_c,
  output logic       div_clk
);

  import lovat_params::*;

  real fmax, delay;
  real last_rise = 0.0;
  int  count = 0;
  bit  armed = 1'b0;
  bit  restart_seen = 1'b0;
  bit  skip = 1'b0;

  // for the bench: when the last restart was seen and loaded
  real armed_at = 0.0;
  real loaded_at = 0.0;

  // The first divided edge after a restart lands from div_restart_early to one DCO
  // period above it against the next reference edge, so the output delay is that
  // period plus the earliest landing. The measured late end must lie in the window.
  function automatic void reload();
    real period = 1.0 / (16.0 * value("f_ref", temp_c));
    real early = value("div_restart_early", temp_c);
    real late = value("div_restart_late", temp_c);
    fmax  = value("div_fmax", temp_c);
    delay = early + period;
    if (delay < 0.0) fail($sformatf("div_restart_early %g s is more than a DCO period early", early));
    if (late <= early || late > early + period)
      fail($sformatf("div_restart_late %g s lies outside one DCO period (%g s) above div_restart_early %g s",
                     late, period, early));
  endfunction

  initial begin
    #0.0005;
    reload();
    div_clk = 1'b0;
  end

  always @(temp_c) reload();

  always @(s) assert (s <= 3'd4) else violation($sformatf("s = %0d is above 4", s));

  always @(posedge ref_clk) begin
    if (restart && !restart_seen) begin
      armed    = 1'b1;
      armed_at = seconds();
    end
    restart_seen = restart;
  end

  // a rising clk_dco edge that sees the armed restart loads the count, so the
  // counted edge comes N - 1 clocks later
  always @(posedge clk_dco) begin
    automatic int n = 12 + int'(s);
    automatic real now = seconds();
    automatic bit fast = now - last_rise < 1.0 / fmax;
    last_rise = now;
    skip = fast && !skip;
    if (armed) begin
      armed     = 1'b0;
      count     = 1;
      loaded_at = now;
    end else if (!skip) begin
      count = count + 1;
      if (count >= n) count = 0;
      if (count == 0) div_clk <= #(delay * 1e9) 1'b1;
      if (count == (n - 1) / 2) div_clk <= #(delay * 1e9) 1'b0;
    end
  end

endmodule
