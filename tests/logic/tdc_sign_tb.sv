// Sign of a saturated TDC word: edge order kept through saturation, slips, and a wrapping phase at 46.5% duty
`timescale 1ns/1ps

module tdc_sign_tb;

  localparam logic [39:0] ODD = {20{2'b10}};
  localparam real STEP = 0.005;
  localparam real PERIOD = 4.0;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              clear = 1'b0;
  logic [39:0]       tdc_q;
  logic signed [5:0] e;
  logic              valid, saturated, slip;

  bench_checks result ();

  lovat_tdc_decode decode (.clk, .rst_n, .clear, .tdc_q, .e, .valid, .saturated, .slip);

  always #2 clk = !clk;

  // the line at the delayed reference edge, div_clk rising `early` ns before it and high for `duty` of a
  // period. The half step keeps stage boundaries off the test phases.
  function automatic logic [39:0] line(input real early, input real duty);
    logic [39:0] word;
    real age;
    for (int k = 0; k < 40; k++) begin
      age = early + 19.5 * STEP - k * STEP;
      age = age - PERIOD * $floor(age / PERIOD);
      word[k] = age < duty * PERIOD;
    end
    return word ^ ODD;
  endfunction

  // a word goes in just after one edge and its code is read after the next
  task automatic feed(input logic [39:0] word);
    @(posedge clk) #0.2 tdc_q = word;
    @(posedge clk) #0.1;
  endtask

  // as a divider restart does: the history clears while the new word comes in
  task automatic feed_cleared(input real early);
    @(posedge clk) #0.2 tdc_q = line(early, 0.5);
    clear = 1'b1;
    @(posedge clk) #0.1 clear = 1'b0;
  endtask

  task automatic feed_phase(input real early);
    feed(line(early, 0.5));
  endtask

  int sum_edge, sum_level, saturated_cycles, slips;
  real phase;

  initial begin
    tdc_q = line(0.0, 0.5);
    #5 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // in range, both signs
    feed_phase(0.050);
    result.check_value("e at 50 ps early", e, 10);
    result.check_value("in range", saturated, 0);
    feed_phase(-0.075);
    result.check_value("e at 75 ps late", e, -15);

    // left on the early side: every saturated word reads +20, whatever the level
    feed_phase(0.090);
    feed_phase(0.300);
    result.check_value("early, div_clk high", e, 20);
    result.check_value("saturated", saturated, 1);
    feed_phase(-1.5);
    result.check_value("early side kept with div_clk low (level would read -20)", e, 20);
    feed_phase(2.010);
    result.check_value("falling edge in the line is saturated", saturated, 1);
    result.check_value("falling edge keeps the early side", e, 20);
    result.check_value("no slip while saturated", slip, 0);

    // back on the same side: no slip
    feed_phase(0.080);
    result.check_value("back early", e, 16);
    result.check_value("no slip on the side it left by", slip, 0);

    // out late, back early: a slip
    feed_phase(-0.090);
    feed_phase(-0.300);
    result.check_value("late side", e, -20);
    feed_phase(1.5);
    result.check_value("late side kept with div_clk high (level would read +20)", e, -20);
    @(posedge clk) #0.2 tdc_q = line(0.080, 0.5);
    @(posedge clk) #0.1;
    result.check_value("back in range on the other side", e, 16);
    result.check_value("slip flagged", slip, 1);

    // a restart clears the history, and the first saturated word takes the level once
    feed_cleared(-0.300);
    result.check_value("after clear, div_clk low reads late", e, -20);
    feed_phase(1.5);
    result.check_value("and keeps it", e, -20);
    feed_cleared(0.300);
    result.check_value("after clear, div_clk high reads early", e, 20);

    // Phase running early by 30 ps a cycle at 46.5% duty, as in a slip after an
    // N change: the edge-order sign averages positive, the level would not.
    feed_phase(0.0);
    sum_edge = 0;
    sum_level = 0;
    saturated_cycles = 0;
    slips = 0;
    phase = 0.0;
    for (int n = 0; n < 400; n++) begin
      phase = phase + 0.030;
      if (phase > PERIOD / 2.0) phase -= PERIOD;
      feed(line(phase, 0.465));
      sum_edge += e;
      slips += slip;
      if (saturated) begin
        saturated_cycles++;
        sum_level += decode.passed[0] ? 20 : -20;
      end
    end
    $display("wrapping phase: mean e %0.2f, level rule %0.2f over %0d saturated cycles, %0d slips",
             sum_edge / 400.0, sum_level / 400.0, saturated_cycles, slips);
    result.check_value("edge-order sign follows the drift", sum_edge > 15 * 400 ? 1 : 0, 1);
    result.check_value("level rule would have read the wrong sign", sum_level < 0 ? 1 : 0, 1);
    result.check_value("one slip a wrap", slips, 3);

    result.finish("logic_tdc_sign");
  end

endmodule
