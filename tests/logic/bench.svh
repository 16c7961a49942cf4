// Shared by the unit benches: the check task, and a 250 MHz ref_clk that runs while ref_on is set

int failures = 0;
int checks = 0;

task automatic check(input string what, input bit ok);
  checks++;
  if (!ok) begin
    failures++;
    $display("FAIL %s at %0t", what, $time);
  end
endtask

always begin
  wait (ref_on);
  #2 ref_clk = 1'b1;
  #2 ref_clk = 1'b0;
end
