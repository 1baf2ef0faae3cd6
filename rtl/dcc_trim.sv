// Duty-cycle trim: successive approximation of DCC from the detector's comparator, then one-step tracking.
module dcc_trim #(
  parameter int SETTLE = 10  // REF cycles from a code change to the decision that reads it
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,       // trim command from the register
  input  logic       lock_start,  // first lock, ignored while a manual code is held
  input  logic       stop,
  input  logic       cmp,         // 1 when the output duty is above 50 %
  input  logic       write,
  input  logic [4:0] write_code,
  output logic [4:0] code,
  output logic       cmp_en,
  output logic       busy,        // successive approximation running
  output logic       done,        // search over, tracking
  output logic       range_hit    // a decision asked past code 0 or 31 since the last start
);

  typedef enum logic [1:0] {IDLE, SEARCH, TRACK} state_t;

  state_t     state;
  logic       cmp_sync;
  logic [2:0] position;
  logic [3:0] timer;
  logic [4:0] guess;
  logic       manual;

  bit_sync u_cmp_sync (.clk(clk), .rst_n(rst_n), .d(cmp), .q(cmp_sync));

  // NEXT SEARCH CODE
  // A high decision clears the bit under test, and the next bit down is set.
  always_comb begin
    guess = code;
    guess[position] = !cmp_sync;
    if (position != 3'd0)
      guess[position - 3'd1] = 1'b1;
  end

  // SEARCH AND TRACKING
  // CMP passes two flops, so a decision read here was taken at least two
  // cycles back. SETTLE counts from the code change and covers that age too.
  // A stop or a written code marks the code as manual, and the next lock then
  // leaves it alone. Only the register's trim command clears that.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      code     <= 5'd16;
      position <= 3'd4;
      timer    <= '0;
      cmp_en   <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      range_hit <= 1'b0;
      manual   <= 1'b0;
    end else if (stop) begin
      state  <= IDLE;
      cmp_en <= 1'b0;
      busy   <= 1'b0;
      manual <= 1'b1;
    end else if (start || (lock_start && !manual)) begin
      state    <= SEARCH;
      code     <= 5'd16;
      position <= 3'd4;
      timer    <= 4'(SETTLE - 1);
      cmp_en   <= 1'b1;
      busy     <= 1'b1;
      done     <= 1'b0;
      range_hit <= 1'b0;
      manual   <= 1'b0;
    end else if (state == IDLE) begin
      if (write) begin
        code   <= write_code;
        manual <= 1'b1;
      end
    end else if (timer != 0) begin
      timer <= timer - 1'b1;
    end else if (state == SEARCH) begin
      code  <= guess;
      timer <= 4'(SETTLE - 1);
      if (position == 3'd0) begin
        state <= TRACK;
        busy  <= 1'b0;
        done  <= 1'b1;
      end else begin
        position <= position - 1'b1;
      end
    end else begin
      timer <= 4'(SETTLE - 1);
      if (cmp_sync && code != 5'd0)
        code <= code - 1'b1;
      else if (!cmp_sync && code != 5'd31)
        code <= code + 1'b1;
      else
        range_hit <= 1'b1;
    end
  end

endmodule
