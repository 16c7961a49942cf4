// Cold search against a divider that gives every second edge above its limit
`timescale 1ns/1fs

module search_tb;

  loop_harness h ();

  int flagged = 0;

  always @(posedge h.ref_clk) if (h.dut.fd_done && h.dut.search.implausible) flagged++;

  int cycles;

  task automatic cold_start(input real limit);
    flagged = 0;
    h.divider_limit = limit;
    @(negedge h.ref_clk) h.restart_request = 1'b1;
    @(negedge h.ref_clk) h.restart_request = 1'b0;
    h.wait_lock(60000, cycles);
    $display("divider limit %0.2f GHz: band %0d tap %0d fine %0d, %0.0f ppm, %0d readings set aside, lock after %0d cycles",
             limit / 1.0e9, h.band, h.tap, h.fine, h.error_ppm(), flagged, cycles);
    h.result.check("search ends below the top tap", h.tap != 7'd127);
    h.result.check("locked within 0.1%", cycles >= 0 && h.error_ppm() < 1000.0 && h.error_ppm() > -1000.0);
  endtask

  initial begin
    h.power_up();

    // tap 64 of band 0 (4.2 GHz) is the first code past the limit
    cold_start(4.1e9);
    h.result.check("the failing codes were set aside", flagged > 0);

    // a slower DCO whose 4.0 GHz sits at tap 117, with the divider failing from tap 120 up
    h.f_top = 3.3e9;
    cold_start(4.02e9);
    h.result.check("the failing codes were set aside", flagged > 0);

    // a divider that counts everything
    h.f_top = 4.2e9;
    cold_start(1.0e12);
    h.result.check("no reading set aside with a sound divider", flagged == 0);

    h.result.finish("logic_search");
  end

endmodule
