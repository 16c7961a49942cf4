// The loop locked at N = 16 around the logic's RTL, with every change at the logic's ports written to a file
`timescale 1ns/1fs

module lovat_record_tb;

  import lovat_params::*;

  localparam logic [7:0] CTRL = 8'h00, NDIV = 8'h04, PRESET = 8'h08, LOOP = 8'h0C, FD = 8'h10;

  real         temp_c = 25.0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  bit          clean = 1'b0;
  logic        lock, div_clk, clk_dco;

  lovat_model model (.*);

  always #5 pclk = !pclk;

  // Port traffic: inputs at every change, outputs 1.3 ns after every reference edge, when they have settled.
  // Times are in fs, and the rising edges of the three clocks are counted over the window.
  int traffic = 0;
  bit in_window = 1'b0;
  int ref_edges = 0, div_edges = 0, pclk_edges = 0;

  always @(posedge div_clk) if (in_window) div_edges++;
  always @(posedge pclk) if (in_window) pclk_edges++;

  function automatic longint femtoseconds();
    real now = $realtime;
    return longint'(now * 1e6);
  endfunction

  function automatic logic [87:0] inputs();
    return {model.ref_clk, model.div_clk, pclk, presetn, rst_n, psel, penable, pwrite, paddr, pwdata, model.tdc_q};
  endfunction

  function automatic logic [181:0] outputs();
    return {prdata, pready, pslverr, model.ldo_en, model.bypass, model.band, model.sel, model.fine_t, model.fine_b,
            model.s, model.restart, lock};
  endfunction

  function automatic void record_inputs();
    if (traffic != 0) $fdisplay(traffic, "i %0d %h", femtoseconds(), inputs());
  endfunction

  // Under Verilator a falling ref_clk from the reference process below never woke this block, so that process
  // records its own edges.
  always @(model.ref_clk, model.div_clk, pclk, presetn, rst_n, psel, penable, pwrite, paddr, pwdata, model.tdc_q)
    record_inputs();

  // FD windows and cycles of a faster gear in the window, read from the core as the logic bench reads them
  int fd_windows = 0, gear_cycles = 0;

  always @(posedge ref_clk) begin
    #1.3;
    if (traffic != 0) $fdisplay(traffic, "o %0d %h", femtoseconds(), outputs());
    if (in_window) begin
      fd_windows  += int'(model.logic_top.core.fd_start);
      gear_cycles += int'(model.logic_top.core.gear);
    end
  end

  // Both resets fall at 1 ns: a two-state simulator sees no edge in a reset that starts low.
  initial begin
    #1;
    presetn = 1'b0;
    rst_n   = 1'b0;
  end

  // reference
  real ref_period;
  real ref_next = -1.0;

  initial begin : reference
    forever begin
      wait (ref_next >= 0.0);
      if (ref_next > seconds()) #((ref_next - seconds()) * 1e9);
      ref_clk = 1'b1;
      record_inputs();
      if (in_window) ref_edges++;
      ref_next += ref_period;
      #(ref_period / 2 * 1e9);
      ref_clk = 1'b0;
      record_inputs();
    end
  end

  function automatic int plusarg(string name, int fallback);
    int found = fallback;
    void'($value$plusargs({name, "=%d"}, found));
    return found;
  endfunction

  // APB
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data, output logic [31:0] read);
    @(negedge pclk);
    psel   = 1'b1;
    pwrite = write;
    paddr  = address;
    pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    while (!pready) @(negedge pclk);
    @(posedge pclk);
    read = prdata;
    if (pslverr) fail($sformatf("the access to %h was refused", address));
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data);
    apb(1'b0, address, '0, data);
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    logic [31:0] ignored;
    apb(1'b1, address, data, ignored);
  endtask

  // Track start at the given codes and Kp. Every other field keeps its reset value, so the FD sleeps and
  // measures as the register block leaves it.
  int fd_period;

  task automatic configure();
    logic [31:0] preset, gains, ndiv, detector;
    read_register(NDIV, ndiv);
    if (ndiv[4:0] != 5'd16) fail($sformatf("NDIV resets to %0d, not 16", ndiv[4:0]));
    read_register(FD, detector);
    fd_period = 16 * detector[31:24] + (1 << detector[3:0]);
    read_register(PRESET, preset);
    preset[1:0]   = 2'(plusarg("band", 1));
    preset[14:8]  = 7'(plusarg("tap", 70));
    preset[22:16] = 7'(plusarg("fine", 64));
    write_register(PRESET, preset);
    read_register(LOOP, gains);
    gains[2:0] = 3'(plusarg("kp_mant", 3));
    gains[6:4] = 3'(plusarg("kp_shift", 2));
    write_register(LOOP, gains);
    write_register(CTRL, 32'h3);
  endtask

  // Cycles in lock: settle for one FD period, so that the acquisition gear is over and the FD has slept once,
  // then record for fd_periods periods.
  real released, first_lock = -1.0, window_from;
  int  lock_falls = 0;

  always @(posedge lock) if (first_lock < 0.0) first_lock = seconds();
  always @(negedge lock) if (first_lock >= 0.0) lock_falls++;

  initial begin
    automatic int stop_us = plusarg("stop_us", 200);
    #(stop_us * 1000.0);
    fail($sformatf("the run did not finish within %0d us", stop_us));
  end

  initial begin
    string path;
    int    periods, first_error;
    real   worst = 0.0;
    periods = plusarg("fd_periods", 4);
    if (!$value$plusargs("traffic=%s", path)) fail("no traffic file given (+traffic=FILE)");
    traffic = $fopen(path, "w");
    if (traffic == 0) fail($sformatf("%s can't be written", path));
    $fdisplay(traffic, "i %0d %h", femtoseconds(), inputs());
    ref_period = 1.0 / value("f_ref", temp_c);
    #20 presetn = 1'b1;
    configure();
    clean = 1'b1;
    // the reference runs for a few cycles of reset, so that every ref_clk flop is clocked in it
    ref_next = seconds() + 1e-6;
    #((ref_next - seconds() + 3.5 * ref_period) * 1e9) rst_n = 1'b1;
    released = seconds();

    while (first_lock < 0.0 && seconds() - released < plusarg("limit_us", 100) * 1e-6) @(posedge ref_clk);
    $display("locked = %0d", first_lock >= 0.0);
    if (first_lock < 0.0) fail("the loop did not lock");
    $display("lock_us = %0.3f", (first_lock - released) * 1e6);
    repeat (fd_period) @(posedge ref_clk);

    // window
    #(ref_period * 0.25e9);
    window_from = seconds();
    first_error = model.errors.size();
    $fdisplay(traffic, "w %0d 1", femtoseconds());
    in_window = 1'b1;
    repeat (periods * fd_period) @(posedge ref_clk);
    #(ref_period * 0.25e9);
    in_window = 1'b0;
    $fdisplay(traffic, "w %0d 0", femtoseconds());
    $fclose(traffic);
    traffic = 0;
    for (int k = first_error; k < model.errors.size(); k++)
      if (!(absolute(model.errors[k]) <= worst)) worst = absolute(model.errors[k]);
    $display("fd_period_cycles = %0d", fd_period);
    $display("window_cycles = %0d", periods * fd_period);
    $display("window_from_us = %0.4f", (window_from - released) * 1e6);
    $display("window_us = %0.4f", (seconds() - window_from) * 1e6);
    $display("window_ref_edges = %0d", ref_edges);
    $display("window_div_edges = %0d", div_edges);
    $display("window_pclk_edges = %0d", pclk_edges);
    $display("window_fd_windows = %0d", fd_windows);
    $display("window_gear_cycles = %0d", gear_cycles);
    $display("window_error_ps = %0.2f", worst * 1e12);
    $display("lock_falls = %0d", lock_falls);
    $display("dco_mhz = %0.3f", model.frequency / 1e6);
    $display("slips = %0d", model.slips);
    $display("unpaired = %0d", model.unpaired);
    $display("assertions = %0d", violations);
    $display("lovat_record_complete");
    $finish;
  end

endmodule
