// APB3 register block on pclk. Configuration is kept here and moved into the
// ref_clk domain a whole snapshot at a time through lovat_word_sync, and the
// core's status comes back the same way. A write with an out-of-range field,
// a set reserved bit, an undefined address or an inner window no wider than
// its larger ratio is refused with pslverr, sets the sticky write_refused bit
// and changes nothing.
module lovat_regs (
  // APB
  input  logic         pclk,
  input  logic         presetn,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [7:0]   paddr,
  input  logic [31:0]  pwdata,
  output logic [31:0]  prdata,
  output logic         pready,
  output logic         pslverr,

  // ref_clk domain
  input  logic         ref_clk,
  /* verilator lint_off SYNCASYNCNET */
  input  logic         rst_n,
  /* verilator lint_on SYNCASYNCNET */
  output logic         configured,
  output logic         enable,
  output logic         track_start,
  output logic         restart_request,
  output logic         standby,
  output logic [4:0]   ndiv,
  output logic         ndiv_load,
  output logic [1:0]   preset_band,
  output logic [6:0]   preset_tap,
  output logic [6:0]   preset_fine,
  output logic [7:0]   bypass_cycles,
  output logic [2:0]   kp_mant,
  output logic [2:0]   kp_shift,
  output logic [1:0]   gear_kp,
  output logic [2:0]   gear_ki,
  output logic [7:0]   gear_cycles,
  output logic         norm_enable,
  output logic [7:0]   norm,
  output logic [3:0]   fd_log2m,
  output logic [3:0]   fd_log2m_long,
  output logic [7:0]   fd_deadzone,
  output logic [7:0]   fd_outer,
  output logic [11:0]  fd_sleep,
  output logic [6:0]   window_low,
  output logic [6:0]   window_high,
  output logic [6:0]   ratio_up,
  output logic [6:0]   ratio_down,
  output logic         ratio_load,
  output logic [4:0]   lock_window,
  output logic [7:0]   lock_count,
  output logic [2:0]   slip_limit,
  output logic [3:0]   saturation_limit,

  input  logic         lock,
  input  logic         lock_lost,
  input  logic         cal_failed,
  input  logic [2:0]   lost_cause,
  input  logic [3:0]   state,
  input  logic [1:0]   band,
  input  logic [6:0]   tap,
  input  logic [6:0]   fine,
  input  logic [6:0]   ratio_up_tracked,
  input  logic [6:0]   ratio_down_tracked,
  input  logic [7:0]   norm_used,

  // watchdog flag, div_clk domain
  input  logic         ref_lost
);

  // addresses
  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] NDIV     = 3'd1;
  localparam logic [2:0] PRESET   = 3'd2;
  localparam logic [2:0] LOOP     = 3'd3;
  localparam logic [2:0] FD       = 3'd4;
  localparam logic [2:0] HANDOVER = 3'd5;
  localparam logic [2:0] LOCK     = 3'd6;
  localparam logic [2:0] STATUS   = 3'd7;

  // writable bits
  localparam logic [31:0] CTRL_MASK     = 32'h0000_000f;
  localparam logic [31:0] NDIV_MASK     = 32'h0000_001f;
  localparam logic [31:0] PRESET_MASK   = 32'hff7f_7f03;
  localparam logic [31:0] LOOP_MASK     = 32'hffff_7d77;
  localparam logic [31:0] FD_MASK       = 32'hffff_ffff;
  localparam logic [31:0] HANDOVER_MASK = 32'h7f7f_7f7f;
  localparam logic [31:0] LOCK_MASK     = 32'h00f7_ff1f;

  // The ratio resets to the ring's fine LSBs a tap at tt, its coarse step over its
  // mean fine step at 4.0 GHz in band 0, rather than a round number.
  localparam logic [6:0] RATIO_RESET = 7'd23;

  // reset values: a cold start at N = 16
  localparam logic [31:0] CTRL_RESET     = 32'h0000_0001;
  localparam logic [31:0] NDIV_RESET     = 32'h0000_0010;
  localparam logic [31:0] PRESET_RESET   = 32'h4040_4601;
  // Kp 3 x 2^1 / 16 puts the norm that the gain step reads near the middle of
  // NORM_MIN to NORM_MAX over the loop gains of every corner and band.
  localparam logic [31:0] LOOP_RESET     = 32'h4040_3513;
  localparam logic [31:0] FD_RESET       = 32'h4008_02b8;
  localparam logic [31:0] HANDOVER_RESET = {1'b0, RATIO_RESET, 1'b0, RATIO_RESET, 16'h5f20};
  localparam logic [31:0] LOCK_RESET     = 32'h0042_2003;

  // config_word and status word layouts
  localparam int LOCK_AT     = 0;
  localparam int HANDOVER_AT = 32;
  localparam int FD_AT       = 64;
  localparam int LOOP_AT     = 96;
  localparam int PRESET_AT   = 128;
  localparam int NDIV_AT     = 160;
  localparam int CTRL_AT     = 192;
  localparam int RATIO_AT    = 194;
  localparam int RESTART_AT  = 195;
  localparam int NDIV_LOAD_AT = 196;
  localparam int CURRENT_AT  = 197;
  localparam int STANDBY_AT  = 198;
  localparam int CW          = 199;

  localparam int DOWN_AT     = 0;
  localparam int UP_AT       = 7;
  localparam int NORM_AT     = 14;
  localparam int FINE_AT     = 22;
  localparam int TAP_AT      = 29;
  localparam int BAND_AT     = 36;
  localparam int STATE_AT    = 38;
  localparam int CAUSE_AT    = 42;
  localparam int CAL_AT      = 45;
  localparam int LOST_AT     = 46;
  localparam int READY_AT    = 47;
  localparam int SW          = 48;

  localparam logic [CW-1:0] CONFIG_RESET = {CTRL_RESET[3], 4'b0000, CTRL_RESET[1:0], NDIV_RESET, PRESET_RESET,
                                            LOOP_RESET, FD_RESET, HANDOVER_RESET, LOCK_RESET};

  logic [31:0] ctrl_q, ndiv_q, preset_q, loop_q, fd_q, handover_q, lock_q;
  logic [2:0]  index;
  logic        defined, access, write, legal, accepted, refused;
  logic [31:0] mask, status_word, handover_word, loop_word;

  logic        pending, pending_ndiv, pending_restart, pending_ratio;
  logic        send, config_ready, config_loaded;
  logic [CW-1:0] config_word, config_ref;
  logic [4:0]  ndiv_before;

  logic        lost_pending, status_ready;
  logic [SW-1:0] status_src, status_pclk;
  logic        status_loaded;
  logic        sticky_lock_lost, sticky_refused;
  logic        ref_lost_sync, ref_lost_before, lock_sync, lock_stopped, rst_sync;

  // decode
  assign index   = paddr[4:2];
  assign defined = paddr[7:5] == 3'd0 && paddr[1:0] == 2'd0;
  assign access  = psel && penable;
  assign write   = access && pwrite;

  always_comb begin
    case (index)
      CTRL:     mask = CTRL_MASK;
      NDIV:     mask = NDIV_MASK;
      PRESET:   mask = PRESET_MASK;
      LOOP:     mask = LOOP_MASK;
      FD:       mask = FD_MASK;
      HANDOVER: mask = HANDOVER_MASK;
      LOCK:     mask = LOCK_MASK;
      default:  mask = 32'hffff_ffff;
    endcase
  end

  // Field ranges. A preload of the larger ratio must land inside the inner
  // window, or the tap steps straight back.
  function automatic logic in_range(input logic [2:0] register, input logic [30:0] data);
    logic [6:0] ratio;
    ratio = data[30:24] > data[22:16] ? data[30:24] : data[22:16];
    case (register)
      NDIV:     return data[4:0] >= 5'd12 && data[4:0] <= 5'd16;
      LOOP:     return data[2:0] != 3'd0 && data[23:16] != 8'd0;
      FD:       return data[3:0] >= 4'd4 && data[7:4] >= data[3:0] && data[23:16] >= data[15:8];
      HANDOVER: return data[6:0] < data[14:8] && data[14:8] - data[6:0] > ratio;
      LOCK:     return data[4:0] <= 5'd20 && data[15:8] != 8'd0;
      default:  return 1'b1;
    endcase
  endfunction

  assign legal = defined && (pwdata & ~mask) == 32'd0 && in_range(index, pwdata[30:0]);

  assign accepted = write && legal;
  assign refused  = write && !legal;
  assign pready   = 1'b1;
  assign pslverr  = access && (!defined || (pwrite && !legal));

  // registers
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      ctrl_q     <= CTRL_RESET;
      ndiv_q     <= NDIV_RESET;
      preset_q   <= PRESET_RESET;
      loop_q     <= LOOP_RESET;
      fd_q       <= FD_RESET;
      handover_q <= HANDOVER_RESET;
      lock_q     <= LOCK_RESET;
    end else if (accepted) begin
      case (index)
        CTRL:     ctrl_q     <= pwdata & CTRL_MASK & ~32'h4;
        NDIV:     ndiv_q     <= pwdata & NDIV_MASK;
        PRESET:   preset_q   <= pwdata & PRESET_MASK;
        LOOP:     loop_q     <= pwdata & LOOP_MASK;
        FD:       fd_q       <= pwdata & FD_MASK;
        HANDOVER: handover_q <= pwdata & HANDOVER_MASK;
        LOCK:     lock_q     <= pwdata & LOCK_MASK;
        default:  ;
      endcase
    end
  end

  // STATUS
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      sticky_lock_lost <= 1'b0;
      sticky_refused   <= 1'b0;
    end else begin
      if (status_loaded && status_pclk[LOST_AT])         sticky_lock_lost <= 1'b1;
      else if (lock_stopped)                             sticky_lock_lost <= 1'b1;
      else if (accepted && index == STATUS && pwdata[1]) sticky_lock_lost <= 1'b0;
      if (refused)                                       sticky_refused <= 1'b1;
      else if (accepted && index == STATUS && pwdata[4]) sticky_refused <= 1'b0;
    end
  end

  // The core stops with ref_clk and cannot report its own loss of lock, so a
  // reference lost while lock is high sets lock_lost here and masks the frozen
  // lock bit. Lock comes through its own synchroniser, not the snapshot, so
  // that a lock asserted just before the outage is seen.
  lovat_sync ref_lost_flops (.clk(pclk), .rst_n(presetn), .d(ref_lost), .q(ref_lost_sync));
  lovat_sync lock_flops (.clk(pclk), .rst_n(presetn), .d(lock), .q(lock_sync));

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) ref_lost_before <= 1'b0;
    else          ref_lost_before <= ref_lost_sync;
  end

  assign lock_stopped = ref_lost_sync && !ref_lost_before && lock_sync;

  assign status_word = {1'b0, status_pclk[FINE_AT +: 7], 1'b0, status_pclk[TAP_AT +: 7], 2'b00,
                        status_pclk[BAND_AT +: 2], status_pclk[STATE_AT +: 4], status_pclk[CAUSE_AT +: 3],
                        sticky_refused, status_pclk[CAL_AT], ref_lost_sync, sticky_lock_lost,
                        lock_sync && !ref_lost_sync};

  assign loop_word     = {loop_q[31:24], status_pclk[NORM_AT +: 8], loop_q[15:0]};
  assign handover_word = {1'b0, status_pclk[DOWN_AT +: 7], 1'b0, status_pclk[UP_AT +: 7], handover_q[15:0]};

  // read
  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      case (index)
        CTRL:     prdata = ctrl_q;
        NDIV:     prdata = ndiv_q;
        PRESET:   prdata = preset_q;
        LOOP:     prdata = loop_word;
        FD:       prdata = fd_q;
        HANDOVER: prdata = handover_word;
        LOCK:     prdata = lock_q;
        STATUS:   prdata = status_word;
        default:  ;
      endcase
      if (!defined) prdata = 32'd0;
    end
  end

  // Configuration into ref_clk. A copy taken while rst_n was low, as seen
  // here, is marked stale. It is loaded but does not release the core. Each
  // side can be reset alone, and a snapshot from an unconfigured ref_clk side
  // queues a new copy, so both sides agree again afterwards.
  lovat_sync rst_flops (.clk(pclk), .rst_n(presetn), .d(rst_n), .q(rst_sync));

  assign send = pending && config_ready;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      pending         <= 1'b1;
      pending_ndiv    <= 1'b0;
      pending_restart <= 1'b0;
      pending_ratio   <= 1'b0;
    end else begin
      pending         <= (pending && !send) || (accepted && index != STATUS) || !rst_sync ||
                         (status_loaded && !status_pclk[READY_AT]);
      pending_ndiv    <= (pending_ndiv && !send) || (accepted && index == NDIV);
      pending_restart <= (pending_restart && !send) || (accepted && index == CTRL && pwdata[2]);
      pending_ratio   <= (pending_ratio && !send) || (accepted && index == HANDOVER);
    end
  end

  assign config_word = {ctrl_q[3], rst_sync, pending_ndiv, pending_restart, pending_ratio, ctrl_q[1:0], ndiv_q,
                        preset_q, loop_q, fd_q, handover_q, lock_q};

  lovat_word_sync #(.W(CW), .RESET(CONFIG_RESET)) config_sync (
    .src_clk(pclk), .src_rst_n(presetn), .send, .src_word(config_word), .ready(config_ready),
    .dst_clk(ref_clk), .dst_rst_n(rst_n), .dst_word(config_ref), .loaded(config_loaded)
  );

  // fields in ref_clk
  assign enable            = config_ref[CTRL_AT];
  assign track_start       = config_ref[CTRL_AT + 1];
  assign standby           = config_ref[STANDBY_AT];
  assign ndiv              = config_ref[NDIV_AT +: 5];
  assign preset_band       = config_ref[PRESET_AT +: 2];
  assign preset_tap        = config_ref[PRESET_AT + 8 +: 7];
  assign preset_fine       = config_ref[PRESET_AT + 16 +: 7];
  assign bypass_cycles     = config_ref[PRESET_AT + 24 +: 8];
  assign kp_mant           = config_ref[LOOP_AT +: 3];
  assign kp_shift          = config_ref[LOOP_AT + 4 +: 3];
  assign gear_kp           = config_ref[LOOP_AT + 10 +: 2];
  assign gear_ki           = config_ref[LOOP_AT + 12 +: 3];
  assign gear_cycles       = config_ref[LOOP_AT + 24 +: 8];
  assign norm_enable       = config_ref[LOOP_AT + 8];
  assign norm              = config_ref[LOOP_AT + 16 +: 8];
  assign fd_log2m          = config_ref[FD_AT +: 4];
  assign fd_log2m_long     = config_ref[FD_AT + 4 +: 4];
  assign fd_deadzone       = config_ref[FD_AT + 8 +: 8];
  assign fd_outer          = config_ref[FD_AT + 16 +: 8];
  assign fd_sleep          = {config_ref[FD_AT + 24 +: 8], 4'd0};
  assign window_low        = config_ref[HANDOVER_AT +: 7];
  assign window_high       = config_ref[HANDOVER_AT + 8 +: 7];
  assign ratio_up          = config_ref[HANDOVER_AT + 16 +: 7];
  assign ratio_down        = config_ref[HANDOVER_AT + 24 +: 7];
  assign lock_window       = config_ref[LOCK_AT +: 5];
  assign lock_count        = config_ref[LOCK_AT + 8 +: 8];
  assign slip_limit        = config_ref[LOCK_AT + 16 +: 3];
  assign saturation_limit  = config_ref[LOCK_AT + 20 +: 4];

  // The core is held in reset until the first current copy has arrived, so
  // that its start-up sees what software wrote while rst_n was low.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)                                       configured <= 1'b0;
    else if (config_loaded && config_ref[CURRENT_AT]) configured <= 1'b1;
  end

  // One-cycle pulses on the load. N also loads when a lone reset of either
  // side has changed it.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ndiv_before <= NDIV_RESET[4:0];
    else        ndiv_before <= ndiv;
  end

  assign ndiv_load       = config_loaded && (config_ref[NDIV_LOAD_AT] || ndiv != ndiv_before);
  assign restart_request = config_loaded && config_ref[RESTART_AT];
  assign ratio_load      = config_loaded && config_ref[RATIO_AT];

  // status back into pclk, a lock_lost pulse held for the next snapshot
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)            lost_pending <= 1'b0;
    else if (status_ready) lost_pending <= 1'b0;
    else if (lock_lost)    lost_pending <= 1'b1;
  end

  assign status_src = {configured, lost_pending || lock_lost, cal_failed, lost_cause, state, band, tap, fine, norm_used,
                       ratio_up_tracked, ratio_down_tracked};

  lovat_word_sync #(.W(SW), .RESET({{(SW-22){1'b0}}, LOOP_RESET[23:16], HANDOVER_RESET[22:16], HANDOVER_RESET[30:24]}))
  status_sync (
    .src_clk(ref_clk), .src_rst_n(rst_n), .send(1'b1), .src_word(status_src), .ready(status_ready),
    .dst_clk(pclk), .dst_rst_n(presetn), .dst_word(status_pclk), .loaded(status_loaded)
  );

endmodule
