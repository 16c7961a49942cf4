// lovat_top with ideal clocks and a TDC at zero error
`timescale 1ns/1ps

module top_tb;

  localparam logic [7:0] CTRL = 8'h00, NDIV = 8'h04, LOCK = 8'h18, STATUS = 8'h1c;

  logic [39:0] tdc_q = {20{2'b10}} ^ {20'd0, 20'hfffff};
  bit          ref_on = 1'b1;

  `include "top_ports.svh"

  always #5 pclk = !pclk;

  // div_clk runs on through an outage, as the DCO does
  always #2 div_clk = !div_clk;

  bench_checks result ();

  reference_clock reference (.run(ref_on), .clk(ref_clk));

  `include "apb.svh"

  int onehot_bad = 0;
  always @(posedge div_clk) if ($countones(sel) != 1) onehot_bad++;

  // The lock pin may move only on a rising ref_clk edge, and fall also when the watchdog's flag rises. It must
  // never be high with the flag high or the core's lock low on the edge before.
  realtime ref_rise = -1.0, lost_rise = -1.0;
  int      pin_moves = 0, pin_bad = 0, pin_falls_on_flag = 0;
  logic    core_lock_before = 1'b0;

  always @(posedge ref_clk) begin
    ref_rise = $realtime;
    core_lock_before = dut.core_lock;
  end

  always @(posedge dut.lost) lost_rise = $realtime;

  always @(lock) if (!$isunknown(lock) && $realtime > 2.0) begin
    pin_moves++;
    if (lock === 1'b0 && $realtime == lost_rise) pin_falls_on_flag++;
    else if ($realtime != ref_rise) pin_bad++;
    if (lock === 1'b1 && (dut.lost !== 1'b0 || !core_lock_before)) pin_bad++;
  end

  task automatic wait_ref(input int n);
    repeat (n) @(posedge ref_clk);
    #0.5;
  endtask

  // div_clk cycles, at most limit, until lock reads want
  task automatic wait_lock(input string what, input logic want, input int limit);
    int cycles;
    cycles = 0;
    while (lock !== want && cycles < limit) begin
      @(posedge div_clk);
      cycles++;
    end
    $display("%s after %0d div_clk cycles", what, cycles);
    result.check(what, lock === want);
  endtask

  initial begin
    #1 presetn = 1'b0;
    rst_n = 1'b0;
    #30 presetn = 1'b1;

    // track start and a short lock count, written while the loop is held in reset
    write(CTRL, 32'h3);
    write(LOCK, 32'h0042_0803);
    #100 result.check("analog lines at the preset codes in reset",
                      ldo_en === 1'b1 && bypass === 1'b1 && band === 2'd1 &&
                      sel[70] === 1'b1 && s === 3'd4 && lock === 1'b0);
    rst_n = 1'b1;
    wait_lock("lock in track start", 1'b1, 5000);
    wait_ref(40);
    read(STATUS);
    result.check("STATUS shows lock", value[2:0] === 3'b001);

    // an accepted N reaches s, a refused one changes nothing
    write(NDIV, 32'd13);
    result.check("N = 13 accepted", error === 1'b0);
    wait_ref(20);
    result.check("s for N = 13", s === 3'd1);
    write(STATUS, 32'h12);
    write(NDIV, 32'd17);
    result.check("N = 17 refused", error === 1'b1);
    wait_ref(20);
    read(STATUS);
    result.check("s kept and write_refused set", s === 3'd1 && value[4] === 1'b1);
    write(NDIV, 32'd16);
    write(STATUS, 32'h12);
    wait_lock("lock after the N writes", 1'b1, 5000);

    // outage: the lock pin falls with the watchdog although ref_clk has stopped
    ref_on = 1'b0;
    wait_lock("lock pin low in an outage", 1'b0, 40);
    #100 read(STATUS);
    result.check($sformatf("STATUS in an outage: ref_lost and lock_lost, no lock (%08h)", value),
                 value[2:0] === 3'b110);

    ref_on = 1'b1;
    wait_ref(60);
    read(STATUS);
    result.check("ref_lost clears after the return", value[2] === 1'b0);
    wait_lock("lock after the return", 1'b1, 5000);
    result.check("one-hot tap on every div_clk edge", onehot_bad == 0);
    $display("lock pin: %0d moves, %0d on the flag's rise, %0d off a ref_clk edge or against the flag",
             pin_moves, pin_falls_on_flag, pin_bad);
    result.check("lock pin moved only on ref_clk edges and the flag's rise", pin_moves >= 5 && pin_bad == 0);
    result.check("lock pin fell with the flag in the outage", pin_falls_on_flag == 1);

    result.finish("logic_top");
  end

endmodule
