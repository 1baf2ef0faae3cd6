// Resistor tuning search against the replica comparator.
module rat_ctrl #(
  parameter int SETTLE = 6  // REF cycles from a RAT or SEARCH change to the comparison
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,       // 1 when the replica is above VREF
  output logic [3:0] rat,
  output logic       search,    // the half-step search leg is in while high
  output logic       done,
  output logic       cal_fail
);

  typedef enum logic [1:0] {IDLE, WAIT, LAST} state_t;

  state_t     state;
  logic       cmp_sync;
  logic       first;      // no comparison made yet
  logic       down;       // direction set by the first comparison
  logic [3:0] timer;
  logic       going_down;

  bit_sync u_cmp_sync (.clk(clk), .rst_n(rst_n), .d(cmp), .q(cmp_sync));

  assign going_down = first ? cmp_sync : down;

  // SEARCH
  // Downward, the code before the sign change is kept. Upward, the first code
  // that reads high is kept. With the search leg in, either choice lands within
  // half a step of VREF. At 0000 and still high, one more comparison without
  // the leg decides the failure.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      rat      <= 4'b1000;
      search   <= 1'b0;
      done     <= 1'b0;
      cal_fail <= 1'b0;
      first    <= 1'b0;
      down     <= 1'b0;
      timer    <= '0;
    end else if (start) begin
      state    <= WAIT;
      rat      <= 4'b1000;
      search   <= 1'b1;
      done     <= 1'b0;
      cal_fail <= 1'b0;
      first    <= 1'b1;
      timer    <= 4'(SETTLE - 1);
    end else if (state != IDLE && timer != 0) begin
      timer <= timer - 1'b1;
    end else if (state == WAIT) begin
      first <= 1'b0;
      down  <= going_down;
      timer <= 4'(SETTLE - 1);

      if (going_down && cmp_sync) begin
        if (rat == 4'd0) begin
          state  <= LAST;
          search <= 1'b0;
        end else begin
          rat <= rat - 1'b1;
        end
      end else if (going_down) begin
        rat    <= rat + 1'b1;
        state  <= IDLE;
        search <= 1'b0;
        done   <= 1'b1;
      end else if (cmp_sync) begin
        state  <= IDLE;
        search <= 1'b0;
        done   <= 1'b1;
      end else if (rat == 4'd15) begin
        state    <= IDLE;
        search   <= 1'b0;
        done     <= 1'b1;
        cal_fail <= 1'b1;
      end else begin
        rat <= rat + 1'b1;
      end
    end else if (state == LAST) begin
      state    <= IDLE;
      done     <= 1'b1;
      cal_fail <= cmp_sync;
    end
  end

endmodule
