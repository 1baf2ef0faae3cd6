// Proportional-integral loop filter at the DIV rate.
module pi_filter #(
  parameter int KP0 = 43,  // Kp = KP0*gain/2^12 fine codes per half code
  parameter int KI0 = 28   // Ki = KI0*gain/2^18 fine codes per half code
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic       [31:0] q,           // TDC word, error = 2*ones(q) - 33 half codes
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

  localparam int FRAC   = 18;
  localparam int WIDE   = 32;
  localparam int GROUPS = 11;  // q in threes, the last one short
  localparam logic signed [WIDE-1:0] INTEG_MAX = (WIDE'(512) <<< FRAC) - 1;
  localparam logic signed [WIDE-1:0] HALF = WIDE'(1) <<< (FRAC - 1);

  typedef logic [WIDE-1:0] word_t;
  typedef logic [GROUPS-1:0][WIDE-1:0] rows_t;
  typedef logic [1:0][WIDE-1:0] pair_t;

  // COEFFICIENTS
  // Registered to keep the multipliers out of the Q path, so a new gain word
  // takes effect one DIV edge later. The odd multiples that the terms below
  // need are registered beside each coefficient.
  logic [15:0] kp_coef, ki_coef;        // coefficient times gain
  logic [17:0] kp_triple, ki_triple;    // three times that
  logic signed [21:0] kp_offset, ki_offset;  // -33 times that

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_coef   <= 16'(KP0 * 64);
      ki_coef   <= 16'(KI0 * 64);
      kp_triple <= 18'(3 * KP0 * 64);
      ki_triple <= 18'(3 * KI0 * 64);
      kp_offset <= 22'(-33 * KP0 * 64);
      ki_offset <= 22'(-33 * KI0 * 64);
    end else begin
      kp_coef   <= 16'(KP0 * gain);
      ki_coef   <= 16'(KI0 * gain);
      kp_triple <= 18'(3 * KP0 * gain);
      ki_triple <= 18'(3 * KI0 * gain);
      kp_offset <= -22'(33 * KP0 * gain);
      ki_offset <= -22'(33 * KI0 * gain);
    end
  end

  // CARRY-SAVE ADDERS
  function automatic word_t csa_sum(input word_t a, input word_t b, input word_t c);
    return a ^ b ^ c;
  endfunction

  function automatic word_t csa_carry(input word_t a, input word_t b, input word_t c);
    return ((a & b) | (a & c) | (b & c)) << 1;
  endfunction

  // Eleven rows from the groups and two from the rest, in five levels.
  function automatic pair_t compress(input rows_t rows, input pair_t rest);
    logic [8:0][WIDE-1:0] one;
    logic [5:0][WIDE-1:0] two;
    logic [3:0][WIDE-1:0] three;
    logic [2:0][WIDE-1:0] four;
    for (int k = 0; k < 3; k++) begin
      one[2*k]   = csa_sum(rows[3*k], rows[3*k+1], rows[3*k+2]);
      one[2*k+1] = csa_carry(rows[3*k], rows[3*k+1], rows[3*k+2]);
    end
    one[6] = csa_sum(rows[9], rows[10], rest[0]);
    one[7] = csa_carry(rows[9], rows[10], rest[0]);
    one[8] = rest[1];
    for (int k = 0; k < 3; k++) begin
      two[2*k]   = csa_sum(one[3*k], one[3*k+1], one[3*k+2]);
      two[2*k+1] = csa_carry(one[3*k], one[3*k+1], one[3*k+2]);
    end
    for (int k = 0; k < 2; k++) begin
      three[2*k]   = csa_sum(two[3*k], two[3*k+1], two[3*k+2]);
      three[2*k+1] = csa_carry(two[3*k], two[3*k+1], two[3*k+2]);
    end
    four[0] = csa_sum(three[0], three[1], three[2]);
    four[1] = csa_carry(three[0], three[1], three[2]);
    four[2] = three[3];
    return {csa_carry(four[0], four[1], four[2]), csa_sum(four[0], four[1], four[2])};
  endfunction

  // GROUP COUNTS
  // The error is 2*ones - 33, so each term is a fixed part plus 2*coef times
  // the count of ones. The count is never formed: each group of three Q bits
  // picks 0, 1, 2 or 3 times the coefficient as one row of a carry-save sum,
  // and everything that does not depend on Q is ready before Q moves.
  logic [32:0]       padded;
  logic [GROUPS-1:0] group_sum, group_carry;

  assign padded = {1'b0, q};

  always_comb begin
    for (int g = 0; g < GROUPS; g++) begin
      group_sum[g]   = padded[3*g] ^ padded[3*g+1] ^ padded[3*g+2];
      group_carry[g] = (padded[3*g] & padded[3*g+1]) | (padded[3*g] & padded[3*g+2])
                     | (padded[3*g+1] & padded[3*g+2]);
    end
  end

  function automatic rows_t pick(input logic [GROUPS-1:0] sums, input logic [GROUPS-1:0] carries,
                                 input word_t single, input word_t triple);
    for (int g = 0; g < GROUPS; g++)
      case ({carries[g], sums[g]})
        2'b00:   pick[g] = '0;
        2'b01:   pick[g] = single;
        2'b10:   pick[g] = single << 1;
        default: pick[g] = triple;
      endcase
  endfunction

  // TERMS IN 2^-18 CODES
  // ACQUIRE comes from two flops in other blocks and reaches many muxes, so
  // it selects between rows built for both gains instead of shifting the
  // coefficients ahead of them.
  logic        [FRAC+8:0] integ;
  logic signed [WIDE-1:0] shift_term, fine_sum, integ_sum;
  rows_t                  kp_rows, ki_rows;
  pair_t                  fine_rest, integ_rest, fine_pair, integ_pair;

  assign shift_term = shift_en ? WIDE'(shift) <<< FRAC : '0;

  // Doubled for the 2 in 2*ones; the fixed part keeps the plain shift.
  assign kp_rows = acquire ? pick(group_sum, group_carry, WIDE'(kp_coef) << 9, WIDE'(kp_triple) << 9)
                           : pick(group_sum, group_carry, WIDE'(kp_coef) << 7, WIDE'(kp_triple) << 7);
  assign ki_rows = acquire ? pick(group_sum, group_carry, WIDE'(ki_coef) << 5, WIDE'(ki_triple) << 5)
                           : pick(group_sum, group_carry, WIDE'(ki_coef) << 1, WIDE'(ki_triple) << 1);

  // The rounding half goes in as its own row, because the fixed part can
  // reach bit 17 too.
  function automatic pair_t fixed_rows(input word_t integ_word, input word_t shift_word,
                                       input word_t fixed, input word_t round);
    word_t first_sum, first_carry;
    first_sum   = csa_sum(integ_word, shift_word, fixed);
    first_carry = csa_carry(integ_word, shift_word, fixed);
    return {csa_carry(first_sum, first_carry, round), csa_sum(first_sum, first_carry, round)};
  endfunction

  assign fine_rest  = acquire ? fixed_rows(WIDE'(integ), shift_term, WIDE'(kp_offset) << 8, HALF)
                              : fixed_rows(WIDE'(integ), shift_term, WIDE'(kp_offset) << 6, HALF);
  assign integ_rest = acquire ? fixed_rows(WIDE'(integ), shift_term, WIDE'(ki_offset) << 4, '0)
                              : fixed_rows(WIDE'(integ), shift_term, WIDE'(ki_offset), '0);

  assign fine_pair  = compress(kp_rows, fine_rest);
  assign integ_pair = compress(ki_rows, integ_rest);
  assign fine_sum   = fine_pair[0] + fine_pair[1];
  assign integ_sum  = integ_pair[0] + integ_pair[1];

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
