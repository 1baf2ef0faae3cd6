// Proportional-integral loop filter at the DIV rate.
module pi_filter #(
  parameter int KP0 = 56,  // proportional gain at gain 64, in 1/64 fine code per half code
  parameter int KI0 = 64   // integral gain at gain 64, in 1/4096 fine code per half code
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic signed [6:0] error,    // half codes
  input  logic        [7:0] gain,     // 64 is unity
  input  logic              acquire,  // gain scale times four
  input  logic              hold,
  input  logic              load,
  input  logic        [8:0] preset,
  output logic        [8:0] fine
);

  localparam int FRAC = 24;
  localparam int WIDE = 40;
  localparam logic signed [WIDE-1:0] INTEG_MAX = (WIDE'(512) <<< FRAC) - 1;

  // GAIN COEFFICIENTS
  // Kp = KP0*scale/4096 and Ki = KI0*scale^2/2^24, so a scale change moves the
  // bandwidth and keeps the damping.
  logic [9:0]  scale;
  logic [16:0] kp_coef;
  logic [27:0] ki_coef;

  assign scale = acquire ? {gain, 2'b00} : {2'b00, gain};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_coef <= '0;
      ki_coef <= '0;
    end else begin
      kp_coef <= 17'(KP0 * scale);
      ki_coef <= 28'(KI0 * scale * scale);
    end
  end

  // PROPORTIONAL AND INTEGRAL TERMS
  logic [FRAC+8:0]        integ;  // fine code with FRAC fraction bits
  logic [8:0]             fine_reg;
  logic signed [WIDE-1:0] kp_term, ki_term, integ_sum, fine_sum;
  logic [8:0]             fine_next, fine_sum_code;
  logic [FRAC+8:0]        integ_next, integ_sum_low;

  assign kp_term = ($signed({1'b0, kp_coef}) * WIDE'(error)) <<< (FRAC - 12);
  assign ki_term =  $signed({1'b0, ki_coef}) * WIDE'(error);

  // Round to nearest, then clamp the code and the integrator to 0..511.
  assign fine_sum      = WIDE'($signed({1'b0, integ})) + kp_term + (WIDE'(1) <<< (FRAC - 1));
  assign integ_sum     = WIDE'($signed({1'b0, integ})) + ki_term;
  assign fine_sum_code = fine_sum[FRAC+8:FRAC];
  assign integ_sum_low = integ_sum[FRAC+8:0];

  always_comb begin
    if (fine_sum < 0)
      fine_next = '0;
    else if (fine_sum > INTEG_MAX)
      fine_next = 9'd511;
    else
      fine_next = fine_sum_code;

    if (integ_sum < 0)
      integ_next = '0;
    else if (integ_sum > INTEG_MAX)
      integ_next = INTEG_MAX[FRAC+8:0];
    else
      integ_next = integ_sum_low;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ    <= '0;
      fine_reg <= '0;
    end else if (load) begin
      integ    <= {preset, FRAC'(0)};
      fine_reg <= preset;
    end else if (!hold) begin
      integ    <= integ_next;
      fine_reg <= fine_next;
    end
  end

  // The preset reaches the output at once, before the first DIV edge.
  assign fine = load ? preset : fine_reg;

endmodule
