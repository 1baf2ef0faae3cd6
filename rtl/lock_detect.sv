// Lock and sticky loss-of-lock detection at the DIV rate.
module lock_detect #(
  parameter int LOCK_CYCLES = 64,  // consecutive cycles with |error| <= WINDOW
  parameter int WINDOW      = 2,   // half codes
  parameter int END_CYCLES  = 16,  // consecutive cycles at either end of the TDC
  parameter int RAIL_CYCLES = 64   // consecutive cycles with FINE at 0 or 511
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,      // datapath held or not tracking
  input  logic              lol_clear,
  input  logic        [5:0] ones,
  input  logic signed [6:0] error,
  input  logic        [8:0] fine,
  output logic              lock,
  output logic              lol
);

  logic [6:0] lock_count, end_count, rail_count;
  logic [6:0] lock_next, end_next, rail_next;
  logic       in_window, at_end, railed, loss;
  logic       armed;  // LOCK has been high since the last clear

  assign in_window = error <= 7'(WINDOW) && error >= -7'(WINDOW);
  assign at_end    = ones == 6'd0 || ones == 6'd32;
  assign railed    = fine == 9'd0 || fine == 9'd511;

  // COUNTERS
  // Each counts consecutive cycles and saturates at its limit.
  assign lock_next = !in_window ? '0 : (lock_count == 7'(LOCK_CYCLES) ? lock_count : lock_count + 1'b1);
  assign end_next  = !at_end    ? '0 : (end_count  == 7'(END_CYCLES)  ? end_count  : end_count  + 1'b1);
  assign rail_next = !railed    ? '0 : (rail_count == 7'(RAIL_CYCLES) ? rail_count : rail_count + 1'b1);
  assign loss      = end_next == 7'(END_CYCLES) || rail_next == 7'(RAIL_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_count <= '0;
      end_count  <= '0;
      rail_count <= '0;
      lock       <= 1'b0;
      armed      <= 1'b0;
      lol        <= 1'b0;
    end else begin
      if (clear) begin
        lock_count <= '0;
        end_count  <= '0;
        rail_count <= '0;
        lock       <= 1'b0;
        armed      <= 1'b0;
      end else begin
        lock_count <= lock_next;
        end_count  <= end_next;
        rail_count <= rail_next;
        if (loss)
          lock <= 1'b0;
        else if (lock_next == 7'(LOCK_CYCLES))
          lock <= 1'b1;
        if (lock)
          armed <= 1'b1;
      end

      // LOL stays set through a restart and falls only on a clear request.
      if (lol_clear)
        lol <= 1'b0;
      else if (!clear && loss && (armed || lock))
        lol <= 1'b1;
    end
  end

endmodule
