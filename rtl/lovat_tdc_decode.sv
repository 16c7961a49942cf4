// Registers the TDC flops and turns the thermometer into a signed phase code.
// Only a rising edge inside the line (newest stage high, oldest low) is in range.
// Any other word is saturated and takes the side on which the phase left the
// range, which is the order of the two edges and not the level of div_clk.
module lovat_tdc_decode (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic [39:0]       tdc_q,
  output logic signed [5:0] e,
  output logic              valid,
  output logic              saturated,
  output logic              slip
);

  logic [39:0] sample;
  logic [1:0]  primed;
  logic [39:0] passed;
  logic [5:0]  count;
  logic        in_range, known, early, early_now, was_saturated, clearing;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample <= '0;
      primed <= '0;
    end else begin
      sample <= tdc_q;
      primed <= {primed[0], 1'b1};
    end
  end

  // QN outputs: odd stages of the line come out inverted
  assign passed = sample ^ {20{2'b10}};

  // population count rather than an edge search, so a bubble costs one LSB
  always_comb begin
    count = '0;
    for (int k = 0; k < 40; k++) count = count + {5'd0, passed[k]};
  end

  // A falling edge in the line reads 0..01..1 and would pass for a rising edge
  // half a period away, so it counts as saturated with the rest.
  assign in_range  = passed[0] && !passed[39];
  assign saturated = !in_range;

  // Edge order: the sign of the last in-range word is kept through saturation.
  // A word that saturates with no history since reset or a divider restart
  // takes the level of div_clk once, since the restart leaves the phase within
  // half a period and the nearer edge is then the right one.
  assign early_now = known ? early : passed[0];

  // The word taken at the last restart edge is registered one cycle later, so
  // the history stays clear for one cycle after clear falls.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) clearing <= 1'b0;
    else        clearing <= clear;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      known         <= 1'b0;
      early         <= 1'b0;
      was_saturated <= 1'b0;
    end else if (clear || clearing) begin
      known         <= 1'b0;
      was_saturated <= 1'b0;
    end else if (valid) begin
      known         <= 1'b1;
      early         <= in_range ? count >= 6'd20 : early_now;
      was_saturated <= !in_range;
    end
  end

  always_comb begin
    if (in_range)       e = $signed(count - 6'd20);
    else if (early_now) e = 6'sd20;
    else                e = -6'sd20;
  end

  // back in range on the other side from where it left: the phase wrapped
  assign slip = valid && in_range && was_saturated && known && (count >= 6'd20) != early;

  // the first capture after reset predates the first TDC sample
  assign valid = primed[1];

endmodule
