// Start-up sequencer and the periodic resistor tuning rerun, REF domain.
module sequencer #(
  parameter int BIAS_CYCLES    = 128,
  parameter int ACQUIRE_CYCLES = 375,
  parameter int LEARN_CYCLES   = 187,   // each of the two learning hops
  parameter int LOAD_CYCLES    = 4,
  parameter int RELEASE_CYCLES = 4,
  parameter int MEASURE_LIMIT  = 2000,  // beyond the longest gain measurement
  parameter int RERUN_BITS     = 17     // tuning rerun every 2^RERUN_BITS REF cycles
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       forced,
  input  logic       rerun_enable,
  input  logic       rat_busy,
  input  logic       rat_done,
  input  logic       search_done,
  input  logic       no_div,
  input  logic       locked,
  input  logic       measure_done,
  input  logic       learn_done,
  output logic [3:0] state,
  output logic       hold,
  output logic       acquire,
  output logic       measure,
  output logic [1:0] learn,
  output logic       track,
  output logic       searching,     // the band search drives the load words
  output logic       watch,
  output logic       rat_enable,
  output logic       rat_start,
  output logic       rat_rerun,
  output logic       search_enable,
  output logic       search_start,
  output logic       band_update,
  output logic       gain_update,
  output logic       step_update,
  output logic       no_div_flag,
  output logic       dcc_start      // first lock after a restart
);

  // STATES
  // The code is the STATE field of the STATUS register.
  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] BIAS       = 4'd1;
  localparam logic [3:0] RAT        = 4'd2;
  localparam logic [3:0] BAND       = 4'd3;
  localparam logic [3:0] RELEASE    = 4'd4;
  localparam logic [3:0] ACQUIRE    = 4'd5;
  localparam logic [3:0] MEASURE    = 4'd6;
  localparam logic [3:0] LEARN_AWAY = 4'd7;
  localparam logic [3:0] LEARN_BACK = 4'd8;
  localparam logic [3:0] LEARN_END  = 4'd9;
  localparam logic [3:0] TRACK      = 4'd10;
  localparam logic [3:0] LOCKED     = 4'd11;
  localparam logic [3:0] LOAD       = 4'd12;
  localparam logic [3:0] HALT       = 4'd13;

  logic [3:0]            next;
  logic [10:0]           elapsed;
  logic [RERUN_BITS-1:0] rerun_count;
  logic                  run_seen, forced_seen, restart, rerun_due;
  logic                  dcc_started;

  assign restart   = run && (!run_seen || (forced && !forced_seen));
  assign rerun_due = (state == TRACK || state == LOCKED) && &rerun_count;

  function automatic logic watched(input logic [3:0] code);
    watched = code != IDLE && code != BIAS && code != RAT && code != LOAD && code != HALT;
  endfunction

  // NEXT STATE
  always_comb begin
    next = state;
    if (!run)
      next = IDLE;
    else if (restart)
      next = forced ? LOAD : BIAS;
    else if (watched(state) && no_div)
      next = HALT;
    else begin
      case (state)
        BIAS:       if (elapsed == 11'(BIAS_CYCLES - 1)) next = RAT;
        RAT:        if (elapsed >= 2 && rat_done && !rat_busy) next = BAND;
        BAND:       if (elapsed >= 2 && search_done) next = RELEASE;
        RELEASE:    if (elapsed == 11'(RELEASE_CYCLES - 1)) next = ACQUIRE;
        ACQUIRE:    if (elapsed == 11'(ACQUIRE_CYCLES - 1)) next = MEASURE;
        MEASURE:    if ((elapsed >= 8 && measure_done) || elapsed == 11'(MEASURE_LIMIT)) next = LEARN_AWAY;
        LEARN_AWAY: if (elapsed == 11'(LEARN_CYCLES - 1)) next = LEARN_BACK;
        LEARN_BACK: if (elapsed == 11'(LEARN_CYCLES - 1)) next = LEARN_END;
        LEARN_END:  if ((elapsed >= 8 && learn_done) || elapsed == 11'd63) next = TRACK;
        TRACK:      if (locked) next = LOCKED;
        LOCKED:     if (!locked) next = TRACK;
        LOAD:       if (elapsed == 11'(LOAD_CYCLES - 1)) next = TRACK;
        default: ;
      endcase
    end
  end

  // STATE AND REGISTERED CONTROLS
  // Every level that crosses to the DIV domain comes straight from a flop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      elapsed       <= '0;
      rerun_count   <= '0;
      run_seen      <= 1'b0;
      forced_seen   <= 1'b0;
      hold          <= 1'b1;
      acquire       <= 1'b0;
      measure       <= 1'b0;
      learn         <= 2'b00;
      track         <= 1'b0;
      searching     <= 1'b0;
      watch         <= 1'b0;
      rat_enable    <= 1'b0;
      rat_start     <= 1'b0;
      rat_rerun     <= 1'b0;
      search_enable <= 1'b0;
      search_start  <= 1'b0;
      band_update   <= 1'b0;
      gain_update   <= 1'b0;
      step_update   <= 1'b0;
      no_div_flag   <= 1'b0;
      dcc_started   <= 1'b0;
      dcc_start     <= 1'b0;
    end else begin
      state       <= next;
      run_seen    <= run;
      forced_seen <= forced;
      elapsed     <= (next != state || restart) ? '0 : elapsed + 1'b1;

      // Tuning rerun in lock, counted from the entry into tracking
      if (!(next == TRACK || next == LOCKED) || !(state == TRACK || state == LOCKED) || restart)
        rerun_count <= '0;
      else
        rerun_count <= rerun_count + 1'b1;

      hold      <= !(next == ACQUIRE || next == MEASURE || next == LEARN_AWAY || next == LEARN_BACK ||
                     next == LEARN_END || next == TRACK || next == LOCKED);
      acquire   <= next == BAND || next == RELEASE || next == ACQUIRE;
      measure   <= next == MEASURE;
      learn     <= next == LEARN_AWAY ? 2'b01 :
                   next == LEARN_BACK ? 2'b11 :
                   next == LEARN_END  ? 2'b10 : 2'b00;
      track     <= next == TRACK || next == LOCKED;
      searching <= next == BAND || next == RELEASE;
      watch     <= watched(next);

      rat_enable    <= next == RAT || next == TRACK || next == LOCKED;
      rat_start     <= (next == RAT && state != RAT) || (rerun_due && rerun_enable && !forced);
      rat_rerun     <= next != RAT;
      search_enable <= next == BAND;
      search_start  <= next == BAND && state != BAND;

      band_update <= state == BAND && next == RELEASE;
      gain_update <= state == MEASURE && next == LEARN_AWAY;
      step_update <= state == LEARN_END && next == TRACK;

      // Duty trim once the loop first locks
      dcc_start <= next == LOCKED && state != LOCKED && !dcc_started && !restart;
      if (restart)
        dcc_started <= 1'b0;
      else if (next == LOCKED)
        dcc_started <= 1'b1;

      if (restart)
        no_div_flag <= 1'b0;
      else if (next == HALT && state != HALT)
        no_div_flag <= 1'b1;
    end
  end

endmodule
