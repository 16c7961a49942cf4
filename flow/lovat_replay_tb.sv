// The logic's recorded port traffic played into lovat_top, with its switching written from time 0 to the start or
// the end of the recorded window
`timescale 1ns/1fs

module lovat_replay_tb;

  logic         ref_clk, div_clk, pclk, presetn, rst_n, psel, penable, pwrite;
  logic [7:0]   paddr;
  logic [31:0]  pwdata, prdata;
  logic [39:0]  tdc_q;
  logic         pready, pslverr, ldo_en, bypass, restart, lock;
  logic [1:0]   band;
  logic [127:0] sel;
  logic [6:0]   fine_t;
  logic [3:0]   fine_b;
  logic [2:0]   s;

  lovat_top logic_top (.*);

  // Recorded outputs are compared 1.3 ns after a reference edge, as they were written, and the rising edges of
  // the three clocks are counted over the window
  logic [181:0] found;
  logic [87:0]  applied = '0;
  int           mismatches = 0, compared = 0;
  longint       first_mismatch = -1;
  bit           in_window = 1'b0;
  int           ref_edges = 0, div_edges = 0, pclk_edges = 0;

  initial begin
    string   path, kind, activity;
    int      handle, count, windows = 0;
    longint  at;
    logic [181:0] value;
    real     now;
    if (!$value$plusargs("traffic=%s", path)) begin
      $display("error: no traffic file given (+traffic=FILE)");
      $fatal(1);
    end
    if (!$value$plusargs("saif=%s", activity)) begin
      $display("error: no activity file given (+saif=FILE)");
      $fatal(1);
    end
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("error: %s can't be read", path);
      $fatal(1);
    end
    $dumpfile(activity);
    $dumpvars(0, logic_top);

    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %d %h\n", kind, at, value);
      if (count != 3) begin
        if ($feof(handle)) break;
        $display("error: %s: unreadable line after %0d fs", path, at);
        $fatal(1);
      end
      now = $realtime;
      if (at * 1e-6 > now) #(at * 1e-6 - now);
      case (kind)
        "i": begin
          if (in_window) begin
            ref_edges  += int'(value[87] && !applied[87]);
            div_edges  += int'(value[86] && !applied[86]);
            pclk_edges += int'(value[85] && !applied[85]);
          end
          applied = value[87:0];
          {ref_clk, div_clk, pclk, presetn, rst_n, psel, penable, pwrite, paddr, pwdata, tdc_q} = applied;
        end
        "o": begin
          found = {prdata, pready, pslverr, ldo_en, bypass, band, sel, fine_t, fine_b, s, restart, lock};
          compared++;
          if (found !== value) begin
            mismatches++;
            if (first_mismatch < 0) first_mismatch = at;
          end
        end
        "w": begin
          in_window = value[0];
          windows++;
          if (in_window && $test$plusargs("to_window")) break;
        end
        default: begin
          $display("error: %s: unknown line kind '%s'", path, kind);
          $fatal(1);
        end
      endcase
    end
    $fclose(handle);

    $display("outputs_compared = %0d", compared);
    $display("output_mismatches = %0d", mismatches);
    if (first_mismatch >= 0) $display("first_mismatch_ns = %0.3f", first_mismatch * 1e-6);
    $display("window_marks = %0d", windows);
    $display("window_ref_edges = %0d", ref_edges);
    $display("window_div_edges = %0d", div_edges);
    $display("window_pclk_edges = %0d", pclk_edges);
    $display("lovat_replay_complete");
    $finish;
  end

endmodule
