// Register block on its own, with both clock domains driven by the bench
`timescale 1ns/1ps

module regs_tb;

  localparam logic [7:0] CTRL = 8'h00, NDIV = 8'h04, PRESET = 8'h08, LOOP = 8'h0c;
  localparam logic [7:0] FD = 8'h10, HANDOVER = 8'h14, LOCK = 8'h18, STATUS = 8'h1c;

  logic        pclk = 1'b0, ref_clk;
  logic        presetn, rst_n;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;

  `include "regs_config.svh"

  logic        lock = 1'b0, lock_lost = 1'b0, cal_failed = 1'b0, ref_lost = 1'b0;
  logic [2:0]  lost_cause = 3'd0;
  logic [3:0]  state = 4'h5;
  logic [6:0]  tap = 7'd70, fine = 7'd64, ratio_up_tracked = 7'd41, ratio_down_tracked = 7'd37;
  logic [7:0]  norm_used = 8'd70;
  logic [1:0]  band = 2'd1;

  bit ref_on = 1'b1;

  lovat_regs dut (.*);

  always #5 pclk = !pclk;

  bench_checks result ();

  reference_clock reference (.run(ref_on), .clk(ref_clk));

  `include "apb.svh"

  // pulses in ref_clk
  int ndiv_loads = 0, restarts = 0, ratio_loads = 0, wide_pulses = 0;
  logic [4:0] ndiv_at_load;
  logic ndiv_load_before = 1'b0;

  // transfer times: from the write's access edge to ndiv_load, and between STATUS snapshots
  realtime written_at, loaded_at, snapshot_at, released_at;
  real     snapshot_gap = 0.0;

  always @(posedge pclk) begin
    if (dut.accepted && dut.index == 3'd1) written_at = $realtime;
    if (dut.status_loaded) begin
      if (snapshot_at > 0.0 && $realtime - snapshot_at > snapshot_gap) snapshot_gap = $realtime - snapshot_at;
      snapshot_at = $realtime;
    end
  end

  always @(posedge ref_clk) begin
    if (ndiv_load) begin
      loaded_at = $realtime;
      ndiv_loads++;
      ndiv_at_load = ndiv;
      if (ndiv_load_before) wide_pulses++;
    end
    ndiv_load_before = ndiv_load;
    if (restart_request) restarts++;
    if (ratio_load) ratio_loads++;
  end

  // every ref_clk edge sees either the old or the new configuration, never a mix
  logic [$bits(dut.config_ref)-1:0] config_old, config_new;
  bit watching = 1'b0;
  int mixed = 0;

  always @(posedge ref_clk) begin
    #0.1;
    if (watching && dut.config_ref !== config_old && dut.config_ref !== config_new) mixed++;
  end

  task automatic wait_ref(input int n);
    repeat (n) @(posedge ref_clk);
    #0.5;
  endtask

  task automatic wait_configured(input string what);
    for (int i = 0; i < 200 && !configured; i++) @(posedge ref_clk);
    $display("%s: %0.1f ns", what, $realtime - released_at);
    result.check(what, configured === 1'b1);
  endtask

  task automatic refused_write(input string what, input logic [7:0] address, input logic [31:0] data);
    logic [$bits(dut.config_ref)-1:0] config_before;
    int loads;
    write(STATUS, 32'h10);
    config_before = dut.config_ref;
    loads = ndiv_loads;
    write(address, data);
    result.check($sformatf("%s: pslverr", what), error === 1'b1);
    wait_ref(20);
    result.check($sformatf("%s: ref_clk side unchanged", what), dut.config_ref === config_before);
    result.check($sformatf("%s: no ndiv_load", what), ndiv_loads == loads);
    read(STATUS);
    result.check($sformatf("%s: write_refused set", what), value[4] === 1'b1);
  endtask

  initial begin
    #1 presetn = 1'b0;
    rst_n = 1'b0;
    #30 presetn = 1'b1;
    rst_n = 1'b1;
    released_at = $realtime;
    result.check("not configured before the first copy", configured === 1'b0);
    wait_configured("rst_n release to configured");

    // reset values on both sides
    expect_read("CTRL reset", CTRL, 32'h0000_0001);
    expect_read("NDIV reset", NDIV, 32'h0000_0010);
    expect_read("PRESET reset", PRESET, 32'h4040_4601);
    expect_read("LOOP reset with the norm in use", LOOP, 32'h4046_3513);
    expect_read("FD reset", FD, 32'h4008_02b8);
    expect_read("HANDOVER reset with tracked ratios", HANDOVER, 32'h2529_5f20);
    expect_read("LOCK reset", LOCK, 32'h0042_2003);
    expect_read("STATUS reset", STATUS, 32'h4046_1500);
    result.check("ref_clk fields at reset",
                 enable && !track_start && !standby && ndiv == 16 && preset_band == 1 && preset_tap == 70 &&
                 preset_fine == 64 && bypass_cycles == 64 && kp_mant == 3 && kp_shift == 1 && gear_kp == 1 && gear_ki == 3 &&
                 gear_cycles == 64 && norm_enable && norm == 64 &&
                 fd_log2m == 8 && fd_log2m_long == 11 && fd_deadzone == 2 && fd_outer == 8 && fd_sleep == 1024 &&
                 window_low == 32 && window_high == 95 && ratio_up == 23 && ratio_down == 23 && lock_window == 3 &&
                 lock_count == 32 && slip_limit == 2 && saturation_limit == 4);
    result.check("no pulses after reset", ndiv_loads == 0 && restarts == 0 && ratio_loads == 0);

    // accepted writes reach ref_clk whole
    config_old = dut.config_ref;
    watching = 1'b1;
    write(PRESET, 32'h0823_7a02);
    result.check("PRESET write accepted", error === 1'b0);
    config_new = config_old;
    config_new[128 +: 32] = 32'h0823_7a02;
    wait_ref(20);
    result.check("PRESET fields in ref_clk",
                 preset_band == 2 && preset_tap == 122 && preset_fine == 35 && bypass_cycles == 8);
    expect_read("PRESET read back", PRESET, 32'h0823_7a02);

    config_old = dut.config_ref;
    write(FD, 32'h2008_0394);
    config_new = config_old;
    config_new[64 +: 32] = 32'h2008_0394;
    wait_ref(20);
    result.check("FD fields in ref_clk", fd_log2m == 4 && fd_log2m_long == 9 && fd_deadzone == 3 && fd_outer == 8 &&
                 fd_sleep == 512);
    watching = 1'b0;
    result.check($sformatf("no mixed configuration at a ref_clk edge (%0d)", mixed), mixed == 0);

    write(CTRL, 32'h0000_0009);
    wait_ref(20);
    result.check("CTRL standby in ref_clk", standby && enable && !track_start);
    expect_read("CTRL standby read back", CTRL, 32'h0000_0009);

    write(LOOP, 32'h8050_6847);
    write(LOCK, 32'h00f7_ff14);
    write(CTRL, 32'h0000_0002);
    wait_ref(20);
    result.check("LOOP fields in ref_clk", kp_mant == 7 && kp_shift == 4 && !norm_enable && norm == 80 && gear_kp == 2 &&
                 gear_ki == 6 && gear_cycles == 128);
    result.check("LOCK fields at their ends",
                 lock_window == 20 && lock_count == 255 && slip_limit == 7 && saturation_limit == 15);
    result.check("CTRL track start, disabled, standby cleared", track_start && !enable && !standby);
    write(CTRL, 32'h0000_0001);

    // N change gives one ndiv_load with the new N
    write(NDIV, 32'd15);
    wait_ref(20);
    result.check($sformatf("one ndiv_load after N = 15 (%0d)", ndiv_loads),
                 ndiv_loads == 1 && ndiv_at_load == 15 && ndiv == 15);
    $display("NDIV write to ndiv_load behind a CTRL transfer: %0.1f ns", loaded_at - written_at);
    write(NDIV, 32'd15);
    wait_ref(20);
    result.check("an accepted write of the same N loads again", ndiv_loads == 2);
    $display("NDIV write to ndiv_load with the handshake idle: %0.1f ns", loaded_at - written_at);
    write(NDIV, 32'd12);
    write(NDIV, 32'd13);
    write(NDIV, 32'd14);
    wait_ref(20);
    result.check("back-to-back N writes end at the last", ndiv == 14 && ndiv_at_load == 14);
    result.check("ndiv_load one cycle wide", wide_pulses == 0);
    write(NDIV, 32'd16);
    wait_ref(20);

    // restart and ratio override pulses
    write(CTRL, 32'h0000_0005);
    wait_ref(20);
    result.check("restart request pulse", restarts == 1);
    expect_read("restart bit reads 0", CTRL, 32'h0000_0001);
    write(HANDOVER, 32'h2d30_6010);
    wait_ref(20);
    result.check("ratio override pulse and values", ratio_loads == 1 && ratio_up == 48 && ratio_down == 45 &&
                 window_low == 16 && window_high == 96);
    expect_read("HANDOVER reads the tracked ratios", HANDOVER, 32'h2529_6010);

    // refused writes
    refused_write("N = 11", NDIV, 32'd11);
    refused_write("N = 17", NDIV, 32'd17);
    refused_write("N = 0", NDIV, 32'd0);
    refused_write("N = 31", NDIV, 32'd31);
    refused_write("NDIV reserved bit", NDIV, 32'h0000_0110);
    refused_write("Kp mantissa 0", LOOP, 32'h0040_0020);
    refused_write("norm 0", LOOP, 32'h0000_0123);
    refused_write("LOOP reserved bit", LOOP, 32'h0040_8123);
    refused_write("FD window below 16", FD, 32'h4010_0233);
    refused_write("FD long window shorter", FD, 32'h4010_0278);
    refused_write("FD outer deadzone inside", FD, 32'h4001_02b8);
    refused_write("HANDOVER window inverted", HANDOVER, 32'h3232_2060);
    refused_write("HANDOVER window empty", HANDOVER, 32'h3232_4040);
    refused_write("HANDOVER down ratio as wide as the window", HANDOVER, 32'h3f17_5f20);
    refused_write("HANDOVER up ratio wider than the window", HANDOVER, 32'h1740_5f20);
    refused_write("lock window 21", LOCK, 32'h0002_2015);
    refused_write("lock count 0", LOCK, 32'h0002_0003);
    refused_write("LOCK reserved bit", LOCK, 32'h0048_2003);
    refused_write("PRESET reserved bit", PRESET, 32'h4040_4681);
    refused_write("CTRL reserved bit", CTRL, 32'h0000_0011);
    refused_write("address 0x20", 8'h20, 32'd0);
    refused_write("address 0x44", 8'h44, 32'd0);
    refused_write("misaligned 0x06", 8'h06, 32'd16);
    expect_read("NDIV unchanged by refusals", NDIV, 32'd16);
    expect_read("LOOP unchanged by refusals, norm in use", LOOP, 32'h8046_6847);
    expect_read("FD unchanged by refusals", FD, 32'h2008_0394);
    expect_read("HANDOVER unchanged by refusals", HANDOVER, 32'h2529_6010);

    // write_refused clears by writing 1 only
    write(STATUS, 32'h0);
    read(STATUS);
    result.check("write_refused stays on a 0", value[4] === 1'b1);
    write(STATUS, 32'h10);
    result.check("STATUS write accepted", error === 1'b0);
    read(STATUS);
    result.check("write_refused cleared by a 1", value[4] === 1'b0);

    // reads of an undefined address
    read(8'h24);
    result.check("undefined read gives pslverr and 0", error === 1'b1 && value === 32'd0);
    read(STATUS);
    result.check("an undefined read is not a refused write", value[4] === 1'b0);

    // STATUS from ref_clk
    lock = 1'b1;
    state = 4'ha;
    lost_cause = 3'd5;
    band = 2'd3;
    tap = 7'd99;
    fine = 7'd17;
    cal_failed = 1'b1;
    wait_ref(40);
    expect_read("STATUS follows the core", STATUS, 32'h1163_3aa9);
    @(posedge ref_clk) #0.5 lock_lost = 1'b1;
    @(posedge ref_clk) #0.5 lock_lost = 1'b0;
    lock = 1'b0;
    wait_ref(40);
    read(STATUS);
    result.check("a one-cycle lock_lost sets the sticky bit", value[1:0] === 2'b10);
    write(STATUS, 32'h1);
    read(STATUS);
    result.check("writing 1 to lock only leaves lock_lost", value[1] === 1'b1);
    write(STATUS, 32'h2);
    read(STATUS);
    result.check("lock_lost cleared by a 1", value[1] === 1'b0);
    ref_lost = 1'b1;
    read(STATUS);
    result.check("ref_lost in STATUS", value[2] === 1'b1);
    ref_lost = 1'b0;
    cal_failed = 1'b0;

    $display("longest gap between STATUS snapshots: %0.1f ns", snapshot_gap);

    // a reference lost in lock sets lock_lost and masks the frozen lock bit
    lock = 1'b1;
    wait_ref(40);
    write(STATUS, 32'h12);
    read(STATUS);
    result.check("lock before the outage", value[1:0] === 2'b01);

    // writes with ref_clk stopped land when it returns, and STATUS still shows ref_lost
    ref_on = 1'b0;
    #20 ref_lost = 1'b1;
    #40 read(STATUS);
    result.check("reference lost in lock: lock masked, lock_lost set", value[2:0] === 3'b110);
    lock = 1'b0;
    write(NDIV, 32'd13);
    result.check("write accepted with ref_clk stopped", error === 1'b0);
    read(STATUS);
    result.check("ref_lost read with ref_clk stopped", value[2] === 1'b1);
    #200 result.check("N waits for ref_clk", ndiv == 16);
    ref_on = 1'b1;
    ref_lost = 1'b0;
    wait_ref(20);
    result.check("N lands when ref_clk returns", ndiv == 13 && ndiv_at_load == 13);

    // a lone ref_clk reset is refilled from the pclk copy
    rst_n = 1'b0;
    #10 result.check("ref_clk side at reset values", ndiv == 16 && kp_mant == 3 && !configured);
    rst_n = 1'b1;
    wait_ref(40);
    result.check("ref_clk side refilled after its reset",
                 ndiv == 13 && kp_mant == 7 && preset_tap == 122 && configured);

    // a ref_clk reset too short for pclk to see is refilled through the status snapshot
    @(posedge ref_clk) #0.5 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    released_at = $realtime;
    wait_configured("rst_n pulse of 1 ns to configured");
    #0.5 result.check("ref_clk side refilled after a 1 ns reset", ndiv == 13 && kp_mant == 7 && preset_tap == 122);

    // a ratio just inside the window is taken, the larger one in either field
    write(HANDOVER, 32'h3e17_5f20);
    result.check("HANDOVER down ratio one below the window's width accepted", error === 1'b0);
    write(HANDOVER, 32'h173e_5f20);
    result.check("HANDOVER up ratio one below the window's width accepted", error === 1'b0);
    wait_ref(20);
    result.check("HANDOVER accepted fields in ref_clk", ratio_up == 62 && ratio_down == 23 && window_low == 32 &&
                 window_high == 95);

    // a lone pclk reset returns both sides to reset values, with an N load
    ndiv_at_load = 0;
    presetn = 1'b0;
    #20 presetn = 1'b1;
    wait_ref(20);
    result.check("ref_clk side follows a pclk reset",
                 ndiv == 16 && kp_mant == 3 && preset_tap == 70 && ndiv_at_load == 16);

    result.finish("logic_regs");
  end

endmodule
