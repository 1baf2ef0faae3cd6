// Resistor tuning search on the replica, copied to the interpolator when it ends.
module rat_ctrl #(
  parameter int SETTLE = 6  // REF cycles from a code or SEARCH change to the comparison
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       rerun,       // keep the interpolator code if this search fails
  input  logic       cmp,         // 1 when the replica is above VREF
  input  logic       write,
  input  logic [3:0] write_code,
  output logic [3:0] replica,
  output logic [3:0] rat,         // interpolator code
  output logic       search,      // the half-step search leg is in while high
  output logic       busy,
  output logic       done,
  output logic       cal_fail
);

  typedef enum logic [1:0] {IDLE, WAIT, LAST} state_t;

  state_t     state;
  logic       cmp_sync;
  logic       first;      // no comparison made yet
  logic       down;       // direction set by the first comparison
  logic       keep;       // rerun: a failure leaves the interpolator alone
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
      replica  <= 4'b1000;
      rat      <= 4'b1000;
      search   <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      cal_fail <= 1'b0;
      first    <= 1'b0;
      down     <= 1'b0;
      keep     <= 1'b0;
      timer    <= '0;
    end else begin
      if (write) begin
        rat <= write_code;
        if (!busy)
          replica <= write_code;
      end

      if (!enable) begin
        state  <= IDLE;
        search <= 1'b0;
        busy   <= 1'b0;
      end else if (start) begin
        state   <= WAIT;
        replica <= 4'b1000;
        search  <= 1'b1;
        busy    <= 1'b1;
        done    <= 1'b0;
        first   <= 1'b1;
        keep    <= rerun;
        timer   <= 4'(SETTLE - 1);
      end else if (state != IDLE && timer != 0) begin
        timer <= timer - 1'b1;
      end else if (state == WAIT) begin
        first <= 1'b0;
        down  <= going_down;
        timer <= 4'(SETTLE - 1);

        if (going_down && cmp_sync) begin
          if (replica == 4'd0) begin
            state  <= LAST;
            search <= 1'b0;
          end else begin
            replica <= replica - 1'b1;
          end
        end else if (going_down) begin
          replica  <= replica + 1'b1;
          rat      <= replica + 1'b1;
          cal_fail <= 1'b0;
          state    <= IDLE;
          search   <= 1'b0;
          busy     <= 1'b0;
          done     <= 1'b1;
        end else if (cmp_sync) begin
          rat      <= replica;
          cal_fail <= 1'b0;
          state    <= IDLE;
          search   <= 1'b0;
          busy     <= 1'b0;
          done     <= 1'b1;
        end else if (replica == 4'd15) begin
          if (!keep)
            rat <= replica;
          cal_fail <= 1'b1;
          state    <= IDLE;
          search   <= 1'b0;
          busy     <= 1'b0;
          done     <= 1'b1;
        end else begin
          replica <= replica + 1'b1;
        end
      end else if (state == LAST) begin
        if (!keep || !cmp_sync)
          rat <= replica;
        cal_fail <= cmp_sync;
        state    <= IDLE;
        busy     <= 1'b0;
        done     <= 1'b1;
      end
    end
  end

endmodule
