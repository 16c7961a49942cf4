// Frequency detector counts from the reference rate up to about 15 div_clk edges a reference cycle
`timescale 1ns/1fs

module fd_tb;

  logic        clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        busy, done, above, below, faster, in_deadzone, past_outer;
  logic [21:0] count, distance;
  logic [3:0]  log2m = 4'd8;
  logic [7:0]  deadzone = 8'd2;
  real         div_period = 4.0;

  bench_checks result ();

  lovat_fd fd (
    .clk, .rst_n, .div_clk, .start, .log2m, .deadzone, .outer(8'd8), .busy, .done, .above, .below, .faster, .count,
    .distance, .in_deadzone, .past_outer
  );

  always #2 clk = !clk;

  initial begin
    #0.37;
    forever #(div_period / 2.0) div_clk = !div_clk;
  end

  // One window of 256 reference cycles against the edges it should hold. With
  // written set, log2m and the deadzone change 100 cycles into the window and
  // go back after it.
  task automatic window(input real period, input string what, input logic [3:0] written = 4'd8);
    real wanted;
    div_period = period;
    log2m = 4'd8;
    deadzone = 8'd2;
    repeat (8) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (100) @(posedge clk);
    @(negedge clk) begin
      log2m = written;
      deadzone = written == 4'd8 ? 8'd2 : 8'd0;
    end
    wait (done);
    #0.1;
    wanted = 256.0 * 4.0 / period;
    $display("%s: div_clk %0.0f MHz, count %0d, %0.1f expected", what, 1.0e3 / period, count, wanted);
    result.check($sformatf("%s count within one edge", what), count >= $floor(wanted) - 1 && count <= $ceil(wanted) + 1);
  endtask

  initial begin
    #5 rst_n = 1'b1;
    window(4.0, "lock");
    result.check("lock reads inside the deadzone", !above && !below && distance <= 1);
    window(4.0 * 16.0 / 15.0, "N 15 against 16");
    result.check("slow reads below", below && !faster);
    window(1.075, "top code at ff, N = 12");
    result.check("fast reads above", above && faster);
    window(0.27, "14.8 edges a reference cycle");
    window(4.0, "log2m 8 to 9 in the window", 4'd9);
    result.check("a write in the window waits for the next", in_deadzone && !past_outer && !above && !below && distance <= 1);
    window(4.0, "log2m 8 to 7 in the window", 4'd7);
    result.check("a write in the window waits for the next", in_deadzone && !past_outer && !above && !below && distance <= 1);
    result.finish("logic_fd");
  end

endmodule
