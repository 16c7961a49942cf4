// Reset synchronisers of lovat_top: asserted at once, released on the second edge of their own clock
`timescale 1ns/1ps

module reset_sync_tb;

  logic [39:0] tdc_q = {20{2'b10}};
  bit          ref_on = 1'b1;

  `include "top_ports.svh"

  always #5 pclk = !pclk;
  always #2.07 div_clk = !div_clk;

  bench_checks result ();

  reference_clock reference (.run(ref_on), .clk(ref_clk));

  // time of each release against the rising edges of its clock since the reset input rose
  realtime ref_release, apb_release, ref_edges[$], apb_edges[$];

  always @(posedge ref_clk) ref_edges.push_back($realtime);
  always @(posedge pclk)    apb_edges.push_back($realtime);
  always @(posedge dut.ref_rst_n) ref_release = $realtime;
  always @(posedge dut.apb_rst_n) apb_release = $realtime;

  task automatic release_at(input realtime ref_offset, input realtime apb_offset);
    @(posedge ref_clk);
    #(ref_offset) rst_n = 1'b1;
    ref_edges.delete();
    fork
      begin
        @(posedge pclk);
        #(apb_offset) presetn = 1'b1;
        apb_edges.delete();
      end
    join
    repeat (4) @(posedge pclk);
    result.check($sformatf("ref_clk side released on the second ref_clk edge (%0.3f ns, edges %0.3f and %0.3f)",
                           ref_release, ref_edges[0], ref_edges[1]), ref_release == ref_edges[1]);
    result.check($sformatf("pclk side released on the second pclk edge (%0.3f ns, edges %0.3f and %0.3f)",
                           apb_release, apb_edges[0], apb_edges[1]), apb_release == apb_edges[1]);
  endtask

  `include "apb.svh"

  // A write that starts as presetn rises, its access phase held while pready is low
  int wait_cycles;

  task automatic early_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge pclk) presetn = 1'b1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge pclk) penable = 1'b1;
    wait_cycles = 0;
    while (!pready) begin
      @(negedge pclk);
      wait_cycles++;
    end
    @(posedge pclk) #1 psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  initial begin
    #1 presetn = 1'b0;
    rst_n = 1'b0;
    #40 result.check("both sides held in reset", dut.ref_rst_n === 1'b0 && dut.apb_rst_n === 1'b0);

    // releases that fall between the clock edges, and one just after an edge
    release_at(1.3, 3.7);
    repeat (40) @(posedge ref_clk);
    result.check("core released after its configuration", dut.configured === 1'b1);

    @(posedge ref_clk) #0.6 rst_n = 1'b0;
    presetn = 1'b0;
    #0.001 result.check("both sides asserted at once", dut.ref_rst_n === 1'b0 && dut.apb_rst_n === 1'b0 &&
                        dut.configured === 1'b0);
    #30 release_at(0.01, 9.9);

    // an access at once after presetn rises waits for the register block and is taken
    @(posedge pclk) presetn = 1'b0;
    #30 early_write(8'h04, 32'd13);
    read(8'h04);
    $display("write as presetn rises: %0d pclk cycles of wait, NDIV reads %0d", wait_cycles, value);
    result.check("pready held low while the register block is in reset", wait_cycles >= 1);
    result.check("the early write is taken", value == 32'd13);

    // with ref_clk stopped the reset still asserts, and the watchdog's div_clk side still leaves reset
    repeat (40) @(posedge ref_clk);
    ref_on = 1'b0;
    #50 rst_n = 1'b0;
    #0.001 result.check("ref_clk side asserted with ref_clk stopped", dut.ref_rst_n === 1'b0 && dut.configured === 1'b0
                        && lock === 1'b0);
    #20 rst_n = 1'b1;
    repeat (60) @(posedge div_clk);
    result.check("ref_clk side held without ref_clk", dut.ref_rst_n === 1'b0);
    result.check("watchdog raises its flag without ref_clk", dut.lost === 1'b1 && lock === 1'b0);

    result.finish("logic_reset_sync");
  end

endmodule
