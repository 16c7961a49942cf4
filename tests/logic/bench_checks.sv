// Check counts and the closing lines of a unit bench
`timescale 1ns/1ps
module bench_checks;

  int failures = 0;
  int checks = 0;

  task automatic check(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic check_value(input string what, input int got, input int want);
    check($sformatf("%s: got %0d, want %0d", what, got, want), got == want);
  endtask

  task automatic finish(input string name);
    $display("%s.checks = %0d", name, checks);
    $display("%s.failures = %0d", name, failures);
    $finish;
  endtask

endmodule
