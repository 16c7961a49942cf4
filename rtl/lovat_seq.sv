// Start-up sequencer, lock and loss of lock.
// Both starts hold the ladder bypass, restart the divider and close the PI,
// which slews with its integrator frozen while the TDC is saturated; cold start
// runs the search first and track start keeps the preset codes. Calibration
// runs at the first run of lock_count cycles within lock_window, and lock is
// asserted at the next once the slew and the acquisition gear are over; a
// saturated word never counts as within the window. Lock falls only on a loss
// that re-enters: the FD then measures the drift and the loop comes back with a
// divider restart at the PI alone, the linear steps or the SAR. Standby, taken
// only in lock, opens the loop on the codes in use and wakes through the same
// drift measurement.
module lovat_seq #(
  parameter int RESTART_CYCLES = 2,
  parameter int CLOSE_DELAY    = 2,
  parameter int SLEW_CYCLES    = 64,
  parameter int MEASURE_DELAY  = 4,
  parameter int ACQUIRE_CYCLES = 4096,
  parameter int WAKE_CYCLES    = 4,
  // the handover's ratio measurement
  parameter int REVERSAL_CYCLES = 256
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              restart_request,
  input  logic              standby,
  input  logic              ndiv_load,
  input  logic              ref_lost,
  input  logic              track_start,
  input  logic [7:0]        bypass_cycles,
  input  logic [7:0]        gear_cycles,
  input  logic              tap_changed,
  input  logic              handover_step,
  input  logic              handover_up,
  input  logic              search_done,
  input  logic signed [5:0] e,
  input  logic              e_valid,
  input  logic              saturated,
  input  logic              slip,
  input  logic [6:0]        integral_word,
  input  logic [4:0]        lock_window,
  input  logic [7:0]        lock_count,
  input  logic [2:0]        slip_limit,
  input  logic [3:0]        saturation_limit,
  input  logic              fd_done,
  input  logic              fd_in_deadzone,
  input  logic              fd_past_outer,
  input  logic [11:0]       fd_sleep,
  input  logic              cal_done,
  output logic              bypass,
  output logic              search_start,
  output logic              search_linear,
  output logic              search_cancel,
  output logic              search_preset,
  output logic              restart,
  output logic              pi_load,
  output logic              pi_hold,
  output logic              pi_closed,
  output logic              pi_selected,
  output logic              freeze,
  output logic              gear,
  output logic              gear_handover,
  output logic              cal_start,
  output logic              cal_cancel,
  output logic              handover_enable,
  output logic              ratio_tracking,
  output logic              fd_start,
  output logic              fd_owned,
  output logic              lock,
  output logic              lock_lost,
  output logic [2:0]        lost_cause,
  output logic [3:0]        state_full,
  output logic [2:0]        state_code
);

  typedef enum logic [3:0] {
    START, HOLD, SEARCH, RESTART, CLOSING, TRACK, CAL, MEASURE, OUTAGE, OFF, STANDBY
  } state_t;

  typedef enum logic [2:0] {
    CAUSE_NONE, CAUSE_SLIP, CAUSE_RAIL, CAUSE_SATURATION, CAUSE_FD, CAUSE_ACQUIRE, CAUSE_REFERENCE, CAUSE_NDIV
  } cause_t;

  state_t      state, state_next;
  cause_t      cause, cause_next;
  logic        hold;
  logic [7:0]  hold_count;
  logic [3:0]  timer;
  logic [7:0]  run;
  logic [5:0]  magnitude;
  logic        in_window, run_complete, reload, cal_pending, measuring, acquiring;
  logic [7:0]  slew, gear_count;
  logic        handover_gear, last_up, reversal, handover_gear_end;
  logic [8:0]  since_step;
  logic [2:0]  slips;
  logic [3:0]  saturated_run;
  logic [12:0] acquire;
  logic [11:0] sleep;
  logic        rules, wake, lost, lost_slip, lost_rail, lost_saturation, lost_fd, lost_acquire;
  logic        pi_alone, lock_next, running, measure_entry, tracking, waking, cal_needed;

  // from the search on, which a lost reference or an N change interrupts
  assign running = state >= SEARCH && state <= OUTAGE;

  // A saturated word reads +-20, which LOCK.window can reach, so it is kept out
  // of the window explicitly.
  assign magnitude    = e[5] ? 6'(-e) : 6'(e);
  assign in_window    = !saturated && magnitude <= {1'b0, lock_window};
  assign run_complete = e_valid && in_window && {1'b0, run} + 9'd1 >= {1'b0, lock_count};

  // loss-of-lock rules, masked until lock and while slewing
  assign rules           = state == TRACK && lock && slew == 0;
  assign lost_slip       = rules && slip && slip_limit != 0 && {1'b0, slips} + 4'd1 >= {1'b0, slip_limit};
  assign lost_rail       = rules && (integral_word == 7'd0 || integral_word == 7'd127);
  assign lost_saturation = rules && e_valid && saturated && saturation_limit != 0 && saturated_run >= saturation_limit;
  assign lost_fd         = rules && fd_owned && fd_done && fd_past_outer;
  assign lost_acquire    = state == TRACK && !lock && acquire == 13'(ACQUIRE_CYCLES - 1);
  assign wake            = rules && e_valid && saturated && saturated_run >= 4'(WAKE_CYCLES);
  assign lost            = lost_slip || lost_rail || lost_saturation || lost_fd || lost_acquire;

  // a step back within the ratio measurement of the step before
  assign reversal          = handover_step && handover_up != last_up && {23'd0, since_step} < REVERSAL_CYCLES;
  assign handover_gear_end = handover_gear && (reversal || (e_valid && saturated));

  // an N load during a measurement starts it again
  assign measure_entry = state_next == MEASURE && (state != MEASURE || ndiv_load);

  // A wake-up keeps the ratios and the norm, so it calibrates only after an N
  // load in standby or when the drift sends it back to the search.
  assign waking     = state == STANDBY && state_next == MEASURE;
  assign cal_needed = state == START || state == OFF || (measure_entry && !(waking && cause_next != CAUSE_NDIV)) ||
                      (state == MEASURE && state_next == SEARCH);

  // re-entry level from the drift, no finer than the linear steps after a rail
  assign pi_alone = pi_selected && cause != CAUSE_RAIL && fd_in_deadzone;

  // next state
  always_comb begin
    state_next    = state;
    cause_next    = cause;
    search_start  = 1'b0;
    search_linear = 1'b0;

    if (!enable) begin
      state_next = OFF;
    end else if (restart_request) begin
      state_next = START;
    end else if (ref_lost && running) begin
      state_next = OUTAGE;
      if (state != OUTAGE) cause_next = CAUSE_REFERENCE;
    end else if (ndiv_load && running && state != OUTAGE) begin
      state_next = MEASURE;
      cause_next = CAUSE_NDIV;
    end else begin
      case (state)
        OFF:     state_next = START;
        START:   if (!ref_lost) state_next = HOLD;
        HOLD:    if (!hold && !ref_lost) begin
                   if (track_start) begin
                     state_next = RESTART;
                   end else begin
                     state_next   = SEARCH;
                     search_start = 1'b1;
                   end
                 end
        SEARCH:  if (search_done) state_next = RESTART;
        RESTART: if (timer == 0) state_next = CLOSING;
        CLOSING: if (timer == 0) state_next = TRACK;
        TRACK:   if (standby && lock) begin
                   state_next = STANDBY;
                   cause_next = CAUSE_NONE;
                 end else if (lost) begin
                   state_next = MEASURE;
                   if (lost_slip)            cause_next = CAUSE_SLIP;
                   else if (lost_rail)       cause_next = CAUSE_RAIL;
                   else if (lost_saturation) cause_next = CAUSE_SATURATION;
                   else if (lost_fd)         cause_next = CAUSE_FD;
                   else                      cause_next = CAUSE_ACQUIRE;
                 end else if (cal_pending && slew == 0 && run_complete) begin
                   state_next = CAL;
                 end
        CAL:     if (cal_done) state_next = TRACK;
        MEASURE: if (measuring && fd_owned && fd_done) begin
                   if (pi_alone) begin
                     state_next = RESTART;
                   end else begin
                     state_next    = SEARCH;
                     search_linear = !fd_past_outer;
                     search_start  = !search_linear;
                   end
                 end
        OUTAGE:  state_next = MEASURE;
        STANDBY: begin
                   if (!standby) state_next = MEASURE;
                   if (ndiv_load) cause_next = CAUSE_NDIV;
                 end
        default: state_next = START;
      endcase
    end
  end

  assign search_cancel   = state_next != SEARCH;
  assign search_preset   = state == OFF || state == START;
  assign pi_closed       = state == TRACK || state == CAL;
  assign pi_load         = state == CLOSING && state_next == TRACK && reload;
  assign pi_hold         = state == TRACK && state_next == STANDBY;
  assign cal_start       = state == TRACK && state_next == CAL;
  assign cal_cancel      = state == CAL && state_next != CAL;
  assign freeze          = state == TRACK && slew != 0 && saturated;
  // The word that ends a handover's gear is taken at the tracking gains on its
  // own cycle, not only after the count has cleared.
  assign gear            = state == TRACK && gear_count != 0 && !handover_gear_end;
  assign gear_handover   = handover_gear;
  assign bypass          = hold || tap_changed;
  assign state_full      = 4'(state);
  assign state_code      = state > MEASURE ? 3'd7 : 3'(state);

  assign handover_enable = state == TRACK && slew == 0;
  assign ratio_tracking  = rules;

  // Bypass after reset, enable or a restart request, until the ladder filter and
  // the LDO have settled. Both starts leave HOLD only after it, so the bypass
  // opens before the PI closes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold       <= 1'b1;
      hold_count <= '0;
    end else if (state_next == START && state != START) begin
      hold       <= 1'b1;
      hold_count <= '0;
    end else if (hold) begin
      if ({1'b0, hold_count} + 9'd1 >= {1'b0, bypass_cycles}) hold <= 1'b0;
      hold_count <= hold_count + 1'b1;
    end
  end

  // sequence, with restart from a flop of its own so the divider never sees a decode glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= START;
      cause       <= CAUSE_NONE;
      timer       <= '0;
      restart     <= 1'b0;
      reload      <= 1'b0;
      cal_pending <= 1'b0;
      pi_selected <= 1'b0;
      measuring   <= 1'b0;
    end else begin
      state <= state_next;
      cause <= cause_next;

      restart <= state_next == RESTART;
      if (state_next == RESTART && state != RESTART) begin
        timer  <= 4'(RESTART_CYCLES - 1);
        reload <= state == SEARCH || state == HOLD;
      end else if (state_next == CLOSING && state != CLOSING) begin
        timer <= 4'(CLOSE_DELAY - 1);
      end else if (measure_entry) begin
        timer <= 4'(MEASURE_DELAY - 1);
      end else if (timer != 0) begin
        timer <= timer - 1'b1;
      end

      if (cal_needed)             cal_pending <= 1'b1;
      else if (state_next == CAL) cal_pending <= 1'b0;

      if (pi_load)                                           pi_selected <= 1'b1;
      else if (search_start || search_linear || search_preset) pi_selected <= 1'b0;

      measuring <= state_next == MEASURE && !measure_entry && (measuring || timer == 0);
    end
  end

  // the FD belongs to the sequencer while it measures a drift and in lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fd_owned <= 1'b0;
      fd_start <= 1'b0;
      sleep    <= '0;
    end else begin
      fd_start <= 1'b0;
      if (fd_done) fd_owned <= 1'b0;
      if (state_next == MEASURE) begin
        if (state == MEASURE && !measure_entry && timer == 0 && !measuring) begin
          fd_start <= 1'b1;
          fd_owned <= 1'b1;
        end
      end else if (state_next == TRACK && lock) begin
        if (fd_owned) begin
          sleep <= fd_sleep;
        end else if (sleep == 0 || wake) begin
          fd_start <= 1'b1;
          fd_owned <= 1'b1;
        end else begin
          sleep <= sleep - 1'b1;
        end
      end else begin
        fd_owned <= 1'b0;
        sleep    <= fd_sleep;
      end
    end
  end

  // Lock falls only when the loop leaves TRACK, and it waits for the slew and the
  // acquisition gear, whose masked rules and raised gains must not run in lock.
  // The handover's gear is not waited for.
  assign tracking  = state == TRACK && state_next == TRACK;
  assign acquiring = slew != 0 || (gear_count != 0 && !handover_gear);

  always_comb begin
    lock_next = lock;
    if (!tracking)                                      lock_next = 1'b0;
    else if (run_complete && !cal_pending && !acquiring) lock_next = 1'b1;
  end

  // lock, slew, gear and rule counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock          <= 1'b0;
      lock_lost     <= 1'b0;
      lost_cause    <= CAUSE_NONE;
      run           <= '0;
      slew          <= '0;
      gear_count    <= '0;
      handover_gear <= 1'b0;
      last_up       <= 1'b0;
      since_step    <= 9'(REVERSAL_CYCLES);
      slips         <= '0;
      saturated_run <= '0;
      acquire       <= '0;
    end else begin
      lock      <= lock_next;
      lock_lost <= lock && (state_next == MEASURE || state_next == OUTAGE);
      // A wake-up re-enters with no cause unless an N load or an outage gives it one,
      // and that cause must show even though the PI was not closed.
      if ((state_next == MEASURE || state_next == OUTAGE) && cause_next != CAUSE_NONE) lost_cause <= cause_next;

      if (!tracking) begin
        run           <= '0;
        slips         <= '0;
        saturated_run <= '0;
        acquire       <= '0;
        slew          <= state == CLOSING ? 8'(SLEW_CYCLES) : 8'd0;
        gear_count    <= state == CLOSING ? gear_cycles : 8'd0;
        handover_gear <= 1'b0;
        since_step    <= 9'(REVERSAL_CYCLES);
      end else begin
        if (slew != 0) slew <= slew - 1'b1;
        // A handover's preload can be several LSBs off while the ratio lags the
        // temperature, so the gear runs again after every step to pull it in. A
        // saturated word ends that gear, because its raised Ki on a phase out of
        // range winds the integrator into further steps. A step straight back
        // means the preload left the window, and the gear would only keep the
        // tap stepping, so a reversal ends the gear too.
        if (handover_step) begin
          last_up    <= handover_up;
          since_step <= '0;
        end else if ({23'd0, since_step} < REVERSAL_CYCLES) begin
          since_step <= since_step + 1'b1;
        end
        if (handover_step && !saturated && !reversal) begin
          gear_count    <= gear_cycles;
          handover_gear <= 1'b1;
        end else if (handover_gear_end) begin
          gear_count    <= '0;
          handover_gear <= 1'b0;
        end else if (gear_count != 0) begin
          gear_count <= gear_count - 1'b1;
        end
        if (!lock) acquire <= acquire + 1'b1;
        if (rules && slip) slips <= slips + 1'b1;
        if (e_valid) begin
          run           <= in_window ? (run == 8'hff ? run : run + 1'b1) : 8'd0;
          saturated_run <= saturated ? (saturated_run == 4'hf ? saturated_run : saturated_run + 1'b1) : 4'd0;
        end
      end
    end
  end

endmodule
