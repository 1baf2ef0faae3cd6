// Proportional-integral loop filter at the DIV rate.
module pi_filter #(
  parameter int KP0 = 43,  // Kp = KP0*gain/2^12 fine codes per half code
  parameter int KI0 = 28   // Ki = KI0*gain/2^18 fine codes per half code
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic signed [6:0] error,       // half codes
  input  logic        [7:0] gain,        // 64 is unity
  input  logic              acquire,     // Kp x4, Ki x16
  input  logic              freeze,
  input  logic              load,
  input  logic        [8:0] preset,
  input  logic              ramp,        // integrator held, FINE = integrator + offset
  input  logic signed [5:0] offset,
  input  logic              shift_en,    // add shift to the integrator on this edge
  input  logic signed [8:0] shift,
  output logic        [8:0] fine,
  output logic        [8:0] fine_next,   // FINE after the coming edge
  output logic        [8:0] integ_code   // integrator rounded to a code
);

  localparam int FRAC = 18;
  localparam int WIDE = 32;
  localparam logic signed [WIDE-1:0] INTEG_MAX = (WIDE'(512) <<< FRAC) - 1;
  localparam logic signed [WIDE-1:0] HALF = WIDE'(1) <<< (FRAC - 1);

  // COEFFICIENTS
  // Registered to keep the multiplier out of the error path, so a new gain
  // word takes effect one DIV edge later.
  logic [15:0] kp_coef, ki_coef;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_coef <= 16'(KP0 * 64);
      ki_coef <= 16'(KI0 * 64);
    end else begin
      kp_coef <= 16'(KP0 * gain);
      ki_coef <= 16'(KI0 * gain);
    end
  end

  // TERMS IN 2^-18 CODES
  logic        [FRAC+8:0] integ;
  logic signed [WIDE-1:0] kp_product, ki_product, kp_term, ki_term;
  logic signed [WIDE-1:0] base, fine_sum, integ_sum;

  assign kp_product = $signed({1'b0, kp_coef}) * WIDE'(error);
  assign ki_product = $signed({1'b0, ki_coef}) * WIDE'(error);
  assign kp_term    = kp_product <<< (acquire ? 8 : 6);
  assign ki_term    = ki_product <<< (acquire ? 4 : 0);

  assign base      = WIDE'($signed({1'b0, integ})) + (shift_en ? WIDE'(shift) <<< FRAC : '0);
  assign fine_sum  = base + kp_term + HALF;
  assign integ_sum = base + ki_term;

  // ROUND AND CLAMP
  logic [8:0]      filter_code, ramp_code;
  logic [FRAC+8:0] integ_next;
  logic [9:0]      integ_round;
  logic signed [10:0] ramp_sum;

  assign filter_code = fine_sum < 0 ? '0 : (fine_sum > INTEG_MAX ? 9'd511 : fine_sum[FRAC+8:FRAC]);
  assign integ_next  = integ_sum < 0 ? '0 : (integ_sum > INTEG_MAX ? INTEG_MAX[FRAC+8:0] : integ_sum[FRAC+8:0]);

  assign integ_round = 10'(({1'b0, integ} + (FRAC+10)'(HALF)) >> FRAC);
  assign integ_code  = integ_round[9] ? 9'd511 : integ_round[8:0];
  assign ramp_sum    = $signed({2'b00, integ_code}) + 11'(offset);

  assign ramp_code = ramp_sum < 0 ? '0 : (ramp_sum > 511 ? 9'd511 : ramp_sum[8:0]);

  // NEXT FINE
  always_comb begin
    if (load)
      fine_next = preset;
    else if (freeze)
      fine_next = fine;
    else if (ramp)
      fine_next = ramp_code;
    else
      fine_next = filter_code;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= (FRAC+9)'(256) << FRAC;
      fine  <= 9'd256;
    end else begin
      fine <= fine_next;
      if (load)
        integ <= {preset, FRAC'(0)};
      else if (!ramp && !freeze)
        integ <= integ_next;
    end
  end

endmodule
