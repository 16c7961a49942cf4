// Start-up sequencer and lock detector.
// Cold start holds the ladder bypass for bypass_cycles, runs the search,
// restarts the divider and closes the PI on the searched fine word. Track
// start closes the PI at the first reference edge on the preset fine word.
// Lock is asserted after lock_count cycles in a row with |e| within
// lock_window and dropped when |e| exceeds twice that window.
module lovat_seq #(
  parameter int RESTART_CYCLES = 2,
  parameter int CLOSE_DELAY    = 2
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              track_start,
  input  logic [7:0]        bypass_cycles,
  input  logic              tap_changed,
  input  logic              search_done,
  input  logic signed [5:0] e,
  input  logic              e_valid,
  input  logic [4:0]        lock_window,
  input  logic [7:0]        lock_count,
  output logic              bypass,
  output logic              search_start,
  output logic              restart,
  output logic              pi_load,
  output logic              pi_closed,
  output logic              lock,
  output logic [2:0]        state_code
);

  typedef enum logic [2:0] {START, HOLD, SEARCH, RESTART, CLOSING, TRACK} state_t;

  state_t     state;
  logic       hold;
  logic [7:0] hold_count;
  logic [1:0] timer;
  logic [7:0] run;
  logic [5:0] magnitude;

  // bypass from reset until the ladder filter and the LDO have settled
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold       <= 1'b1;
      hold_count <= '0;
    end else if (hold) begin
      if ({1'b0, hold_count} + 9'd1 >= {1'b0, bypass_cycles}) hold <= 1'b0;
      hold_count <= hold_count + 1'b1;
    end
  end

  assign bypass = hold || tap_changed;

  // sequence; restart leaves a flop of its own, so the divider never sees a decode glitch
  assign search_start = state == HOLD && !hold;
  assign pi_load      = (state == START && track_start) || (state == CLOSING && timer == 0);
  assign pi_closed    = state == TRACK;
  assign state_code   = 3'(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= START;
      timer   <= '0;
      restart <= 1'b0;
    end else begin
      case (state)
        START:   if (track_start) state <= TRACK;
                 else             state <= HOLD;
        HOLD:    if (!hold) state <= SEARCH;
        SEARCH:  if (search_done) begin
                   state   <= RESTART;
                   restart <= 1'b1;
                   timer   <= 2'(RESTART_CYCLES - 1);
                 end
        RESTART: if (timer == 0) begin
                   state   <= CLOSING;
                   restart <= 1'b0;
                   timer   <= 2'(CLOSE_DELAY - 1);
                 end else begin
                   timer <= timer - 1'b1;
                 end
        CLOSING: if (timer == 0) state <= TRACK;
                 else            timer <= timer - 1'b1;
        TRACK:   ;
        default: state <= START;
      endcase
    end
  end

  // lock
  assign magnitude = e[5] ? 6'(-e) : 6'(e);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run  <= '0;
      lock <= 1'b0;
    end else if (state != TRACK) begin
      run  <= '0;
      lock <= 1'b0;
    end else if (e_valid) begin
      if (magnitude <= {1'b0, lock_window}) begin
        if (run != 8'hff) run <= run + 1'b1;
        if ({1'b0, run} + 9'd1 >= {1'b0, lock_count}) lock <= 1'b1;
      end else begin
        run <= '0;
        if (magnitude > {lock_window, 1'b0}) lock <= 1'b0;
      end
    end
  end

endmodule
