// Coarse handover: steps the tap when the integrator leaves the inner window
// and moves the integrator by the ratio so that the frequency is kept. The
// integrator rather than the fine output is watched, because the proportional
// term and the sigma-delta move the output by several LSBs every cycle.
module lovat_handover #(
  parameter int HOLDOFF = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [6:0]        integral_word,
  input  logic [6:0]        window_low,
  input  logic [6:0]        window_high,
  input  logic [6:0]        ratio_up,
  input  logic [6:0]        ratio_down,
  input  logic [6:0]        tap,
  output logic              step_up,
  output logic              step_down,
  output logic              nudge_valid,
  output logic signed [7:0] nudge
);

  logic [4:0] holdoff;

  // fine word high: the coarse code is too fast, so the tap goes down
  assign step_down   = enable && holdoff == 0 && integral_word > window_high && tap != 7'd0;
  assign step_up     = enable && holdoff == 0 && integral_word < window_low && tap != 7'd127;
  assign nudge_valid = step_up || step_down;
  assign nudge       = step_down ? -$signed({1'b0, ratio_down}) : $signed({1'b0, ratio_up});

  // let the LDO and the integrator settle before the next step
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           holdoff <= '0;
    else if (nudge_valid) holdoff <= 5'(HOLDOFF);
    else if (holdoff != 0) holdoff <= holdoff - 1'b1;
  end

endmodule
