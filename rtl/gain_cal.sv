// Loop gain measurement from the TDC phase ramp with the integrator held.
module gain_cal #(
  parameter int OFFSET  = 8,    // fine codes added to and taken from the held integrator
  parameter int NOMINAL = 70,   // cycles of both ramps at the nominal loop gain
  parameter int UPPER   = 16,   // the ramps run between the boundaries below UPPER and LOWER ones
  parameter int LOWER   = 4,
  parameter int LIMIT   = 255   // cycles a step may take before the measurement gives up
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

  typedef enum logic [2:0] {IDLE, PRE, UP_WAIT, UP_COUNT, DOWN_WAIT, DOWN_COUNT, FINISH} state_t;

  // round(64*N/NOMINAL) as a multiply by 2^16*64/NOMINAL, exact for N below 512
  localparam int RECIPROCAL = (64 * 131072 / NOMINAL + 1) / 2;

  state_t      state;
  logic [9:0]  cycles, cycles_next;
  logic [7:0]  timer;
  logic [9:0]  ratio;
  logic [7:0]  measured;

  assign cycles_next = cycles + 1'b1;
  assign ratio       = 10'((26'(cycles_next) * 26'(RECIPROCAL) + 26'(32768)) >> 16);
  assign measured    = ratio == 0 ? 8'd1 : (ratio > 255 ? 8'd255 : ratio[7:0]);

  assign ramp   = state != IDLE && state != FINISH;
  assign offset = (state == UP_WAIT || state == UP_COUNT) ? 6'(OFFSET) : -6'(OFFSET);

  // RAMPS
  // PRE pushes the phase above the upper boundary, so that the first count
  // starts on a crossing and not on the phase found at the start.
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
      state  <= PRE;
      cycles <= '0;
      timer  <= '0;
    end else if (state != FINISH && timer == 8'(LIMIT)) begin
      state <= FINISH;
      done  <= 1'b1;
    end else if (state != FINISH) begin
      timer <= timer + 1'b1;
      case (state)
        PRE:
          if (ones > 6'(UPPER)) begin
            state <= UP_WAIT;
            timer <= '0;
          end
        UP_WAIT:
          if (ones < 6'(UPPER)) begin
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
