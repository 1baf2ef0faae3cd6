// Loop gain measurement from the TDC phase ramp with the integrator held.
module gain_cal #(
  parameter int OFFSET = 17,   // fine codes added to and taken from the held integrator
  parameter int LOWER  = 5,    // turning boundaries, below LOWER and below UPPER ones
  parameter int UPPER  = 28,
  parameter int MIDDLE = 16,   // first and last boundary, below MIDDLE ones
  parameter int LIMIT  = 255   // cycles a step may take before the measurement gives up
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              load,
  input  logic        [7:0] load_gain,
  input  logic        [5:0] ones,
  output logic              ramp,
  output logic signed [5:0] offset,
  output logic        [7:0] gain,
  output logic              done
);

  typedef enum logic [3:0] {
    IDLE, PRE, UP_WAIT, UP_COUNT, DOWN_WAIT, DOWN_COUNT, BACK_WAIT, BACK_COUNT, FINISH
  } state_t;

  // GAIN WORD
  // The counted ramps cover 4*SPAN half codes at OFFSET*G half codes a cycle,
  // G being 3/35 at nominal, so g = round(N * 48*OFFSET / (35*SPAN)). The
  // constant is rounded to 24 fraction bits, which keeps g exact for every
  // count below 1024.
  localparam int     SPAN  = UPPER - LOWER;
  localparam longint SCALE = ((longint'(1) << 25) * 48 * OFFSET / (35 * SPAN) + 1) / 2;

  state_t      state;
  logic [9:0]  cycles, cycles_next;
  logic [7:0]  timer;
  logic [39:0] product;
  logic [15:0] ratio;
  logic [7:0]  measured;

  assign cycles_next = cycles + 1'b1;
  assign product     = 40'(cycles_next) * 40'(SCALE) + (40'(1) << 23);
  assign ratio       = 16'(product >> 24);
  assign measured    = ratio == 0 ? 8'd1 : (ratio > 255 ? 8'd255 : ratio[7:0]);

  assign ramp   = state != IDLE && state != FINISH;
  assign offset = (state == PRE || state == DOWN_WAIT || state == DOWN_COUNT) ? -6'(OFFSET) : 6'(OFFSET);

  // RAMPS
  // The first count must start on a crossing, not on the phase found at the
  // start. From the lock phase the first ramp crosses the middle boundary by
  // itself, and from below it PRE pushes the phase up first. The middle
  // boundary is both the first and the last, so it drops out of the count
  // and the filter resumes near its lock phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      cycles <= '0;
      timer  <= '0;
      gain   <= 8'd64;
      done   <= 1'b0;
    end else if (load) begin
      state <= IDLE;
      gain  <= load_gain;
      done  <= 1'b0;
    end else if (!enable) begin
      state <= IDLE;
      done  <= 1'b0;
    end else if (state == IDLE) begin
      if (ones >= 6'(MIDDLE))
        state <= UP_WAIT;
      else
        state <= PRE;
      cycles <= '0;
      timer  <= '0;
    end else if (state != FINISH && timer == 8'(LIMIT)) begin
      state <= FINISH;
      done  <= 1'b1;
    end else if (state != FINISH) begin
      timer <= timer + 1'b1;
      case (state)
        PRE:
          if (ones > 6'(MIDDLE)) begin
            state <= UP_WAIT;
            timer <= '0;
          end
        UP_WAIT:
          if (ones < 6'(MIDDLE)) begin
            state <= UP_COUNT;
            timer <= '0;
          end
        UP_COUNT: begin
          cycles <= cycles_next;
          if (ones < 6'(LOWER)) begin
            state <= DOWN_WAIT;
            timer <= '0;
          end
        end
        DOWN_WAIT:
          if (ones >= 6'(LOWER)) begin
            state <= DOWN_COUNT;
            timer <= '0;
          end
        DOWN_COUNT: begin
          cycles <= cycles_next;
          if (ones >= 6'(UPPER)) begin
            state <= BACK_WAIT;
            timer <= '0;
          end
        end
        BACK_WAIT:
          if (ones < 6'(UPPER)) begin
            state <= BACK_COUNT;
            timer <= '0;
          end
        BACK_COUNT: begin
          cycles <= cycles_next;
          if (ones < 6'(MIDDLE)) begin
            state <= FINISH;
            gain  <= measured;
            done  <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
