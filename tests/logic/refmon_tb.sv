// Reference watchdog against outages and runt pulses
`timescale 1ns/1ps

module refmon_tb;

  localparam int LIMIT = 32;
  localparam int RECOVER = 16;

  logic ref_clk, reference, runt_pulse = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n, ref_rst_n;
  logic lost, ref_lost;

  bit   ref_on = 1'b0;
  real  div_half = 2.13;

  // the ref_clk side's reset synchroniser, as in lovat_top
  lovat_sync ref_reset (.clk(ref_clk), .rst_n, .d(1'b1), .q(ref_rst_n));
  lovat_refmon dut (.ref_clk, .div_clk, .rst_n, .ref_rst_n, .lost, .ref_lost);

  always #(div_half) div_clk = !div_clk;

  bench_checks result ();

  reference_clock steady (.run(ref_on), .clk(reference));

  assign ref_clk = reference || runt_pulse;

  // a pulse too short to clock a flop reliably reaches RTL as one edge, or none
  task automatic runt();
    runt_pulse = 1'b1;
    #0.02 runt_pulse = 1'b0;
  endtask

  task automatic div_cycles(input int n);
    repeat (n) @(posedge div_clk);
  endtask

  // ref_clk cycles while ref_lost is high
  int ref_lost_cycles;
  always @(posedge ref_clk) if (ref_lost) ref_lost_cycles++;

  task automatic recover(input string what);
    int cycles;
    ref_lost_cycles = 0;
    cycles = 0;
    ref_on = 1'b1;
    while (lost && cycles < 400) begin
      @(posedge div_clk);
      cycles++;
    end
    $display("%s: lost clears after %0d div_clk cycles", what, cycles);
    result.check($sformatf("%s: lost clears after %0d div_clk cycles", what, cycles), !lost && cycles >= RECOVER);
    repeat (6) @(posedge ref_clk);
    result.check($sformatf("%s: ref_lost high for %0d ref_clk cycles", what, ref_lost_cycles),
                 ref_lost_cycles >= 3 && !ref_lost);
  endtask

  // lost must rise within LIMIT plus the synchroniser of the last edge
  task automatic outage(input string what);
    int cycles;
    ref_on = 1'b0;
    @(negedge ref_clk);
    cycles = 0;
    while (!lost && cycles < 200) begin
      @(posedge div_clk);
      cycles++;
    end
    $display("%s: lost after %0d div_clk cycles", what, cycles);
    result.check($sformatf("%s: lost after %0d div_clk cycles", what, cycles),
                 lost && cycles >= LIMIT && cycles <= LIMIT + 5);
  endtask

  task automatic steady_run(input string what, input int n);
    int raised;
    raised = 0;
    for (int i = 0; i < n; i++) begin
      @(posedge div_clk);
      if (lost) raised++;
    end
    result.check($sformatf("%s: lost never raised", what), raised == 0);
  endtask

  int power_up;

  initial begin
    // power-up with no reference, div_clk running from the preset codes
    #1 rst_n = 1'b0;
    #20;
    result.check("lost and ref_lost low in reset", lost === 1'b0 && ref_lost === 1'b0);
    rst_n = 1'b1;
    power_up = 0;
    while (!lost && power_up < 200) begin
      @(posedge div_clk);
      power_up++;
    end
    $display("power-up without reference: lost after %0d div_clk cycles", power_up);
    result.check("lost at power-up without reference", lost === 1'b1 && power_up >= LIMIT && power_up <= LIMIT + 5);
    result.check("ref_lost holds its reset value with no ref_clk", ref_lost === 1'b0);

    // runts a few div_clk cycles further apart than GAP neither clear lost nor clock it away
    for (int i = 0; i < 20; i++) begin
      div_cycles(12);
      runt();
    end
    div_cycles(4);
    result.check("lost held through spaced runts", lost === 1'b1);

    // a short burst of runts gets the acknowledge through but not the steady run
    for (int i = 0; i < 6; i++) begin
      #4 runt();
    end
    div_cycles(20);
    result.check("acknowledge seen after a runt burst", dut.ack_sync === 1'b1);
    result.check("lost held after a six-edge burst", lost === 1'b1);

    // a runt can leave the Gray counter in any state
    dut.ref_gray = 2'b11;
    div_cycles(10);
    result.check("lost held after a Gray jump", lost === 1'b1);

    recover("first reference");

    // normal running at three div_clk rates
    steady_run("div_clk near ref", 3000);
    div_half = 0.56;
    steady_run("div_clk at 3.6 times ref", 6000);
    div_half = 3.3;
    steady_run("div_clk at 0.6 times ref", 2000);
    div_half = 2.13;

    // outage in lock and its return
    outage("outage at ref rate");
    div_cycles(100);
    recover("return at ref rate");

    div_half = 0.56;
    outage("outage at 3.6 times ref");
    recover("return at 3.6 times ref");
    div_half = 2.13;

    // spaced runts while running do not hold lost off
    ref_on = 1'b0;
    @(negedge ref_clk);
    fork
      begin
        repeat (12) begin
          div_cycles(12);
          runt();
        end
      end
      begin
        div_cycles(LIMIT + 6);
        result.check("lost rises through spaced runts", lost === 1'b1);
      end
    join
    recover("return after runts");

    // a Gray jump while running costs no more than one edge
    dut.ref_gray = dut.ref_gray ^ 2'b11;
    steady_run("Gray jump in a steady reference", 200);

    // reset while lost
    outage("outage before reset");
    rst_n = 1'b0;
    #5 result.check("reset clears lost", lost === 1'b0);
    rst_n = 1'b1;
    div_cycles(LIMIT + 5);
    result.check("lost again after reset with no reference", lost === 1'b1);
    recover("return after reset");

    result.finish("logic_refmon");
  end

endmodule
